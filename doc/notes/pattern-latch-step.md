# A 0.2 ns step crossed the latch's capture in pattern_fast

**Seen:** `signoff sim signoff/baum.toml pattern_fast --corner tt` on commit c46ccff (schematic) read word 4 as 0x0000
in the checkerboard's first pass, 504 bits of 512. The same deck with reltol = 3e-3, with bypass = 1 or with reltol =
1e-4 read it right.

**Cause:** a copy of that run to 240 ns with the cell, the bitline and the control lines saved (plain ngspice with the
run's own .spiceinit, 2026-12-25) shows the cell of column 1 storing 1 and its bitline falling through the sense's
trip at 226.7 ns, then two accepted steps of 0.2 ns (227.08, 227.28, 227.47 ns) across which rdone went from 0 to
1.22 V and sae from 0 to 1.78 V. The latch's transmission gates switched inside one step, and the slave came out 0.
ngspice's truncation-error control at its default trtol of 7 let those steps through; it is a numerical fault of the
run, not of the circuit.

**Fix:** pattern_fast, address_fast and mode_change run with trtol = 1 (as access_fast and energy do). The same copy
with trtol = 1 took no step over 69 ps between 227.0 and 227.6 ns and read word 4 right (q1 = 1.8 V at 234.7 ns).
`signoff sim signoff/baum.toml pattern_fast --corner tt` on the drawn column then reads 512 of 512 in 19.5 minutes,
against 11.0 minutes at the default (both on this machine, 2026-12-25). pattern_low keeps the default for now: its LOW
edges are twice as slow against the same 0.2 ns, and its ten runs at trtol = 1 would take CI past two hours on two
cores; that is a risk written down here, not a finding of a run.

**Later (2026-12-26):** trtol = 1 made these runs the dearest of CI. pattern_fast and address_fast now run with
trtol = 3, which read every bit of pattern_fast at all five corners and of address_fast at tt in about a third less
time; mode_change keeps 1. doc/notes/ci-budget.md gives the runs and the edge comparison.

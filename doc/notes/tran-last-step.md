# "Timestep too small" with a 20 ps step bound

**Seen:** after the step argument of `.tran` in access_fast went from 0.01 ns to 0.02 ns (to save run time), both of
its runs at tt, 1.62 V (0 and 70 C) simulated the whole 100 ns and then stopped at the last time point with
"doAnalyses: TRAN: Timestep too small; time = 1e-07, timestep = 2.5e-23: trouble with node vdrv#branch"; signoff voids a
run with an ngspice error. A copy run to 100.5 ns stopped the same way at 100.5 ns; the same copy with 0.01 ns ran
through (t_access_ns = 3.05). The energy bench with 0.02 ns stopped the same way at 110 ns, the measured read's clock
edge, with the KLU solver and without it.

**Cause:** floating-point round-off in a run of full steps. The step argument sets ngspice's largest step, and its
smallest (delmin) is 1e-11 of that: 2e-22 s for 20 ps, so the failing step of 2.5e-23 s is delmin / 8, the last cut
before ngspice gives up. After a stimulus corner the step restarts at a tenth of the bound and doubles while the macro
is quiet (2, 4, 8, 16 ps, then 20 ps steps). From the last clock fall of access_fast (90.15 ns) that reaches the stop
time after exactly 491 full steps in decimal arithmetic (90.15 + 0.03 + 491 x 0.02 = 100 ns), and from energy's clock
fall at 100.15 ns it reaches the clock edge at 110 ns the same way; 100.5 ns is 25 steps further on. In binary the sum
of those steps falls about 1.9e-21 s short, some 140 units in the last place of 1e-7. ngspice takes two times as equal
only within 100 such units, so it makes one more step of 1.9e-21 s to land on the breakpoint. At that step every
capacitor's companion conductance (C/h) is of the order of 1e6 S, the round-off of the node voltages times those
conductances exceeds the current tolerance of the supply that feeds the bench's pin drivers and loads (vdrv), Newton
does not converge, and the step is cut below delmin. With 10 ps (0.001 + 0.002 + 0.004 + 0.008 + 0.01 k from 90.15 ns),
40 ps and 0.2 ns the full steps never add up to a breakpoint, which is why those runs went through.

**Check:** a copy of access_fast at ss, 70 C, 1.62 V with a 20 ps bound (the deck that `signoff sim` wrote, run by
plain ngspice as signoff runs it, 2026-12-25) stopped at 100 ns with the same message; its last accepted time point
lay 1.853e-21 s before the stop time, after two full steps of 20 ps, as the sum above predicts. tests/tranbound.test
does the same arithmetic for every bench (steps from each stimulus corner at 0.1, 0.2, 0.4 and 0.8 of the bound, then
full ones): it finds the 20 ps case, and it holds each bench's own bound at least a tenth of a bound clear of every
later corner and stop time. 0.2 ns stays a quarter of a bound clear in every bench.

**Fix:** no whole-macro bench bounds its step below 0.2 ns now. The access and energy benches get their accuracy from
truncation-error control instead (`.options trtol`, 1 or 0.5), which keeps the steps short on the edges where the bound used
to (doc/notes/ci-budget.md has the figures). A new bound must pass tests/tranbound.test. A run that still stops this
way fails its row in CI, as any run that can't finish must.

**Seen again.** write_release in LOW at fnsp and ff (stop at 81 ns, four 20 ns cycles after 1 ns) stopped the same way
at its stop time, "trouble with node vmode#branch", with a 20 ps step bound. Stopping 37.3 ps after the cycle grid
(81.0373 ns) ran through at fnsp, ff, ss and snfp; the short-bench decks (read_4sigma, write_release, column_rw) now all
stop off the grid. That the stop time lies on a multiple of the step bound may be part of the cause; it was not
tried further. tests/tranbound.test covers only the whole-macro benches.

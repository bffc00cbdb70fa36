# "Timestep too small" with a 20 ps step bound

**Seen:** after the step argument of `.tran` in access_fast went from 0.01 ns to 0.02 ns (to save run time), both of
its runs at tt, 1.62 V (0 and 70 C) simulated the whole 100 ns and then stopped at the last time point with
"doAnalyses: TRAN: Timestep too small; time = 1e-07, timestep = 2.5e-23: trouble with node vdrv#branch"; signoff voids a
run with an ngspice error. A copy run to 100.5 ns stopped the same way at 100.5 ns; the same copy with 0.01 ns ran
through (t_access_ns = 3.05). The energy bench with 0.02 ns stopped the same way at 110 ns, the measured read's clock
edge, with the KLU solver and without it.

**Cause:** not found. The step argument sets ngspice's largest time step; with 20 ps the step that lands on a
breakpoint or on the stop time shrank to 2.5e-23 s. The pattern, address and standby benches (0.2 ns) and access_low
(0.04 ns, tt) ran through.

**Fix:** access_fast and energy are back at 0.01 ns, the step with which access_fast first ran through (and ran
through again at ss, 0 and 70 C); access_low keeps 0.04 ns, with which it ran through at tt (0 and 70 C; its ss runs
were made with 0.01 ns);
the longer benches keep 0.2 ns, which has run through at tt. A run that still stops this way fails its row in CI, as any
run that can't finish must.

**Seen again.** write_release in LOW at fnsp and ff (stop at 81 ns, four 20 ns cycles after 1 ns) stopped the same way
at its stop time, "trouble with node vmode#branch", with a 20 ps step bound. Stopping 37.3 ps after the cycle grid
(81.0373 ns) ran through at fnsp, ff, ss and snfp; the short-bench decks (read_4sigma, write_release, column_rw) now all
stop off the grid. That the stop time lies on a multiple of the step bound may be part of the cause; it was not
tried further.

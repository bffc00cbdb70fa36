# Benches that set their own vlow ignored the corner's LOW supply

**Seen:** benches/read_stack.sp, benches/unit_column.sp and benches/unit_replica.sp each held a line `.param vlow=1.3`.
signoff puts the corner's (or a row's `at`) `.param vlow = ...` in the header before the deck, and in ngspice the last
`.param` wins, so every run of those decks ran LOW mode at 1.3 V whatever the corner or row asked. The read_sigma row
asks for 1.3 V at tt, so its figure (5.39 % for the first-cut stack) was right by chance; runs of the unit benches at ss
(1.25 V) were in fact at 1.3 V. Found while reading the read_stack deck for the neighbour-size Monte Carlo benches.

**Cause:** the decks were first written to run in plain ngspice, with a default for the parameter that signoff supplies.

**Fix:** the three lines are gone; the decks take vlow from signoff's header only, like vdd. The neighbour-size decks
(read_stack_nb1 to nb5) set no vlow either. Runs of unit_replica and unit_column at ss made before the fix are not
quoted anywhere as 1.25 V figures.

# Bench stimulus lost its edges past 100 ns

**Seen:** benches/stim.tcl printed each PWL time with `%.4g`, four significant figures. Past 100 ns an edge's end,
e.g. 110.15 ns, became 110.2 ns (a 200 ps edge, or 100 ps where it rounded down), and past 1000 ns 1000.15 ns became
1000 ns, the same time as the edge's start: a step with no edge in the LOW pattern (1340 ns). Found while reading the
energy bench's stimulus after its run stopped with "timestep too small" at the 110 ns clock edge.

**Cause:** a print format chosen for short benches; tests/stim.test checked the edges of the first cycles only.

**Fix:** times are printed with `%.6g` (all stimulus files typed out again by `make stim`), and tests/stim.test has a
case that walks every PWL of every committed stimulus and fails on a time that does not rise or an edge that is not
150 ps; run on the old files it lists every short and long edge.

# Write margin: a DC sweep of many cells lost their stored branches

**Failure.** The first write_margin deck swept one bitline of 16 cells at once in a DC sweep from the supply down. At
snfp, 1.25 V, 20 mismatch samples, many cells flipped at exactly the same bitline voltage (0.417 V), far above the
nominal cell's 0.255 V.

**Cause.** When one cell flips, ngspice fails to converge at that sweep point and solves it again from scratch (gmin
stepping), which drops the continuation of every other cell: cells still holding their value land on either branch,
and those that land on the written one are counted as flipped there. With one sweep a cell the figures were right, but
each run took 12 s, because every flip again triggered the restart.

**Fix.** The bitline now falls as a 200 ns ramp in a transient, about 6 mV a nanosecond against flips well under a
nanosecond, so every cell follows its own branch until it flips; 20 samples at one corner took 5 s in all. The 16 flip
points of a sample spread from 0.10 to 0.40 V at snfp, 1.25 V (nominal 0.24 V), with no common value.

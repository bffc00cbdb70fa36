# The pattern fails at ss in FAST mode: a runt sense-enable pulse

**Seen:** in the CI run of 2026-12-25 (`bash .ci/run` in a clean clone, schematic), pattern_fast gave 480 bits of 512
at ss (1.62 V, 0 C) and 512 at tt, ff, snfp and fnsp. Four reads (words 5, 7, 12 and 13) returned 0xFFFF: the OR of the
word read and the word read in the cycle before. A copy of that run to 250 ns with more nodes saved (plain ngspice on
the run's own deck) showed the read of word 5 after word 4 in column 1: rbl stays high and the sense inverter's output
stays low, as it should, but sae rises only to 0.79 to 0.91 V for about 0.5 ns, and q falls from 1.62 V to 1.23 V and
then back to 1.62 V: the latch's slave half-switched and its feedback restored the old bit.

**Cause:** ctl makes sae = rd AND rdone, and the sequencer clears rd asynchronously on rdone through the reset pin of a
kit flop. At ss, 0 C the clear reaches rd about as fast as the NAND2 and the sae driver (40 fF of 16 latch clocks and
wire) lift sae, so the pulse is a runt. Rule R4 asks for sae's pulse to meet its minimum width at every corner; no
bench measured it.

**Fix (attempt 2, made):** ctl takes sae from rdone alone, through two inverters (the NAND2 of rd and rdone became an
inverter on rdone; xschem/typeout.tcl). rdone only rises in a read, since rrbl is held precharged otherwise, and it
stays high until the precharge has restored rrbl, so sae's width no longer races the sequencer's clear of rd. The latch
still captures on sae's rising edge, and its master stays shut while sae is high. This departs from the plan's
sae = rd AND rdone (BAUM architecture, section 2); R3 and R4 still hold as worded.

**Result:** `signoff sim signoff/baum.toml pattern_fast --corner ss` (schematic, 2026-12-25): 512 bits of 512.
`signoff sim signoff/baum.toml access_fast --corner ss` (schematic): t_access_ns 3.77 (0 C) and 3.83 (70 C); sae's
pulse, now printed by both access benches, peaks at 1.05 and 1.05 vdd and is 2.11 and 2.05 ns wide at 50 % of vdd.
The other corners and modes are in the CI run that the README's table gives.

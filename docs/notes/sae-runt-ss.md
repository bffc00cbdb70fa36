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

**Fix (not made yet; listed in signoff/pending under pattern_fast):** take sae from rdone alone (two inverters in ctl),
so that it stays high until the precharge has restored rrbl above the detector's trip, well over 1 ns; rdone only rises
in a read, since rrbl is held precharged otherwise. The fix waits for the next issue so that this landing's figures
stay those of its one CI run; a bench figure for sae's width and peak at every corner comes with it.

# The timed model agreed with a sequencer that had no junctions

**Seen:** with the sequencer's seven kit cells simulated as extractions of the kit's layouts, the model bench at ss
(2026-12-27) gave a LOW read access of 11.47 ns at 1.25 V, 0 C, where the CI run of d9d8b7f had 10.23 ns. The model's
ss LOW set from that CI run (9.96 ns) lies 13.2 % under the new figure, against the 10 % that the model row allows,
and its FAST set 10.3 %. The rows model_fast and model_low had read under 2.7 %, because the model bench takes its
stages from the read path and compares them with the access decks, and both held the same sequencer.

**Cause:** build/baum_seq.spice named the kit cells, and signoff filled them in from the kit's SPICE library, which
gives every MOSFET without ad, as, pd and ps and none of the cell's own wiring. Every junction in the sequencer was
zero. Nearly all of the difference is in the clk to rd stage: the clock's load on the flops, and the one dfrtp_1
that drives rd into ctl and the 17 wordline drivers (about 50 fF of gates). The other blocks are written with
junction areas.

**Fix:** `make synth` appends the kit cells that the sequencer uses, as `signoff extract` gives them from the kit's
layouts (capacitance only, as the column), to build/baum_seq.spice, and signoff takes a cell's own definition before
the kit's. The model's parameter sets and every bench that holds the sequencer now come from those cells. The
tcltest case devices-6.0 fails on any MOSFET of the simulated sequencer without junction areas, and failed with 82
such devices before the fix.

| figure, ss, model bench (`signoff sim signoff/baum.toml model --corner ss`) | kit SPICE (CI run of d9d8b7f) | extracted kit cells (2026-12-27) |
|---|---|---|
| clk to rd, FAST and LOW | 0.78, 2.43 ns | 1.15, 3.64 ns |
| macro access at 0 C, FAST and LOW | 3.91, 10.23 ns | 4.26, 11.47 ns |
| present model sets against that macro, FAST and LOW | 2.3 %, 2.7 % | 10.3 %, 13.2 % |
| model from the new sets, FAST and LOW | | 2.2 %, 2.5 % |

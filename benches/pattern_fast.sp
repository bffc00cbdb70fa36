* pattern_fast: the whole BAUM macro in FAST mode (T = 10 ns) writes a checkerboard to all 16 words, reads all 16,
* writes the inverse, reads all 16 (64 accesses after reset and the mode clock). The q pins and the supply are written
* to q.txt; the post script meas/readback.tcl samples every read before the next clock edge and prints bits_ok of 512.
* Supplies: vdd (core), vddc (sequencer) and vdrv (bench drivers and loads), all at the corner's {vdd}.
.include ../netlist/baum.spice
.include pins.spice
.include stim/pattern_fast.spice
Vdd  vdd  0 {vdd}
Vddc vddc 0 {vdd}
Vdrv vdrv 0 {vdd}
.save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* trtol = 3 (ngspice's default is 7): at the default, one 0.2 ns step crossed rdone's and sae's rise in a tt run, and
* the latch of column 1 missed a 1 that its bitline had read (word 4, 504 of 512 bits). trtol = 1 mended it; 3 reads
* every bit at every corner for a third less time (doc/notes/pattern-latch-step.md). The step bound stays at 0.2 ns.
* bypass = 1 skips a device's evaluation while its terminals stand still, about a sixth less time; it read every bit at
* every corner and moved no q edge by more than 48 ps (doc/notes/ci-budget.md).
.options trtol=3 bypass=1
.tran 0.2n 670n
.include q_wrdata.spice
.end

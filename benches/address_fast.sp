* address_fast: the whole BAUM macro in FAST mode (T = 10 ns) writes every word with its own address and that
* address's complement (all 16 words first), then reads all 16 (32 accesses after reset and the mode clock). The q
* pins and the supply go to q.txt; the post script meas/readback.tcl samples every read and prints bits_ok of 256.
* Supplies: vdd (core), vddc (sequencer) and vdrv (bench drivers and loads), all at the corner's {vdd}.
.include ../netlist/baum.spice
.include pins.spice
.include stim/address_fast.spice
Vdd  vdd  0 {vdd}
Vddc vddc 0 {vdd}
Vdrv vdrv 0 {vdd}
.save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* trtol = 3 (ngspice's default is 7): at the default, one 0.2 ns step crossed rdone's and sae's rise in a pattern_fast
* run at tt, and the latch of column 1 missed a 1 that its bitline had read (doc/notes/pattern-latch-step.md). trtol = 1
* mended it; 3 reads every bit here in 29 % less time. The step bound stays at 0.2 ns.
.options trtol=3
.tran 0.2n 350n
.include q_wrdata.spice
.end

* pattern_fast: the whole BAUM macro in FAST mode, a checkerboard and its inverse in all 16 words
.include ../netlist/baum.spice
.include pins.spice
.include stim/pattern_fast.spice
Vdd  vdd  0 {vdd}
Vddc vddc 0 {vdd}
Vdrv vdrv 0 {vdd}
.save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* trtol = 3 (ngspice's default is 7): at the default one 0.2 ns step crossed rdone's and sae's rise and column 1's
* latch missed a 1 (504 of 512 bits). trtol = 1 mended it, and 3 reads every bit at every corner a third faster.
* bypass = 1 saves about a sixth more, reads every bit at every corner and moves no q edge by more than 48 ps.
.options trtol=3 bypass=1
* 67 cycles of 7.6 ns, the minimum FAST cycle of the datasheet
.tran 0.2n 509.2n
* q pins and supply to q.txt for meas/readback.tcl
.include q_wrdata.spice
.end

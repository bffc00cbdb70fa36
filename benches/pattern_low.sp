* pattern_low: the whole BAUM macro in LOW mode, a checkerboard and its inverse in all 16 words
.include ../netlist/baum.spice
.include pins.spice
.include stim/pattern_low.spice
Vdd  vdd  0 {vlow}
Vddc vddc 0 {vlow}
Vdrv vdrv 0 {vlow}
.save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* The step bound only caps the step, and the read-back samples settled levels: a 100 ns piece run with 0.05 ns and
* with 0.2 ns gave the same q levels to 1 nV. bypass = 1 read every bit at every corner and both supplies.
.options bypass=1
.tran 0.2n 1340n
* q pins and supply to q.txt for meas/readback.tcl
.include q_wrdata.spice
.end

* address_fast: the whole BAUM macro in FAST mode writes every word with its own address, then reads all 16
.include ../netlist/baum.spice
.include pins.spice
.include stim/address_fast.spice
Vdd  vdd  0 {vdd}
Vddc vddc 0 {vdd}
Vdrv vdrv 0 {vdd}
.save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* trtol = 3 (ngspice's default is 7): at the default one 0.2 ns step crossed rdone's and sae's rise in a pattern_fast
* run and a latch missed a 1. trtol = 1 mended it, and 3 reads every bit here in 29 % less time.
.options trtol=3
.tran 0.2n 350n
* q pins and supply to q.txt for meas/readback.tcl
.include q_wrdata.spice
.end

* access_fast: the whole macro's read access in FAST mode, clock pin to data pin on the farthest word
.include ../netlist/baum.spice
.include pins.spice
.include stim/access_fast.spice
Vdd  vdd  0 {vdd}
Vddc vddc 0 {vdd}
Vdrv vdrv 0 {vdd}
.save v(vdd) v(clk) v(xdut.rd) v(xdut.rdone) v(xdut.xcore.rwl15) v(xdut.xcore.sae)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* trtol = 1 in place of a small step bound: truncation-error control puts the steps on the read's edges
.options trtol=1
.tran 0.2n 90n
.include access_wrdata.spice
.end

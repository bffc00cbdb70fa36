* An access bench's waveforms for meas/delay.tcl
.control
run
set wr_singlescale
set wr_vecnames
wrdata access.txt v(vdd) v(clk) v(xdut.rd) v(xdut.xcore.rwl15) v(xdut.rdone) v(xdut.xcore.sae) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc

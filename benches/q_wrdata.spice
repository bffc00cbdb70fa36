* A pattern bench's q pins for meas/readback.tcl
.control
run
set wr_singlescale
set wr_vecnames
wrdata q.txt v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc

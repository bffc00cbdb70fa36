* run at tt, 1.3 V, 27 C
.include cells.spice
.include stim.spice
.subckt core a q rdone vdd vss
Xctl a rdone vdd vss ctl
Xrow a vdd vss rowdec
Xrep rdone vdd vss replica
Xc0 a q vdd vss column
Xc1 a q vdd vss column
Xnew a vdd vss newblock
.ends core
Xdut a q rdone vdd 0 core
Vdd vdd 0 {vlow}
.save v(vdd) i(Vdd)
.tran 0.2n 180n
.control
run
let t0 = 109.5n
let t1 = 129.5n
meas tran twl when v(q)=0.65 rise=1 td=$&t0
.endc
.end

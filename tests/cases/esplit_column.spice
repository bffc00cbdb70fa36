* a small extracted column: devices and wiring on vdd that the test table places, one device it does not know
.subckt column rwl0 pre_c_n sae d q vdd vss
X0 rbl pre_c_n vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X1 vdd qb0 q0 vdd sky130_fd_pr__pfet_01v8_hvt ad=0.07 pd=0.75 as=0.12 ps=1.41 w=0.42 l=0.15
X2 xsa_sn rbl xsa_hv vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.35
X3 xsa_hv xsa_pre_c vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.9 as=0.2 ps=1.9 w=1.26 l=0.18
X4 vdd xsa_s q vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.9 as=0.2 ps=1.9 w=1.26 l=0.15
X5 q xsa_s vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X6 xsa_new sae vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
* the clock inverter's pfet, its parameters on a continuation
X7 xsa_saeb sae vdd vdd sky130_fd_pr__pfet_01v8
+ ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.18
Cw0 rbl vdd 1e-15
Cw1 vdd xsa_saeb 2f
Cw2 vdd vss 1.5e-16
Cw3 pre_c_n vdd 3e-16
Cw4 rbl q 4e-17
Cw5 xsa_new vdd 1e-16
.ends column

* a cell that is not split
.subckt other a vdd vss
X0 a vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
.ends other

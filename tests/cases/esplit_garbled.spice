* a column with a capacitor line cut short
.subckt column rbl pre_c_n vdd vss
X0 rbl pre_c_n vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
Cw0 rbl vdd
.ends column

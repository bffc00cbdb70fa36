* junctions written as zero, once as a number and once as an expression
.subckt top a y vdd vss
M0 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.169 pd='0*1.82' as=0.169 ps=1.82 w=0.65 l=0.15
X2 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
.ends top

* a junction area that names a parameter
.subckt top a y vdd vss
X0 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt ad='w*0.29' pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
.ends top

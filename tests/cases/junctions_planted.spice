* planted: the nfet of inverter has no source area, and a kit cell is left to the library
.subckt top a y vdd vss
Xinv a n vdd vss inverter
Xkit n y vdd vss lib_inverter
.ends top
.subckt inverter a y vdd vss
X0 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 ps=1.82 w=0.65 l=0.15
.ends inverter

* a cell library: lib_buffer with junctions, lib_inverter as a kit's SPICE library writes it, without them
.subckt lib_buffer a y vdd vss
X0 n a vdd vdd sky130_fd_pr__pfet_01v8_hvt ad = 0.1092 pd = 1.36 as = 0.1092 ps = 1.36 w=0.42 l=0.15
X1 n a vss vss sky130_fd_pr__nfet_01v8 ad=109.2f pd=1.36 as=0.1092 ps=1.36u w=0.42 l=0.15
X2 y n vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X3 y n vss vss sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
.ends
.subckt lib_inverter a y vdd vss
X0 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 y a vss vss sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

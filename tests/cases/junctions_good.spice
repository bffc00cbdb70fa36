* a two-level netlist whose MOSFETs all carry junctions, one cell taken from tests/cases/junctions_lib.spice
.subckt top a y vdd vss
Xinv a n vdd vss inverter
Xbuf n y vdd vss lib_buffer
.ends top
.subckt inverter a y vdd vss
X0 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26
+ ps=2.52 w=1 l=0.15
M1 y a vss vss sky130_fd_pr__nfet_01v8 ad='0.65*0.26' as='0.65*0.26' pd='2*(0.65+0.26)' ps='2*(0.65+0.26)' w=0.65 l=0.15
Cw0 a vss 1.2e-16
.ends inverter

* three nets, a ground capacitor and a coupling
.subckt small a b c vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 a vss 1.5e-15
C1 a b 0.5f
Cw2 b 0 2e-16
C3 c vss 250a
.ends

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BAUM 8T bitcell: 6T core written through wbl/wblb, decoupled read stack RPD (gate q) + RPG (gate rwl) onto rbl.
Each row is one whole 16-bit word, so the 6T core never sees a half-selected write: only hold and writability size it.} -400 -420 0 0 0.3 0.3 {}
T {PU: pfet_01v8 0.42/0.30, since the array holds nfet_01v8 and pfet_01v8 alone, and the length cuts the off current. At ff, 70 C, 1.35 V the kit's combined models (the set that sign-off loads) give 1.06 nA at L = 0.15, 0.0103 nA at 0.25 and 0.0018 nA at 0.30, against 0.0036 nA for the hvt device at 0.15. So 0.25 would leak three times the hvt pull-up; 0.30 leaks half of it, costs 7 mV of hold margin against 0.25 and still fits the pitch. The weaker pull-up also helps PG win a write at snfp 1.25 V} -400 -340 0 0 0.2 0.2 {}
T {PD: minimum nfet; hold margin needs only the inverter pair, no read through the core} -400 -310 0 0 0.2 0.2 {}
T {PG: minimum nfet; about 3x a minimum pfet's current, enough to flip the PU within 1 ns} -400 -280 0 0 0.2 0.2 {}
T {RPG, RPD: read stack, sized by the effective-stack-variability model (model/stack_sigma.tcl);
pull-down to pass-gate ratio below 1 with a long pull-down, at minimum sigma(Iread)/Iread within the C_rbl, leakage and area budgets.
RPG 0.78/0.35, RPD 0.56/1.0: (W/L)_PD/(W/L)_PG = 0.25, the sweep's pick at 20 uA (tt, 1.3 V); a wider ratio (0.20) is lower in
sigma but puts C_rbl over its 20 fF budget. Model 1.95 %, Monte Carlo 1.83 % and 1.94 % (row model_vs_mc, two sets of 200 samples,
tt 1.3 V), against 5.39 % Monte Carlo for the first cut's 0.6/0.15 and 0.42/0.5} -400 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=MPUL L=0.30 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l1 lab=qb}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l4 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MPDL L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 0 0 0 {name=l5 lab=qb}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l6 lab=q}
C {devices/lab_pin.sym} -180 0 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -180 30 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MPUR L=0.30 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l9 lab=q}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l12 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MPDR L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 0 {name=l13 lab=q}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l14 lab=qb}
C {devices/lab_pin.sym} 120 0 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 30 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 120 0 0 {name=MPGL L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 120 0 0 {name=l17 lab=wwl}
C {devices/lab_pin.sym} -180 90 0 1 {name=l18 lab=wbl}
C {devices/lab_pin.sym} -180 120 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -180 150 0 1 {name=l20 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MPGR L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 120 0 0 {name=l21 lab=wwl}
C {devices/lab_pin.sym} 120 90 0 1 {name=l22 lab=wblb}
C {devices/lab_pin.sym} 120 120 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 120 150 0 1 {name=l24 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MRPD L=1 W=0.56 nf=1 mult=1 ad="'0.56*0.29'" as="'0.56*0.29'" pd="'2*(0.56+0.29)'" ps="'2*(0.56+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 120 0 0 {name=l25 lab=q}
C {devices/lab_pin.sym} 420 90 0 1 {name=l26 lab=rx}
C {devices/lab_pin.sym} 420 120 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 150 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MRPG L=0.35 W=0.78 nf=1 mult=1 ad="'0.78*0.29'" as="'0.78*0.29'" pd="'2*(0.78+0.29)'" ps="'2*(0.78+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l29 lab=rwl}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l30 lab=rbl}
C {devices/lab_pin.sym} 420 0 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 30 0 1 {name=l32 lab=rx}
C {devices/iopin.sym} -500 -100 0 0 {name=p1 lab=wbl}
C {devices/iopin.sym} -500 -70 0 0 {name=p2 lab=wblb}
C {devices/iopin.sym} -500 -40 0 0 {name=p3 lab=rbl}
C {devices/ipin.sym} -500 -10 0 0 {name=p4 lab=wwl}
C {devices/ipin.sym} -500 20 0 0 {name=p5 lab=rwl}
C {devices/iopin.sym} -500 50 0 0 {name=p6 lab=q}
C {devices/iopin.sym} -500 80 0 0 {name=p7 lab=qb}
C {devices/iopin.sym} -500 110 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -500 140 0 0 {name=p9 lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BAUM replica read cell: the bitcell's read stack with q held high} -400 -300 0 0 0.3 0.3 {}
T {RPG: same size as the bitcell's RPG (same read current, same rbl drain junction); keep the two equal} 450 -40 0 0 0.2 0.2 {}
T {RPD: same size as the bitcell's RPD, gate at vdd as a bitcell storing q = 1} 450 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MRPD L=1 W=0.56 nf=1 mult=1 ad="'0.56*0.29'" as="'0.56*0.29'" pd="'2*(0.56+0.29)'" ps="'2*(0.56+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 120 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 420 90 0 1 {name=l26 lab=rx}
C {devices/lab_pin.sym} 420 120 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 150 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MRPG L=0.35 W=0.78 nf=1 mult=1 ad="'0.78*0.29'" as="'0.78*0.29'" pd="'2*(0.78+0.29)'" ps="'2*(0.78+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l29 lab=rwl}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l30 lab=rbl}
C {devices/lab_pin.sym} 420 0 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 30 0 1 {name=l32 lab=rx}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=rbl}
C {devices/ipin.sym} -300 -70 0 0 {name=p2 lab=rwl}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -10 0 0 {name=p4 lab=vss}

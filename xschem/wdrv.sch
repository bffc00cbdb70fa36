v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BAUM write driver: while wen_c is high, pulls wbl low for d = 0 and wblb low for d = 1; the other bitline keeps
its precharged vdd. Two stacked NMOS a side, wen_c at the bottom; off while wen_c is low. d must be settled before
wen_c rises, or the side of the old data loses charge.} -600 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -100 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -600 -70 0 0 {name=p2 lab=wen_c}
C {devices/iopin.sym} -600 -40 0 0 {name=p3 lab=wbl}
C {devices/iopin.sym} -600 -10 0 0 {name=p4 lab=wblb}
C {devices/iopin.sym} -600 20 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 50 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MPI L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l_MPI_g lab=d}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l_MPI_t lab=vdd}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l_MPI_b lab=vdd}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l_MPI_s lab=db}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l_MNI_g lab=d}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l_MNI_t lab=db}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l_MNI_b lab=vss}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l_MNI_s lab=vss}
T {data inverter: minimum; d is settled before wen_c rises} -140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MND0 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l_MND0_g lab=db}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l_MND0_t lab=wbl}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l_MND0_b lab=vss}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l_MND0_s lab=x0}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNE0 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l_MNE0_g lab=wen_c}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l_MNE0_t lab=x0}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l_MNE0_b lab=vss}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l_MNE0_s lab=vss}
T {MND0, MNE0: 0.84/0.15 each: the stack pulls wbl (16 PG junctions and 8.3 fF of wire) to 0.1 vdd within its budget (0.5 ns, LOW snfp 0 C): not yet measured there; unit_column prints it as t_write_ns} 260 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MND1 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_MND1_g lab=d}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_MND1_t lab=wblb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_MND1_b lab=vss}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_MND1_s lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNE1 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MNE1_g lab=wen_c}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_MNE1_t lab=x1}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_MNE1_b lab=vss}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_MNE1_s lab=vss}
T {MND1, MNE1: 0.84/0.15 each: as MND0, MNE0, for wblb} 260 20 0 0 0.2 0.2 {}

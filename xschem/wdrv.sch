v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BAUM write driver: pulls wbl low for d = 0 and wblb low for d = 1 while wen_c is high} -600 -500 0 0 0.3 0.3 {}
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
T {data inverter: minimum; d must be settled before wen_c rises, or the old data's side loses charge} -140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MND0a L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l_MND0a_g lab=db}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l_MND0a_t lab=wbl}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l_MND0a_b lab=vss}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l_MND0a_s lab=foot}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MND0b L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l_MND0b_g lab=db}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l_MND0b_t lab=wbl}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l_MND0b_b lab=vss}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l_MND0b_s lab=foot}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MND1a L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l_MND1a_g lab=d}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l_MND1a_t lab=wblb}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l_MND1a_b lab=vss}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l_MND1a_s lab=foot}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MND1b L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l_MND1b_g lab=d}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l_MND1b_t lab=wblb}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l_MND1b_b lab=vss}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l_MND1b_s lab=foot}
T {MND0a/b, MND1a/b: two 0.84/0.15 fingers a side, so that wbl sinks a full-strength cell's pass gate at a level
below the weakest cell's flip point at snfp, 1.25 V (write_margin); one finger a side in series with its own wen_c
nfet held 0.07 to 0.20 V there and missed} 640 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=MNEa L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l_MNEa_g lab=wen_c}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l_MNEa_t lab=foot}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l_MNEa_b lab=vss}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l_MNEa_s lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=MNEb L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 50 0 0 {name=l_MNEb_g lab=wen_c}
C {devices/lab_pin.sym} 220 20 0 1 {name=l_MNEb_t lab=foot}
C {devices/lab_pin.sym} 220 50 0 1 {name=l_MNEb_b lab=vss}
C {devices/lab_pin.sym} 220 80 0 1 {name=l_MNEb_s lab=vss}
T {MNEa/b: 0.84/0.15 each; the foot is shared, because only one side's data nfet conducts at a time, so each
side sinks through both fingers} 260 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -50 0 0 {name=MPF L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l_MPF_g lab=wen_c}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l_MPF_t lab=wblb}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l_MPF_b lab=vdd}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l_MPF_s lab=foot}
T {MPF 0.42/0.15: joins foot to wblb, which the precharge holds at the supply, while wen_c is low. Each write leaves foot
low, and without MPF the data fingers that d turns on recharge it in a subthreshold tail that the standby window still
sees (2.7 nA a column 25 to 65 ns after a write with d = 0, ff, 70 C, 1.35 V, and 0.04 nA with MPF). Off while wen_c is high, so the write is as before;
its source is wblb, not vdd, because the drawn strip has room for it only beside wblb's line} 640 -30 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BAUM replica detector: rdone rises when rrbl falls through the sense's trip} -600 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -100 0 0 {name=p1 lab=rrbl}
C {devices/ipin.sym} -600 -70 0 0 {name=p2 lab=pre_c_n}
C {devices/opin.sym} -600 -40 0 0 {name=p3 lab=rdone}
C {devices/iopin.sym} -600 -10 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 20 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -300 0 0 {name=MPS L=0.35 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l_MPS_g lab=rrbl}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l_MPS_t lab=hv}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l_MPS_b lab=vdd}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l_MPS_s lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MNS L=1 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l_MNS_g lab=rrbl}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l_MNS_t lab=dn}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l_MNS_b lab=vss}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l_MNS_s lab=vss}
T {MPS: pfet_01v8_lvt 0.42/0.35, source on the header MPH, equal to the sense (same trip, same load on its bitline)} -140 -320 0 0 0.2 0.2 {}
T {MNS: nfet_01v8 0.42/1.0, equal to the sense; MPS and MNS are the sense's skewed inverter device for device} -140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPB1 L=0.18 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l_MPB1_g lab=dn}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l_MPB1_t lab=vdd}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l_MPB1_b lab=vdd}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l_MPB1_s lab=dx}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l_MNB1_g lab=dn}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l_MNB1_t lab=dx}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l_MNB1_b lab=vss}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l_MNB1_s lab=vss}
T {buffer stage 1: 0.42/0.18 pfet (leakage) and 0.84/0.15 nfet, which pulls dx down for rdone's rise; their gates load dn as the latch's input stage loads the sense's sn} 260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=MPB2 L=0.18 W=3.78 nf=1 mult=1 ad="'3.78*0.29'" as="'3.78*0.29'" pd="'2*(3.78+0.29)'" ps="'2*(3.78+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l_MPB2_g lab=dx}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l_MPB2_t lab=vdd}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l_MPB2_b lab=vdd}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l_MPB2_s lab=rdone}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=MNB2 L=0.15 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" as="'1.26*0.29'" pd="'2*(1.26+0.29)'" ps="'2*(1.26+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 50 0 0 {name=l_MNB2_g lab=dx}
C {devices/lab_pin.sym} 220 20 0 1 {name=l_MNB2_t lab=rdone}
C {devices/lab_pin.sym} 220 50 0 1 {name=l_MNB2_b lab=vss}
C {devices/lab_pin.sym} 220 80 0 1 {name=l_MNB2_s lab=vss}
T {buffer stage 2: 3.78/0.18 pfet, 1.26/0.15 nfet: rdone carries about 24 fF (ctl's pulse NAND2s, its delay line and wl_en, the sequencer's clear and the wire), and its rise ends the replica stage of the access} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -450 0 0 {name=MPH L=0.18 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" as="'1.26*0.29'" pd="'2*(1.26+0.29)'" ps="'2*(1.26+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -450 0 0 {name=l_MPH_g lab=pre_c}
C {devices/lab_pin.sym} -180 -480 0 1 {name=l_MPH_t lab=vdd}
C {devices/lab_pin.sym} -180 -450 0 1 {name=l_MPH_b lab=vdd}
C {devices/lab_pin.sym} -180 -420 0 1 {name=l_MPH_s lab=hv}
T {MPH: pfet_01v8 1.26/0.18, header of the skewed inverter, equal to the sense's: on only while the precharge is off (pre_c low), it cuts the lvt pull-up's leakage (193 nA at ff 70 C, 1.35 V), and its width lets dn rise fast past the trip} -140 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -300 0 0 {name=MPI L=0.18 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1020 -300 0 0 {name=l_MPI_g lab=pre_c_n}
C {devices/lab_pin.sym} -980 -330 0 1 {name=l_MPI_t lab=vdd}
C {devices/lab_pin.sym} -980 -300 0 1 {name=l_MPI_b lab=vdd}
C {devices/lab_pin.sym} -980 -270 0 1 {name=l_MPI_s lab=pre_c}
T {MPI, MNI: pre_c = !pre_c_n for the header; minimum nfet, pfet at L = 0.18 for leakage} -940 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -200 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1020 -200 0 0 {name=l_MNI_g lab=pre_c_n}
C {devices/lab_pin.sym} -980 -230 0 1 {name=l_MNI_t lab=pre_c}
C {devices/lab_pin.sym} -980 -200 0 1 {name=l_MNI_b lab=vss}
C {devices/lab_pin.sym} -980 -170 0 1 {name=l_MNI_s lab=vss}


v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BAUM column read sense: single-ended skewed inverter on rbl (sn high when rbl has fallen through its trip),
a master-slave latch clocked by the rising edge of sae (master open while sae is low, slave open while sae is high,
so it is never transparent from sn to q while sae is high), and a q driver. rbl low (the cell stores q = 1) gives q = 1.
rdet (xschem/rdet.sch) copies the skewed inverter and its header device for device: keep the two equal.
Every standard pfet is at L = 0.18, not 0.15: at ff, 70 C, 1.35 V it leaks 0.28 instead of 8.9 nA/um (standby row), at
about 2/3 of the drive. The header MPH, on only while the precharge is off, cuts the lvt pull-up's leakage.} -600 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -100 0 0 {name=p1 lab=rbl}
C {devices/ipin.sym} -600 -70 0 0 {name=p2 lab=pre_c_n}
C {devices/ipin.sym} -600 -40 0 0 {name=p3 lab=sae}
C {devices/opin.sym} -600 -10 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -600 20 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 50 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -300 0 0 {name=MPS L=0.35 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l_MPS_g lab=rbl}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l_MPS_t lab=hv}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l_MPS_b lab=vdd}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l_MPS_s lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MNS L=1 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l_MNS_g lab=rbl}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l_MNS_t lab=sn}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l_MNS_b lab=vss}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l_MNS_s lab=vss}
T {MPS: pfet_01v8_lvt 0.42/0.35, its source on the header MPH: a low-VT pull-up sets the trip at 0.53 to 0.61 vdd (DR7); minimum W keeps the gate load on rbl small} -140 -320 0 0 0.2 0.2 {}
T {MNS: nfet_01v8 0.42/1.0: long, weak pull-down that lifts the trip and sets its mismatch with MPS (sigma_trip 9 mV at tt 1.25 V, 100 samples)} -140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPC1 L=0.18 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l_MPC1_g lab=sae}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l_MPC1_t lab=vdd}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l_MPC1_b lab=vdd}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l_MPC1_s lab=saeb}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l_MNC1_g lab=sae}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l_MNC1_t lab=saeb}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l_MNC1_b lab=vss}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l_MNC1_s lab=vss}
T {sae buffer: minimum inverter; the local phases keep one edge for both stages} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=MPC2 L=0.18 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l_MPC2_g lab=saeb}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l_MPC2_t lab=vdd}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l_MPC2_b lab=vdd}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l_MPC2_s lab=saed}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 50 0 0 {name=l_MNC2_g lab=saeb}
C {devices/lab_pin.sym} 620 20 0 1 {name=l_MNC2_t lab=saed}
C {devices/lab_pin.sym} 620 50 0 1 {name=l_MNC2_b lab=vss}
C {devices/lab_pin.sym} 620 80 0 1 {name=l_MNC2_s lab=vss}
T {second phase: minimum inverter} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MNT1 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 0 0 0 {name=l_MNT1_g lab=saeb}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l_MNT1_t lab=sn}
C {devices/lab_pin.sym} -180 0 0 1 {name=l_MNT1_b lab=vss}
C {devices/lab_pin.sym} -180 30 0 1 {name=l_MNT1_s lab=m}
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=MPT1 L=0.18 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 100 0 0 {name=l_MPT1_g lab=saed}
C {devices/lab_pin.sym} -180 70 0 1 {name=l_MPT1_t lab=m}
C {devices/lab_pin.sym} -180 100 0 1 {name=l_MPT1_b lab=vdd}
C {devices/lab_pin.sym} -180 130 0 1 {name=l_MPT1_s lab=sn}
T {master input gate, open while sae is low: minimum devices} -140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 250 0 0 {name=MPM1 L=0.18 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 250 0 0 {name=l_MPM1_g lab=m}
C {devices/lab_pin.sym} -180 220 0 1 {name=l_MPM1_t lab=vdd}
C {devices/lab_pin.sym} -180 250 0 1 {name=l_MPM1_b lab=vdd}
C {devices/lab_pin.sym} -180 280 0 1 {name=l_MPM1_s lab=mb}
C {sky130_fd_pr/nfet_01v8.sym} -200 350 0 0 {name=MNM1 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 350 0 0 {name=l_MNM1_g lab=m}
C {devices/lab_pin.sym} -180 320 0 1 {name=l_MNM1_t lab=mb}
C {devices/lab_pin.sym} -180 350 0 1 {name=l_MNM1_b lab=vss}
C {devices/lab_pin.sym} -180 380 0 1 {name=l_MNM1_s lab=vss}
T {master storage inverter: minimum} -140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 500 0 0 {name=MPM2 L=0.18 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 500 0 0 {name=l_MPM2_g lab=mb}
C {devices/lab_pin.sym} -180 470 0 1 {name=l_MPM2_t lab=vdd}
C {devices/lab_pin.sym} -180 500 0 1 {name=l_MPM2_b lab=vdd}
C {devices/lab_pin.sym} -180 530 0 1 {name=l_MPM2_s lab=mf}
C {sky130_fd_pr/nfet_01v8.sym} -200 600 0 0 {name=MNM2 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 600 0 0 {name=l_MNM2_g lab=mb}
C {devices/lab_pin.sym} -180 570 0 1 {name=l_MNM2_t lab=mf}
C {devices/lab_pin.sym} -180 600 0 1 {name=l_MNM2_b lab=vss}
C {devices/lab_pin.sym} -180 630 0 1 {name=l_MNM2_s lab=vss}
T {master feedback inverter: minimum; its gate TF2 is off while T1 is on} -140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 750 0 0 {name=MNF2 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 750 0 0 {name=l_MNF2_g lab=saed}
C {devices/lab_pin.sym} -180 720 0 1 {name=l_MNF2_t lab=mf}
C {devices/lab_pin.sym} -180 750 0 1 {name=l_MNF2_b lab=vss}
C {devices/lab_pin.sym} -180 780 0 1 {name=l_MNF2_s lab=m}
C {sky130_fd_pr/pfet_01v8.sym} -200 850 0 0 {name=MPF2 L=0.18 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 850 0 0 {name=l_MPF2_g lab=saeb}
C {devices/lab_pin.sym} -180 820 0 1 {name=l_MPF2_t lab=m}
C {devices/lab_pin.sym} -180 850 0 1 {name=l_MPF2_b lab=vdd}
C {devices/lab_pin.sym} -180 880 0 1 {name=l_MPF2_s lab=mf}
T {master feedback gate, closed (conducting) while sae is high: minimum} -140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNT3 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_MNT3_g lab=saed}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_MNT3_t lab=mb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_MNT3_b lab=vss}
C {devices/lab_pin.sym} 220 30 0 1 {name=l_MNT3_s lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPT3 L=0.18 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MPT3_g lab=saeb}
C {devices/lab_pin.sym} 220 70 0 1 {name=l_MPT3_t lab=s}
C {devices/lab_pin.sym} 220 100 0 1 {name=l_MPT3_b lab=vdd}
C {devices/lab_pin.sym} 220 130 0 1 {name=l_MPT3_s lab=mb}
T {slave input gate, open while sae is high: minimum} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=MPS1 L=0.18 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 250 0 0 {name=l_MPS1_g lab=s}
C {devices/lab_pin.sym} 220 220 0 1 {name=l_MPS1_t lab=vdd}
C {devices/lab_pin.sym} 220 250 0 1 {name=l_MPS1_b lab=vdd}
C {devices/lab_pin.sym} 220 280 0 1 {name=l_MPS1_s lab=sb}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 350 0 0 {name=l_MNS1_g lab=s}
C {devices/lab_pin.sym} 220 320 0 1 {name=l_MNS1_t lab=sb}
C {devices/lab_pin.sym} 220 350 0 1 {name=l_MNS1_b lab=vss}
C {devices/lab_pin.sym} 220 380 0 1 {name=l_MNS1_s lab=vss}
T {slave storage inverter: minimum} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MPS2 L=0.18 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 500 0 0 {name=l_MPS2_g lab=sb}
C {devices/lab_pin.sym} 220 470 0 1 {name=l_MPS2_t lab=vdd}
C {devices/lab_pin.sym} 220 500 0 1 {name=l_MPS2_b lab=vdd}
C {devices/lab_pin.sym} 220 530 0 1 {name=l_MPS2_s lab=sf}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l_MNS2_g lab=sb}
C {devices/lab_pin.sym} 220 570 0 1 {name=l_MNS2_t lab=sf}
C {devices/lab_pin.sym} 220 600 0 1 {name=l_MNS2_b lab=vss}
C {devices/lab_pin.sym} 220 630 0 1 {name=l_MNS2_s lab=vss}
T {slave feedback inverter: minimum} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 750 0 0 {name=MNF4 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 750 0 0 {name=l_MNF4_g lab=saeb}
C {devices/lab_pin.sym} 220 720 0 1 {name=l_MNF4_t lab=sf}
C {devices/lab_pin.sym} 220 750 0 1 {name=l_MNF4_b lab=vss}
C {devices/lab_pin.sym} 220 780 0 1 {name=l_MNF4_s lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 200 850 0 0 {name=MPF4 L=0.18 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 850 0 0 {name=l_MPF4_g lab=saed}
C {devices/lab_pin.sym} 220 820 0 1 {name=l_MPF4_t lab=s}
C {devices/lab_pin.sym} 220 850 0 1 {name=l_MPF4_b lab=vdd}
C {devices/lab_pin.sym} 220 880 0 1 {name=l_MPF4_s lab=sf}
T {slave feedback gate, conducting while sae is low (slave holds q): minimum} 260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MPQ L=0.18 W=1.9 nf=1 mult=1 ad="'1.9*0.29'" as="'1.9*0.29'" pd="'2*(1.9+0.29)'" ps="'2*(1.9+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 250 0 0 {name=l_MPQ_g lab=s}
C {devices/lab_pin.sym} 620 220 0 1 {name=l_MPQ_t lab=vdd}
C {devices/lab_pin.sym} 620 250 0 1 {name=l_MPQ_b lab=vdd}
C {devices/lab_pin.sym} 620 280 0 1 {name=l_MPQ_s lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=MNQ L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 350 0 0 {name=l_MNQ_g lab=s}
C {devices/lab_pin.sym} 620 320 0 1 {name=l_MNQ_t lab=q}
C {devices/lab_pin.sym} 620 350 0 1 {name=l_MNQ_b lab=vss}
C {devices/lab_pin.sym} 620 380 0 1 {name=l_MNQ_s lab=vss}
T {q driver: 1.9/0.18 pfet and 0.84/0.15 nfet, for a kit inv_1 input and 10 fF of wire} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -450 0 0 {name=MPH L=0.18 W=1.26 nf=1 mult=1 ad="'1.26*0.29'" as="'1.26*0.29'" pd="'2*(1.26+0.29)'" ps="'2*(1.26+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -450 0 0 {name=l_MPH_g lab=pre_c}
C {devices/lab_pin.sym} -180 -480 0 1 {name=l_MPH_t lab=vdd}
C {devices/lab_pin.sym} -180 -450 0 1 {name=l_MPH_b lab=vdd}
C {devices/lab_pin.sym} -180 -420 0 1 {name=l_MPH_s lab=hv}
T {MPH: pfet_01v8 1.26/0.18, header of the skewed inverter, on only while the precharge is off (pre_c low): in standby it cuts the lvt pull-up's leakage (193 nA at ff 70 C, 1.35 V); wide, so that its drop is small against MPS near the trip} -140 -470 0 0 0.2 0.2 {}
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


v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BAUM replica load tap: CT loads rrbl in LOW and follows it in FAST} -600 -500 0 0 0.3 0.3 {}
T {LOW (tap high): MNT grounds the plate. FAST (tap low): MNT is off, the plate follows rrbl and nothing is in series
with rrbl (DR3). pre_c_n and vdd are ports beside the architecture's rrbl, tap and vss: a plate left floating in FAST
was pushed below ground by each read and loaded the next one (second review, case 5), so MPT1 and MPT2 take it to vdd
with rrbl while the precharge is on.} -600 -440 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -100 0 0 {name=p1 lab=rrbl}
C {devices/ipin.sym} -600 -70 0 0 {name=p2 lab=tap}
C {devices/ipin.sym} -600 -40 0 0 {name=p3 lab=pre_c_n}
C {devices/iopin.sym} -600 -10 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 20 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -150 0 0 {name=CT model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -180 0 1 {name=l_CT_t lab=rrbl}
C {devices/lab_pin.sym} -100 -120 0 1 {name=l_CT_b lab=plate}
T {CT: cap_mim_m3_1 2.4 x 2.4 um: 10.7 fF at the kit's low MIM limit (13.0 typical, 15.5 high), the LOW-mode
addition that the replica rule asks for on top of the fixed load (netlist/replica.spice); top plate on rrbl, bottom
(metal 3) on the switched plate} -40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 50 0 0 {name=MNT L=0.15 W=0.84 nf=1 mult=1 ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 50 0 0 {name=l_MNT_g lab=tap}
C {devices/lab_pin.sym} -80 20 0 1 {name=l_MNT_t lab=plate}
C {devices/lab_pin.sym} -80 50 0 1 {name=l_MNT_b lab=vss}
C {devices/lab_pin.sym} -80 80 0 1 {name=l_MNT_s lab=vss}
T {MNT: 0.84/0.15, twice minimum: a few kOhm at 1.25 V ss, times CT about 0.1 ns, small against the 2 ns LOW fall;
the plate moves a few tens of mV while CT's current flows} -40 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MPT1 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l_MPT1_g lab=tap}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l_MPT1_t lab=vdd}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l_MPT1_b lab=vdd}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l_MPT1_s lab=pm}
T {MPT1: minimum pfet, on only in FAST (tap low); off in LOW, so MNT holds the plate alone} 380 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPT2 L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_MPT2_g lab=pre_c_n}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l_MPT2_t lab=pm}
C {devices/lab_pin.sym} 320 0 0 1 {name=l_MPT2_b lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_MPT2_s lab=plate}
T {MPT2: minimum pfet, on while rrbl is precharged (pre_c_n low); the plate follows rrbl back up as the precharge
restores it, so MPT2 only tops up a little charge; minimum keeps the plate's junction (a series load on rrbl in FAST)
and pre_c_n's load small} 380 -20 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BAUM column precharge: rbl on pre_c_n, wbl and wblb on wen_c, each active low} -600 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -100 0 0 {name=p1 lab=rbl}
C {devices/iopin.sym} -600 -70 0 0 {name=p2 lab=wbl}
C {devices/iopin.sym} -600 -40 0 0 {name=p3 lab=wblb}
C {devices/ipin.sym} -600 -10 0 0 {name=p4 lab=pre_c_n}
C {devices/ipin.sym} -600 20 0 0 {name=p5 lab=wen_c}
C {devices/iopin.sym} -600 50 0 0 {name=p6 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MPR L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l_MPR_g lab=pre_c_n}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l_MPR_t lab=vdd}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l_MPR_b lab=vdd}
C {devices/lab_pin.sym} -80 -170 0 1 {name=l_MPR_s lab=rbl}
T {MPR: 0.42/0.15: rbl from 0 to 0.9 vdd within its budget (1.5 ns, LOW fnsp 70 C): not yet measured there; unit_column prints it as t_pre_ns; no wider, to keep its drain and the pre_c_n load small} -40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=MPW L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 0 0 0 {name=l_MPW_g lab=wen_c}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l_MPW_t lab=vdd}
C {devices/lab_pin.sym} -80 0 0 1 {name=l_MPW_b lab=vdd}
C {devices/lab_pin.sym} -80 30 0 1 {name=l_MPW_s lab=wbl}
T {MPW: 0.42/0.15: restores wbl after a write as fast as rbl; off while wen_c is high and the drivers act} -40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 200 0 0 {name=MPWB L=0.15 W=0.42 nf=1 mult=1 ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 200 0 0 {name=l_MPWB_g lab=wen_c}
C {devices/lab_pin.sym} -80 170 0 1 {name=l_MPWB_t lab=vdd}
C {devices/lab_pin.sym} -80 200 0 1 {name=l_MPWB_b lab=vdd}
C {devices/lab_pin.sym} -80 230 0 1 {name=l_MPWB_s lab=wblb}
T {MPWB: 0.42/0.15: as MPW, for wblb} -40 180 0 0 0.2 0.2 {}

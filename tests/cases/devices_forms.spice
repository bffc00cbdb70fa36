* other subcircuits around the bitcell, upper case, MOSFET lines and a model on a continuation line
.subckt sense in out vdd vss
XM1 out in vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
XM2 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
.SUBCKT BITCELL wbl wblb rbl wwl rwl q qb vdd vss
MPUL q qb vdd vdd SKY130_FD_PR__PFET_01V8 L=0.30 W=0.42
MPDL q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMPUR qb q vdd vdd
+ sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42
XMPDR qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
RQ q qb 1e12
.ENDS
.subckt rcell rbl rwl vss
XMRPG rbl rwl vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.78
.ends

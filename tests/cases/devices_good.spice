* bitcell as xschem netlists it
.subckt bitcell wbl wblb rbl wwl rwl q qb vdd vss
*.iopin wbl
*.iopin wblb
*.iopin rbl
*.ipin wwl
*.ipin rwl
*.iopin q
*.iopin qb
*.iopin vdd
*.iopin vss
XMPUL q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.30 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd=0
+ nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPDL q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd=0
+ nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPUR qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.30 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd=0
+ nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPDR qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd=0
+ nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPGL wbl wwl q vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)'
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPGR wblb wwl qb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)'
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMRPD rx q vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.56 nf=1 ad='0.56*0.29' as='0.56*0.29' pd='2*(0.56+0.29)' ps='2*(0.56+0.29)' nrd=0
+ nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMRPG rbl rwl rx vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.78 nf=1 ad='0.78*0.29' as='0.78*0.29' pd='2*(0.78+0.29)' ps='2*(0.78+0.29)'
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends

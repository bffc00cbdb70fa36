* BAUM row decoder: two predecoders, 16 rows of wordline drivers and the dummy row
.subckt rowdec a0 a1 a2 a3 wl_en rd wr
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rrwl ww_far vdd vss
* predecoders gated by wl_en (R1): row 4 j + i is selected by pa_i and pb_j, both active low
Xpa a0 a1 wl_en pa0 pa1 pa2 pa3 vdd vss predec
Xpb a2 a3 wl_en pb0 pb1 pb2 pb3 vdd vss predec
* predecoder lines: past 4 rows and a turn, about 15 um at 0.2 fF/um
cpa0 pa0 vss 3f
cpa1 pa1 vss 3f
cpa2 pa2 vss 3f
cpa3 pa3 vss 3f
cpb0 pb0 vss 3f
cpb1 pb1 vss 3f
cpb2 pb2 vss 3f
cpb3 pb3 vss 3f
* rows, typed out by a shell loop that is not kept; 93 um of wordline (18.6 fF) lumped at the far end
Xw0 pa0 pb0 rd wr rwl0 wwl0 vdd vss wldrv
crwl0 rwl0 vss 18.6f
cwwl0 wwl0 vss 18.6f
Xw1 pa1 pb0 rd wr rwl1 wwl1 vdd vss wldrv
crwl1 rwl1 vss 18.6f
cwwl1 wwl1 vss 18.6f
Xw2 pa2 pb0 rd wr rwl2 wwl2 vdd vss wldrv
crwl2 rwl2 vss 18.6f
cwwl2 wwl2 vss 18.6f
Xw3 pa3 pb0 rd wr rwl3 wwl3 vdd vss wldrv
crwl3 rwl3 vss 18.6f
cwwl3 wwl3 vss 18.6f
Xw4 pa0 pb1 rd wr rwl4 wwl4 vdd vss wldrv
crwl4 rwl4 vss 18.6f
cwwl4 wwl4 vss 18.6f
Xw5 pa1 pb1 rd wr rwl5 wwl5 vdd vss wldrv
crwl5 rwl5 vss 18.6f
cwwl5 wwl5 vss 18.6f
Xw6 pa2 pb1 rd wr rwl6 wwl6 vdd vss wldrv
crwl6 rwl6 vss 18.6f
cwwl6 wwl6 vss 18.6f
Xw7 pa3 pb1 rd wr rwl7 wwl7 vdd vss wldrv
crwl7 rwl7 vss 18.6f
cwwl7 wwl7 vss 18.6f
Xw8 pa0 pb2 rd wr rwl8 wwl8 vdd vss wldrv
crwl8 rwl8 vss 18.6f
cwwl8 wwl8 vss 18.6f
Xw9 pa1 pb2 rd wr rwl9 wwl9 vdd vss wldrv
crwl9 rwl9 vss 18.6f
cwwl9 wwl9 vss 18.6f
Xw10 pa2 pb2 rd wr rwl10 wwl10 vdd vss wldrv
crwl10 rwl10 vss 18.6f
cwwl10 wwl10 vss 18.6f
Xw11 pa3 pb2 rd wr rwl11 wwl11 vdd vss wldrv
crwl11 rwl11 vss 18.6f
cwwl11 wwl11 vss 18.6f
Xw12 pa0 pb3 rd wr rwl12 wwl12 vdd vss wldrv
crwl12 rwl12 vss 18.6f
cwwl12 wwl12 vss 18.6f
Xw13 pa1 pb3 rd wr rwl13 wwl13 vdd vss wldrv
crwl13 rwl13 vss 18.6f
cwwl13 wwl13 vss 18.6f
Xw14 pa2 pb3 rd wr rwl14 wwl14 vdd vss wldrv
crwl14 rwl14 vss 18.6f
cwwl14 wwl14 vss 18.6f
Xw15 pa3 pb3 rd wr rwl15 wwl15 vdd vss wldrv
crwl15 rwl15 vss 18.6f
cwwl15 wwl15 vss 18.6f
* dummy row: its wldrv selected by dp0 alone (pb tied low)
* dp0 is the predecoder's line-0 NAND3 on its own, address inputs at vdd and sized as there, so that its edges match
* a p line's. A whole predecoder put three more unused NAND3 inputs on wl_en (read energy, attempt 3).
XMPDE dp0 wl_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPDA dp0 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPDB dp0 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMNDE dp0 wl_en dn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad='1.26*0.29' as='1.26*0.29' pd='2*(1.26+0.29)' ps='2*(1.26+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMNDA dn1 vdd dn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad='1.26*0.29' as='1.26*0.29' pd='2*(1.26+0.29)' ps='2*(1.26+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMNDB dn2 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad='1.26*0.29' as='1.26*0.29' pd='2*(1.26+0.29)' ps='2*(1.26+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* dp0's wire and the three NOR2 inputs that a real p line has more (about 1.3 fF each)
cdp0 dp0 vss 7f
* rrwl and ww_far rise and fall as a real row's far ends; ctl watches them for R3 and R7
Xwd dp0 vss rd wr rrwl ww_far vdd vss wldrv
crrwl rrwl vss 18.6f
* R2 lag: 12 read gates more than a row (0.78/0.35 each) as one device, channel on vss. With the wire alone rrwl led
* rwl15 by up to 10 ps; 12 gates give 15 ps at ff in FAST, the least lag, and follow the rows' load over the corners.
XMLAG vss rrwl vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=9.36 nf=1 ad='9.36*0.29' as='9.36*0.29' pd='2*(9.36+0.29)' ps='2*(9.36+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
cwwf ww_far vss 18.6f
* dummy cells, typed out as the rows: wbl at vdd, wblb and rbl at vss, so no current flows once the first write has stored 1
Xdc0 vdd vss vss ww_far rrwl dq0 dqb0 vdd vss bitcell
Xdc1 vdd vss vss ww_far rrwl dq1 dqb1 vdd vss bitcell
Xdc2 vdd vss vss ww_far rrwl dq2 dqb2 vdd vss bitcell
Xdc3 vdd vss vss ww_far rrwl dq3 dqb3 vdd vss bitcell
Xdc4 vdd vss vss ww_far rrwl dq4 dqb4 vdd vss bitcell
Xdc5 vdd vss vss ww_far rrwl dq5 dqb5 vdd vss bitcell
Xdc6 vdd vss vss ww_far rrwl dq6 dqb6 vdd vss bitcell
Xdc7 vdd vss vss ww_far rrwl dq7 dqb7 vdd vss bitcell
Xdc8 vdd vss vss ww_far rrwl dq8 dqb8 vdd vss bitcell
Xdc9 vdd vss vss ww_far rrwl dq9 dqb9 vdd vss bitcell
Xdc10 vdd vss vss ww_far rrwl dq10 dqb10 vdd vss bitcell
Xdc11 vdd vss vss ww_far rrwl dq11 dqb11 vdd vss bitcell
Xdc12 vdd vss vss ww_far rrwl dq12 dqb12 vdd vss bitcell
Xdc13 vdd vss vss ww_far rrwl dq13 dqb13 vdd vss bitcell
Xdc14 vdd vss vss ww_far rrwl dq14 dqb14 vdd vss bitcell
Xdc15 vdd vss vss ww_far rrwl dq15 dqb15 vdd vss bitcell
.ends rowdec

* BAUM row decoder: two 2-to-4 predecoders gated by wl_en (rule R1), 16 rows of wordline drivers, and the dummy row.
* Hand-written, except the repeated lines of the 16 rows and the 16 dummy cells, which a one-line shell loop typed
* out (the loop is not kept; the lines follow the rule below). Ports: a0-a3 wl_en rd wr rwl0-15 wwl0-15 rrwl ww_far vdd vss (BAUM architecture, section 3).
* Row r = 4 j + i is selected by pa_i (a1a0 = i) and pb_j (a3a2 = j), both active low.
*
* The dummy row (rules R2, R3, R7; second review, case 1): the predecoder's line-0 NAND3 gated by wl_en
* and a wldrv copy selected through it, so its wordlines rise and fall through the same four gates as a real row's,
* fired by wl_en and rd (rrwl) or by wl_en and wr (ww_far). Each carries at least a real row's load: 16 bitcells' read
* and write gates and the same wire. Their bitlines are tied so that no current flows once the first write has set
* them to 1: rbl to vss, wbl to vdd, wblb to vss. With both write bitlines at vdd, every write's ww_far pulse drew
* about 1.9 mA through the 16 cells' 0 sides (doc/notes/dummy-row-write-current.md).
* rrwl also carries the replica's Nr rcells and 12 read gates more than a row, so that it lags a real RWL's far end
* (R2) at every corner: with the wire alone it led rwl15 by up to 10 ps on the short bench (doc/notes/rowdec-r2-lead.md,
* row rule_r2). ctl holds the
* precharge off until rrwl is low (R3) and the write drivers on until ww_far is low (R7). The wire capacitance is lumped
* at the far end, so a driver output here is the far end of its line.
*
* Wire loads (estimates, 0.2 fF/um): a wordline spans 16 columns, 93 um: 18.6 fF; a predecoder line runs past 4 rows
* of 2.6 um plus its turn, about 15 um: 3 fF (the dummy line dp0 carries a wldrv copy's single NOR input instead of
* four, so it gets the three missing NOR2 inputs, about 1.3 fF each, in its capacitor).
.subckt rowdec a0 a1 a2 a3 wl_en rd wr
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rrwl ww_far vdd vss
Xpa a0 a1 wl_en pa0 pa1 pa2 pa3 vdd vss predec
Xpb a2 a3 wl_en pb0 pb1 pb2 pb3 vdd vss predec
cpa0 pa0 vss 3f
cpa1 pa1 vss 3f
cpa2 pa2 vss 3f
cpa3 pa3 vss 3f
cpb0 pb0 vss 3f
cpb1 pb1 vss 3f
cpb2 pb2 vss 3f
cpb3 pb3 vss 3f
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
* dp0 is the predecoder's p0 gate on its own, a NAND3 with its address inputs at vdd, as a1b and a0b stand when a1a0 = 00,
* so it rises and falls as a real p line does. A whole predecoder here put three more NAND3 inputs on wl_en, which
* charged about 10 fF on every read and drove nothing (read energy, attempt 3).
* sizes as the predecoder's NAND3 (pfets 0.84/0.15, series nfets 1.26/0.15), so that dp0's edges match a p line's
XMPDE dp0 wl_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPDA dp0 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPDB dp0 vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMNDE dp0 wl_en dn1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad='1.26*0.29' as='1.26*0.29' pd='2*(1.26+0.29)' ps='2*(1.26+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMNDA dn1 vdd dn2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad='1.26*0.29' as='1.26*0.29' pd='2*(1.26+0.29)' ps='2*(1.26+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMNDB dn2 vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad='1.26*0.29' as='1.26*0.29' pd='2*(1.26+0.29)' ps='2*(1.26+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
cdp0 dp0 vss 7f
Xwd dp0 vss rd wr rrwl ww_far vdd vss wldrv
crrwl rrwl vss 18.6f
* rule R2's lag: 12 read gates more (0.78/0.35 each) as one device, channel on vss. With the wire alone rrwl led rwl15
* by up to 10 ps on the short bench; 12 gates give the least lag, at ff in FAST, about 15 ps. Being the rows' own
* read gates, they follow the rows' load over the corners.
XMLAG vss rrwl vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=9.36 nf=1 ad='9.36*0.29' as='9.36*0.29' pd='2*(9.36+0.29)' ps='2*(9.36+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
cwwf ww_far vss 18.6f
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

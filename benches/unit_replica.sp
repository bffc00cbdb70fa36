* unit_replica: the BAUM replica column beside one column, in FAST and then in LOW mode
.param low=0
.param sup='low==1 ? vlow : vdd'
.param ts='low==1 ? 2 : 1'
.param tr=150p
* charge steps for 1 ts ns, about 0.3 of the supply: rrbl's is 4 times rbl's times the rule's factor
.param icol='6u*sup/ts'
.param irep='low==1 ? 29u*sup/ts : 22.5u*sup/ts'

Vsup vdd 0 'sup'
Vdrv vdrv 0 'sup'

* ---- the replica and a column
xrep rrwl tap pre_c_n rdone vdd 0 replica
.include ../netlist/replica.spice
xcol rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_c_n pre_c wen_c sae saeb d q vdd 0 column
.include ../netlist/column.spice

* ---- loads: rdone into an inv_1 and 10 fF; q as the benches load it
xrdl rdone 0 0 vdrv vdrv rdone_n sky130_fd_sc_hd__inv_1
crdone rdone 0 10f
xqload q 0 0 vdrv vdrv qn sky130_fd_sc_hd__inv_1
cq q 0 10f

* ---- control inputs: PWL (150 ps edges) -> buf_2 on vdrv
* times in units of ts ns: read 1 (precharge off 1.0, wordlines 1.2-3.4, precharge on 3.8), read 2 one cycle later,
* charge window 19.0-20.4 with the current steps 19.2-20.2, stop 20.3
vpre pre_in 0 PWL(0 0 '1.0n*ts' 0 '1.0n*ts+tr' 'sup' '3.8n*ts' 'sup' '3.8n*ts+tr' 0
+ '11.0n*ts' 0 '11.0n*ts+tr' 'sup' '13.8n*ts' 'sup' '13.8n*ts+tr' 0
+ '19.0n*ts' 0 '19.0n*ts+tr' 'sup' '20.4n*ts' 'sup')
vmode mode_in 0 'low==1 ? 0 : sup'
vwl wl_in 0 PWL(0 0 '1.2n*ts' 0 '1.2n*ts+tr' 'sup' '3.4n*ts' 'sup' '3.4n*ts+tr' 0
+ '11.2n*ts' 0 '11.2n*ts+tr' 'sup' '13.4n*ts' 'sup' '13.4n*ts+tr' 0)
vlo lo_in 0 0
vhi hi_in 0 'sup'

xbpre pre_in 0 0 vdrv vdrv pre_c_n sky130_fd_sc_hd__buf_2
xbprc pre_c_n 0 0 vdrv vdrv pre_c sky130_fd_sc_hd__inv_2
xbmode mode_in 0 0 vdrv vdrv mode_q sky130_fd_sc_hd__buf_2
xblo lo_in 0 0 vdrv vdrv lo sky130_fd_sc_hd__buf_2
xctl lo lo lo lo lo mode_q ctl_wl_en ctl_pre_c_n ctl_pre_c ctl_wen_c ctl_sae ctl_saeb tap vdd 0 ctl
* pre_c_n: 15 more columns' precharge gates and the row's wire; tap: its wire from ctl
cpre pre_c_n 0 31f
ctap tap 0 5f

* rrwl: buf_2 -> buf_4, with a row's load (the dummy row's far end)
xbr1 wl_in 0 0 vdrv vdrv rrwl_b sky130_fd_sc_hd__buf_2
xbr2 rrwl_b 0 0 vdrv vdrv rrwl sky130_fd_sc_hd__buf_4
crrwl rrwl 0 64f
* the column's row 15: the same chain and load
xbc1 wl_in 0 0 vdrv vdrv rwl_b sky130_fd_sc_hd__buf_2
xbc2 rwl_b 0 0 vdrv vdrv rwl15 sky130_fd_sc_hd__buf_4
crwl rwl15 0 64f

* the column's other inputs, held low by kit buffers
xlwen lo_in 0 0 vdrv vdrv wen_c sky130_fd_sc_hd__buf_2
xlsae lo_in 0 0 vdrv vdrv sae sky130_fd_sc_hd__buf_2
xhsaeb hi_in 0 0 vdrv vdrv saeb sky130_fd_sc_hd__buf_2
xld lo_in 0 0 vdrv vdrv d sky130_fd_sc_hd__buf_2
xlr0 lo_in 0 0 vdrv vdrv rwl0 sky130_fd_sc_hd__buf_2
xlr1 lo_in 0 0 vdrv vdrv rwl1 sky130_fd_sc_hd__buf_2
xlr2 lo_in 0 0 vdrv vdrv rwl2 sky130_fd_sc_hd__buf_2
xlr3 lo_in 0 0 vdrv vdrv rwl3 sky130_fd_sc_hd__buf_2
xlr4 lo_in 0 0 vdrv vdrv rwl4 sky130_fd_sc_hd__buf_2
xlr5 lo_in 0 0 vdrv vdrv rwl5 sky130_fd_sc_hd__buf_2
xlr6 lo_in 0 0 vdrv vdrv rwl6 sky130_fd_sc_hd__buf_2
xlr7 lo_in 0 0 vdrv vdrv rwl7 sky130_fd_sc_hd__buf_2
xlr8 lo_in 0 0 vdrv vdrv rwl8 sky130_fd_sc_hd__buf_2
xlr9 lo_in 0 0 vdrv vdrv rwl9 sky130_fd_sc_hd__buf_2
xlr10 lo_in 0 0 vdrv vdrv rwl10 sky130_fd_sc_hd__buf_2
xlr11 lo_in 0 0 vdrv vdrv rwl11 sky130_fd_sc_hd__buf_2
xlr12 lo_in 0 0 vdrv vdrv rwl12 sky130_fd_sc_hd__buf_2
xlr13 lo_in 0 0 vdrv vdrv rwl13 sky130_fd_sc_hd__buf_2
xlr14 lo_in 0 0 vdrv vdrv rwl14 sky130_fd_sc_hd__buf_2
xlw0 lo_in 0 0 vdrv vdrv wwl0 sky130_fd_sc_hd__buf_2
xlw1 lo_in 0 0 vdrv vdrv wwl1 sky130_fd_sc_hd__buf_2
xlw2 lo_in 0 0 vdrv vdrv wwl2 sky130_fd_sc_hd__buf_2
xlw3 lo_in 0 0 vdrv vdrv wwl3 sky130_fd_sc_hd__buf_2
xlw4 lo_in 0 0 vdrv vdrv wwl4 sky130_fd_sc_hd__buf_2
xlw5 lo_in 0 0 vdrv vdrv wwl5 sky130_fd_sc_hd__buf_2
xlw6 lo_in 0 0 vdrv vdrv wwl6 sky130_fd_sc_hd__buf_2
xlw7 lo_in 0 0 vdrv vdrv wwl7 sky130_fd_sc_hd__buf_2
xlw8 lo_in 0 0 vdrv vdrv wwl8 sky130_fd_sc_hd__buf_2
xlw9 lo_in 0 0 vdrv vdrv wwl9 sky130_fd_sc_hd__buf_2
xlw10 lo_in 0 0 vdrv vdrv wwl10 sky130_fd_sc_hd__buf_2
xlw11 lo_in 0 0 vdrv vdrv wwl11 sky130_fd_sc_hd__buf_2
xlw12 lo_in 0 0 vdrv vdrv wwl12 sky130_fd_sc_hd__buf_2
xlw13 lo_in 0 0 vdrv vdrv wwl13 sky130_fd_sc_hd__buf_2
xlw14 lo_in 0 0 vdrv vdrv wwl14 sky130_fd_sc_hd__buf_2
xlw15 lo_in 0 0 vdrv vdrv wwl15 sky130_fd_sc_hd__buf_2

* ---- load by charge: current steps out of rrbl and rbl, everything off
irep xrep.rrbl 0 PWL(0 0 '19.2n*ts' 0 '19.2n*ts+1p' 'irep' '20.2n*ts' 'irep' '20.2n*ts+1p' 0)
icol xcol.rbl 0 PWL(0 0 '19.2n*ts' 0 '19.2n*ts+1p' 'icol' '20.2n*ts' 'icol' '20.2n*ts+1p' 0)

* ---- known start: the column's row 15 stores 1, rows 0-14 store 0; its latch holds q = 0
.ic v(xcol.q15)='sup' v(xcol.qb15)=0
+ v(xcol.q0)=0 v(xcol.qb0)='sup' v(xcol.q1)=0 v(xcol.qb1)='sup' v(xcol.q2)=0 v(xcol.qb2)='sup'
+ v(xcol.q3)=0 v(xcol.qb3)='sup' v(xcol.q4)=0 v(xcol.qb4)='sup' v(xcol.q5)=0 v(xcol.qb5)='sup'
+ v(xcol.q6)=0 v(xcol.qb6)='sup' v(xcol.q7)=0 v(xcol.qb7)='sup' v(xcol.q8)=0 v(xcol.qb8)='sup'
+ v(xcol.q9)=0 v(xcol.qb9)='sup' v(xcol.q10)=0 v(xcol.qb10)='sup' v(xcol.q11)=0 v(xcol.qb11)='sup'
+ v(xcol.q12)=0 v(xcol.qb12)='sup' v(xcol.q13)=0 v(xcol.qb13)='sup' v(xcol.q14)=0 v(xcol.qb14)='sup'
+ v(xcol.xsa.x)='sup' v(q)=0
+ v(q)=0

.control
set num_threads=1
* replica rule: Nr, m and sigma_trip
let nr = 2
let mm = 0.1
let sgt = 0.015
save v(xrep.rrbl) v(xrep.xtap.plate) v(xrep.xdet.dn) v(rdone) v(rrwl) v(pre_c_n) v(tap)
+ v(xcol.rbl) v(xcol.xsa.sn) v(rwl15) v(vdd)

* ---- FAST, from vdd
* s of 3 % FAST and 3.5 % LOW against the Monte Carlo's 1.92 % at tt, 1.3 V, to leave room for the slow corners
let ts = 1
let ss = 0.03
let tu = 1e-9*ts
let tstop = 20.3*tu
tran 5p $&tstop
let sv = v(vdd)[0]
let h = sv/2
let p9 = 0.9*sv
let ir = 22.5e-6*sv/ts
let ic = 6e-6*sv/ts
let t049 = 19.19*tu
let t150 = 20.2*tu
let t290 = 0.9*tu
let t310 = 1.1*tu
let t560 = 3.6*tu
let t129 = 10.9*tu
let t131 = 11.1*tu
let t132 = 11.2*tu
let t156 = 13.6*tu
let t188 = 18.8*tu
meas tran vr0 find v(xrep.rrbl) at=$&t049
meas tran vr1 find v(xrep.rrbl) at=$&t150
meas tran vc0 find v(xcol.rbl) at=$&t049
meas tran vc1 find v(xcol.rbl) at=$&t150
let c_rep_ff = 1e15*ir*tu/(vr0 - vr1)
let c_rbl_ff = 1e15*ic*tu/(vc0 - vc1)
let rep_ratio = c_rep_ff/(nr*c_rbl_ff)
let rep_need = (1 + mm)*(1 + 4*ss/sqrt(nr))/(1 - 4*ss - 4*sqrt(2)*sgt/(0.4*sv))
let rep_margin_pct = 100*(rep_ratio/rep_need - 1)
* reads: rdone and trip timing
meas tran tw1 when v(rrwl)=$&h rise=1
meas tran td1 when v(rdone)=$&h rise=1
meas tran tw2 when v(rrwl)=$&h rise=2
meas tran td2 when v(rdone)=$&h rise=2
let t_rdone_ns = 1e9*(td1 - tw1)
let t_rdone2_ns = 1e9*(td2 - tw2)
let t_rdone_drift_pct = 100*(t_rdone2_ns/t_rdone_ns - 1)
meas tran tx1 when v(xrep.xdet.dn)=v(xrep.rrbl) cross=1 from=$&t310
meas tran tc1 when v(rwl15)=$&h rise=1
meas tran tcx1 when v(xcol.xsa.sn)=v(xcol.rbl) cross=1 from=$&t310
let t_rrbl_trip_ns = 1e9*(tx1 - tw1)
let t_col_trip_ns = 1e9*(tcx1 - tc1)
let trip_ratio = t_rrbl_trip_ns/t_col_trip_ns
* the plate, the precharge, rdone's levels
meas tran plate_min_v min v(xrep.xtap.plate) from=0 to=$&t188
meas tran plate_max_v max v(xrep.xtap.plate) from=0 to=$&t188
meas tran rrbl_pre1_v find v(xrep.rrbl) at=$&t310
meas tran rrbl_pre2_v find v(xrep.rrbl) at=$&t131
meas tran tpre when v(pre_c_n)=$&h fall=1
meas tran tp9 when v(xrep.rrbl)=$&p9 rise=1 from=$&t560
let t_pre_rep_ns = 1e9*(tp9 - tpre)
meas tran rd0a find v(rdone) at=$&t290
meas tran rd1a find v(rdone) at=$&t560
meas tran rd0b find v(rdone) at=$&t129
meas tran rd1b find v(rdone) at=$&t156
let rdone_ok = (rd0a lt h) + (rd1a gt h) + (rd0b lt h) + (rd1b gt h)
echo "c_rep_fast_ff = $&c_rep_ff"
echo "c_rbl_fast_ff = $&c_rbl_ff"
echo "rep_ratio_fast = $&rep_ratio"
echo "rep_need_fast = $&rep_need"
echo "rep_margin_fast_pct = $&rep_margin_pct"
echo "t_rdone_fast_ns = $&t_rdone_ns"
echo "t_rdone_fast2_ns = $&t_rdone2_ns"
echo "t_rdone_drift_fast_pct = $&t_rdone_drift_pct"
echo "t_rrbl_trip_fast_ns = $&t_rrbl_trip_ns"
echo "t_col_trip_fast_ns = $&t_col_trip_ns"
echo "trip_ratio_fast = $&trip_ratio"
echo "plate_min_v = $&plate_min_v"
echo "plate_max_fast_v = $&plate_max_v"
echo "rrbl_pre1_fast_v = $&rrbl_pre1_v"
echo "rrbl_pre2_fast_v = $&rrbl_pre2_v"
echo "t_pre_rep_fast_ns = $&t_pre_rep_ns"
echo "rdone_ok_fast = $&rdone_ok"
alterparam low=1
reset
save v(xrep.rrbl) v(xrep.xtap.plate) v(xrep.xdet.dn) v(rdone) v(rrwl) v(pre_c_n) v(tap)
+ v(xcol.rbl) v(xcol.xsa.sn) v(rwl15) v(vdd)

* ---- LOW, from vlow
let ts = 2
let ss = 0.035
let tu = 1e-9*ts
let tstop = 20.3*tu
tran 5p $&tstop
let sv = v(vdd)[0]
let h = sv/2
let p9 = 0.9*sv
let ir = 29e-6*sv/ts
let ic = 6e-6*sv/ts
let t049 = 19.19*tu
let t150 = 20.2*tu
let t290 = 0.9*tu
let t310 = 1.1*tu
let t560 = 3.6*tu
let t129 = 10.9*tu
let t131 = 11.1*tu
let t132 = 11.2*tu
let t156 = 13.6*tu
let t188 = 18.8*tu
meas tran vr0 find v(xrep.rrbl) at=$&t049
meas tran vr1 find v(xrep.rrbl) at=$&t150
meas tran vc0 find v(xcol.rbl) at=$&t049
meas tran vc1 find v(xcol.rbl) at=$&t150
let c_rep_ff = 1e15*ir*tu/(vr0 - vr1)
let c_rbl_ff = 1e15*ic*tu/(vc0 - vc1)
let rep_ratio = c_rep_ff/(nr*c_rbl_ff)
let rep_need = (1 + mm)*(1 + 4*ss/sqrt(nr))/(1 - 4*ss - 4*sqrt(2)*sgt/(0.4*sv))
let rep_margin_pct = 100*(rep_ratio/rep_need - 1)
meas tran tw1 when v(rrwl)=$&h rise=1
meas tran td1 when v(rdone)=$&h rise=1
meas tran tw2 when v(rrwl)=$&h rise=2
meas tran td2 when v(rdone)=$&h rise=2
let t_rdone_ns = 1e9*(td1 - tw1)
let t_rdone2_ns = 1e9*(td2 - tw2)
let t_rdone_drift_pct = 100*(t_rdone2_ns/t_rdone_ns - 1)
meas tran tx1 when v(xrep.xdet.dn)=v(xrep.rrbl) cross=1 from=$&t310
meas tran tc1 when v(rwl15)=$&h rise=1
meas tran tcx1 when v(xcol.xsa.sn)=v(xcol.rbl) cross=1 from=$&t310
let t_rrbl_trip_ns = 1e9*(tx1 - tw1)
let t_col_trip_ns = 1e9*(tcx1 - tc1)
let trip_ratio = t_rrbl_trip_ns/t_col_trip_ns
meas tran plate_min_v min v(xrep.xtap.plate) from=0 to=$&t188
meas tran plate_max_v max v(xrep.xtap.plate) from=0 to=$&t188
meas tran rrbl_pre1_v find v(xrep.rrbl) at=$&t310
meas tran rrbl_pre2_v find v(xrep.rrbl) at=$&t131
meas tran tpre when v(pre_c_n)=$&h fall=1
meas tran tp9 when v(xrep.rrbl)=$&p9 rise=1 from=$&t560
let t_pre_rep_ns = 1e9*(tp9 - tpre)
meas tran rd0a find v(rdone) at=$&t290
meas tran rd1a find v(rdone) at=$&t560
meas tran rd0b find v(rdone) at=$&t129
meas tran rd1b find v(rdone) at=$&t156
let rdone_ok = (rd0a lt h) + (rd1a gt h) + (rd0b lt h) + (rd1b gt h)
echo "c_rep_low_ff = $&c_rep_ff"
echo "c_rbl_low_ff = $&c_rbl_ff"
echo "rep_ratio_low = $&rep_ratio"
echo "rep_need_low = $&rep_need"
echo "rep_margin_low_pct = $&rep_margin_pct"
echo "t_rdone_low_ns = $&t_rdone_ns"
echo "t_rdone_low2_ns = $&t_rdone2_ns"
echo "t_rdone_drift_low_pct = $&t_rdone_drift_pct"
echo "t_rrbl_trip_low_ns = $&t_rrbl_trip_ns"
echo "t_col_trip_low_ns = $&t_col_trip_ns"
echo "trip_ratio_low = $&trip_ratio"
echo "plate_min_low_v = $&plate_min_v"
echo "plate_max_low_v = $&plate_max_v"
echo "rrbl_pre1_low_v = $&rrbl_pre1_v"
echo "rrbl_pre2_low_v = $&rrbl_pre2_v"
echo "t_pre_rep_low_ns = $&t_pre_rep_ns"
echo "rdone_ok_low = $&rdone_ok"
.endc
.end

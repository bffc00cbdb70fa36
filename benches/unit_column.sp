* unit_column: one BAUM column written and read in FAST and then in LOW mode
.param mode=0
.param sup='mode==1 ? vlow : vdd'
.param ts='mode==1 ? 2 : 1'
.param iinj='20u*sup/ts'
.param tr=150p

Vsup vdd 0 'sup'
Vdrv vdrv 0 'sup'

* ---- the column
xcol rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_c_n pre_c wen_c sae saeb d q vdd 0 column
.include ../netlist/column.spice

* ---- q load: a kit inv_1 input and 10 fF of wire
xqload q 0 0 vdrv vdrv qn sky130_fd_sc_hd__inv_1
cq q 0 10f

* ---- control inputs: PWL (150 ps edges) -> buf_2 on vdrv
* times in units of ts ns: C_rbl window 0.3-1.4, write 1 (d 2.0, wen_c 2.5-5.5, wwl15 3.0-5.0),
* read (pre_c_n off 6.0-9.0, rwl15 6.5-8.5, sae 8.3-9.5), write 0 (d 10.5, wen_c 11.0-14.0, wwl15 11.5-13.5),
* read (pre_c_n off 14.5-17.5, rwl15 15.0-17.0, sae 16.8-18.0)
vpre pre_in 0 PWL(0 0 '0.3n*ts' 0 '0.3n*ts+tr' 'sup' '1.4n*ts' 'sup' '1.4n*ts+tr' 0
+ '6.0n*ts' 0 '6.0n*ts+tr' 'sup' '9.0n*ts' 'sup' '9.0n*ts+tr' 0
+ '14.5n*ts' 0 '14.5n*ts+tr' 'sup' '17.5n*ts' 'sup' '17.5n*ts+tr' 0)
vwen wen_in 0 PWL(0 0 '2.5n*ts' 0 '2.5n*ts+tr' 'sup' '5.5n*ts' 'sup' '5.5n*ts+tr' 0
+ '11.0n*ts' 0 '11.0n*ts+tr' 'sup' '14.0n*ts' 'sup' '14.0n*ts+tr' 0)
vd d_in 0 PWL(0 0 '2.0n*ts' 0 '2.0n*ts+tr' 'sup' '10.5n*ts' 'sup' '10.5n*ts+tr' 0)
vsae sae_in 0 PWL(0 0 '8.3n*ts' 0 '8.3n*ts+tr' 'sup' '9.5n*ts' 'sup' '9.5n*ts+tr' 0
+ '16.8n*ts' 0 '16.8n*ts+tr' 'sup' '18.0n*ts' 'sup' '18.0n*ts+tr' 0)
vrwl rwl_in 0 PWL(0 0 '6.5n*ts' 0 '6.5n*ts+tr' 'sup' '8.5n*ts' 'sup' '8.5n*ts+tr' 0
+ '15.0n*ts' 0 '15.0n*ts+tr' 'sup' '17.0n*ts' 'sup' '17.0n*ts+tr' 0)
vwwl wwl_in 0 PWL(0 0 '3.0n*ts' 0 '3.0n*ts+tr' 'sup' '5.0n*ts' 'sup' '5.0n*ts+tr' 0
+ '11.5n*ts' 0 '11.5n*ts+tr' 'sup' '13.5n*ts' 'sup' '13.5n*ts+tr' 0)
vlo lo_in 0 0

xbpre pre_in 0 0 vdrv vdrv pre_c_n sky130_fd_sc_hd__buf_2
xbwen wen_in 0 0 vdrv vdrv wen_c sky130_fd_sc_hd__buf_2
xbd d_in 0 0 vdrv vdrv d sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vdrv vdrv sae sky130_fd_sc_hd__buf_2
xbsaeb sae_in 0 0 vdrv vdrv saeb sky130_fd_sc_hd__inv_2
xbprc pre_in 0 0 vdrv vdrv pre_c sky130_fd_sc_hd__inv_2
* the other 15 columns' gates and the row's wire, estimates
cpre pre_c_n 0 31f
cwen wen_c 0 85f
csae sae 0 41f
csaeb saeb 0 41f
cprc pre_c 0 55f

* row 15's wordlines: buf_2 -> buf_4, with the rest of the row
xbr1 rwl_in 0 0 vdrv vdrv rwl_b sky130_fd_sc_hd__buf_2
xbr2 rwl_b 0 0 vdrv vdrv rwl15 sky130_fd_sc_hd__buf_4
xbw1 wwl_in 0 0 vdrv vdrv wwl_b sky130_fd_sc_hd__buf_2
xbw2 wwl_b 0 0 vdrv vdrv wwl15 sky130_fd_sc_hd__buf_4
crwl rwl15 0 64f
cwwl wwl15 0 40f

* the other wordlines, held low by kit buffers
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

* ---- C_rbl by charge: a current step out of rbl, everything off
iinj xcol.rbl 0 PWL(0 0 '0.6n*ts' 0 '0.6n*ts+1p' 'iinj' '1.1n*ts' 'iinj' '1.1n*ts+1p' 0)

* ---- known start: row 15 stores 0, rows 0-14 store 1 (the leakiest neighbours for the read of 0), latch holds q = 0
.ic v(xcol.q15)=0 v(xcol.qb15)='sup'
+ v(xcol.q0)='sup' v(xcol.qb0)=0 v(xcol.q1)='sup' v(xcol.qb1)=0 v(xcol.q2)='sup' v(xcol.qb2)=0
+ v(xcol.q3)='sup' v(xcol.qb3)=0 v(xcol.q4)='sup' v(xcol.qb4)=0 v(xcol.q5)='sup' v(xcol.qb5)=0
+ v(xcol.q6)='sup' v(xcol.qb6)=0 v(xcol.q7)='sup' v(xcol.qb7)=0 v(xcol.q8)='sup' v(xcol.qb8)=0
+ v(xcol.q9)='sup' v(xcol.qb9)=0 v(xcol.q10)='sup' v(xcol.qb10)=0 v(xcol.q11)='sup' v(xcol.qb11)=0
+ v(xcol.q12)='sup' v(xcol.qb12)=0 v(xcol.q13)='sup' v(xcol.qb13)=0 v(xcol.q14)='sup' v(xcol.qb14)=0
+ v(xcol.xsa.x)='sup' v(q)=0
+ v(q)=0

.control
set num_threads=1
save v(xcol.rbl) v(xcol.wbl) v(xcol.wblb) v(xcol.q15) v(xcol.xsa.sn) v(q) v(sae) v(pre_c_n) v(wen_c) v(rwl15) v(wwl15) v(vdd)

* ---- FAST, from vdd
let ts = 1
let tu = 1e-9*ts
let tstop = 19.5*tu
tran 5p $&tstop
let sv = v(vdd)[0]
let h = sv/2
let lo = 0.1*sv
let p9 = 0.9*sv
let ii = 20e-6*sv/ts
let t058 = 0.58*tu
let t120 = 1.2*tu
let t064 = 6.4*tu
let t089 = 8.9*tu
let t103 = 10.3*tu
let t149 = 14.9*tu
let t176 = 17.6*tu
let t193 = 19.3*tu
* C_rbl by charge
meas tran vb0 find v(xcol.rbl) at=$&t058
meas tran vb1 find v(xcol.rbl) at=$&t120
let c_rbl_ff = 1e15*ii*0.5*tu/(vb0 - vb1)
* write 1 (wblb pulled), write 0 (wbl pulled)
meas tran twen1 when v(wen_c)=$&h rise=1
meas tran twb1 when v(xcol.wblb)=$&lo fall=1
meas tran twen0 when v(wen_c)=$&h rise=2
meas tran twb0 when v(xcol.wbl)=$&lo fall=1
let t_write_ns = 1e9*max(twb1 - twen1, twb0 - twen0)
meas tran tww1 when v(wwl15)=$&h rise=1
meas tran tq1 when v(xcol.q15)=$&h rise=1
meas tran tww0 when v(wwl15)=$&h rise=2
meas tran tq0 when v(xcol.q15)=$&h fall=1
let t_flip_ns = 1e9*max(tq1 - tww1, tq0 - tww0)
* read of 1
meas tran trwl1 when v(rwl15)=$&h rise=1
meas tran tx1 when v(xcol.xsa.sn)=v(xcol.rbl) cross=1 from=$&t064
meas tran v_trip find v(xcol.rbl) at=tx1
meas tran tsn1 when v(xcol.xsa.sn)=$&h rise=1 from=$&t064
meas tran tsae1 when v(sae)=$&h rise=1
meas tran tqr1 when v(q)=$&h rise=1
meas tran q_read1_v find v(q) at=$&t103
let t_rwl_trip_ns = 1e9*(tx1 - trwl1)
let t_sn_ns = 1e9*(tsn1 - tx1)
* precharge after the read of 1
meas tran tpre when v(pre_c_n)=$&h fall=2
meas tran rbl_lo_v find v(xcol.rbl) at=tpre
meas tran tp9 when v(xcol.rbl)=$&p9 rise=1 from=$&t089
let t_pre_ns = 1e9*(tp9 - tpre)
* read of 0: rbl held against 15 cells storing 1 (R6)
meas tran rbl_min0_v min v(xcol.rbl) from=$&t149 to=$&t176
meas tran tsae0 when v(sae)=$&h rise=2
meas tran tqr0 when v(q)=$&h fall=1
meas tran q_read0_v find v(q) at=$&t193
let t_cq_ns = 1e9*max(tqr1 - tsae1, tqr0 - tsae0)
let t_rbl_to_q_ns = t_sn_ns + t_cq_ns
let bits_ok = (q_read1_v gt h) + (q_read0_v lt h)
echo "c_rbl_ff_fast = $&c_rbl_ff"
echo "t_write_ns_fast = $&t_write_ns"
echo "t_flip_ns_fast = $&t_flip_ns"
echo "t_pre_ns_fast = $&t_pre_ns"
echo "rbl_lo_v_fast = $&rbl_lo_v"
echo "t_rwl_trip_ns_fast = $&t_rwl_trip_ns"
echo "t_sn_ns_fast = $&t_sn_ns"
echo "t_cq_ns_fast = $&t_cq_ns"
echo "t_rbl_to_q_ns_fast = $&t_rbl_to_q_ns"
echo "v_trip_fast = $&v_trip"
echo "rbl_min0_v_fast = $&rbl_min0_v"
echo "q_read1_v_fast = $&q_read1_v"
echo "q_read0_v_fast = $&q_read0_v"
echo "bits_ok_fast = $&bits_ok"
alterparam mode=1
reset
save v(xcol.rbl) v(xcol.wbl) v(xcol.wblb) v(xcol.q15) v(xcol.xsa.sn) v(q) v(sae) v(pre_c_n) v(wen_c) v(rwl15) v(wwl15) v(vdd)

* ---- LOW, from vlow
let ts = 2
let tu = 1e-9*ts
let tstop = 19.5*tu
tran 5p $&tstop
let sv = v(vdd)[0]
let h = sv/2
let lo = 0.1*sv
let p9 = 0.9*sv
let ii = 20e-6*sv/ts
let t058 = 0.58*tu
let t120 = 1.2*tu
let t064 = 6.4*tu
let t089 = 8.9*tu
let t103 = 10.3*tu
let t149 = 14.9*tu
let t176 = 17.6*tu
let t193 = 19.3*tu
* C_rbl by charge
meas tran vb0 find v(xcol.rbl) at=$&t058
meas tran vb1 find v(xcol.rbl) at=$&t120
let c_rbl_ff = 1e15*ii*0.5*tu/(vb0 - vb1)
* write 1 (wblb pulled), write 0 (wbl pulled)
meas tran twen1 when v(wen_c)=$&h rise=1
meas tran twb1 when v(xcol.wblb)=$&lo fall=1
meas tran twen0 when v(wen_c)=$&h rise=2
meas tran twb0 when v(xcol.wbl)=$&lo fall=1
let t_write_ns = 1e9*max(twb1 - twen1, twb0 - twen0)
meas tran tww1 when v(wwl15)=$&h rise=1
meas tran tq1 when v(xcol.q15)=$&h rise=1
meas tran tww0 when v(wwl15)=$&h rise=2
meas tran tq0 when v(xcol.q15)=$&h fall=1
let t_flip_ns = 1e9*max(tq1 - tww1, tq0 - tww0)
* read of 1
meas tran trwl1 when v(rwl15)=$&h rise=1
meas tran tx1 when v(xcol.xsa.sn)=v(xcol.rbl) cross=1 from=$&t064
meas tran v_trip find v(xcol.rbl) at=tx1
meas tran tsn1 when v(xcol.xsa.sn)=$&h rise=1 from=$&t064
meas tran tsae1 when v(sae)=$&h rise=1
meas tran tqr1 when v(q)=$&h rise=1
meas tran q_read1_v find v(q) at=$&t103
let t_rwl_trip_ns = 1e9*(tx1 - trwl1)
let t_sn_ns = 1e9*(tsn1 - tx1)
* precharge after the read of 1
meas tran tpre when v(pre_c_n)=$&h fall=2
meas tran rbl_lo_v find v(xcol.rbl) at=tpre
meas tran tp9 when v(xcol.rbl)=$&p9 rise=1 from=$&t089
let t_pre_ns = 1e9*(tp9 - tpre)
* read of 0: rbl held against 15 cells storing 1 (R6)
meas tran rbl_min0_v min v(xcol.rbl) from=$&t149 to=$&t176
meas tran tsae0 when v(sae)=$&h rise=2
meas tran tqr0 when v(q)=$&h fall=1
meas tran q_read0_v find v(q) at=$&t193
let t_cq_ns = 1e9*max(tqr1 - tsae1, tqr0 - tsae0)
let t_rbl_to_q_ns = t_sn_ns + t_cq_ns
let bits_ok = (q_read1_v gt h) + (q_read0_v lt h)
echo "c_rbl_ff_low = $&c_rbl_ff"
echo "t_write_ns_low = $&t_write_ns"
echo "t_flip_ns_low = $&t_flip_ns"
echo "t_pre_ns_low = $&t_pre_ns"
echo "rbl_lo_v_low = $&rbl_lo_v"
echo "t_rwl_trip_ns_low = $&t_rwl_trip_ns"
echo "t_sn_ns_low = $&t_sn_ns"
echo "t_cq_ns_low = $&t_cq_ns"
echo "t_rbl_to_q_ns_low = $&t_rbl_to_q_ns"
echo "v_trip_low = $&v_trip"
echo "rbl_min0_v_low = $&rbl_min0_v"
echo "q_read1_v_low = $&q_read1_v"
echo "q_read0_v_low = $&q_read0_v"
echo "bits_ok_low = $&bits_ok"
.endc
.end

* unit_rowdec: ctl and rowdec with its dummy row alone, from {vdd}
Vdd  vdd  0 {vdd}
Vdrv vdrv 0 {vdd}
* reads of rows 0 and 15, the address moving with rd's second rise as both leave one clock edge (DR11), a write
Va_s  a_s  0 pwl(0 0 8n 0 8.15n {vdd})
Vrd_s rd_s 0 pwl(0 0 2n 0 2.15n {vdd} 5n {vdd} 5.15n 0 8n 0 8.15n {vdd} 11n {vdd} 11.15n 0)
Vwr_s wr_s 0 pwl(0 0 14n 0 14.15n {vdd} 19n {vdd} 19.15n 0)
Vz_s  z_s  0 0
Vm_s  m_s  0 {vdd}
Xb_a0 a_s 0 0 vdrv vdrv aq0 sky130_fd_sc_hd__buf_2
Xb_a1 a_s 0 0 vdrv vdrv aq1 sky130_fd_sc_hd__buf_2
Xb_a2 a_s 0 0 vdrv vdrv aq2 sky130_fd_sc_hd__buf_2
Xb_a3 a_s 0 0 vdrv vdrv aq3 sky130_fd_sc_hd__buf_2
Xb_rd rd_s 0 0 vdrv vdrv rd sky130_fd_sc_hd__buf_2
Xb_wr wr_s 0 0 vdrv vdrv wr sky130_fd_sc_hd__buf_2
Xb_rdone z_s 0 0 vdrv vdrv rdone sky130_fd_sc_hd__buf_2
Xb_mode m_s 0 0 vdrv vdrv mode_q sky130_fd_sc_hd__buf_2
Xctl rd wr rdone rrwl ww_far mode_q wl_en pre_c_n pre_c wen_c sae saeb tap vdd 0 ctl
Xrow aq0 aq1 aq2 aq3 wl_en rd wr
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rrwl ww_far vdd 0 rowdec
.include ../netlist/rowdec.spice
* rows 0 and 15: their cells' gates as one kit device a line
xgr0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=12.48 ad='12.48*0.29' as='12.48*0.29' pd='2*(12.48+0.29)' ps='2*(12.48+0.29)'
xgr15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w=12.48 ad='12.48*0.29' as='12.48*0.29' pd='2*(12.48+0.29)' ps='2*(12.48+0.29)'
xgw0 0 wwl0 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad='13.44*0.29' as='13.44*0.29' pd='2*(13.44+0.29)' ps='2*(13.44+0.29)'
xgw15 0 wwl15 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 ad='13.44*0.29' as='13.44*0.29' pd='2*(13.44+0.29)' ps='2*(13.44+0.29)'
* ctl's outputs: 16 columns' gates and wire, estimates
Cpc pre_c_n 0 45f
Cwe wen_c 0 90f
Csae sae 0 40f
Csaeb saeb 0 40f
Cprc pre_c 0 55f
Ctap tap 0 3f
* the dummy row as in the macro after the first write: every cell holds 1
.ic v(xrow.dq0)={vdd} v(xrow.dqb0)=0 v(xrow.dq1)={vdd} v(xrow.dqb1)=0 v(xrow.dq2)={vdd} v(xrow.dqb2)=0 v(xrow.dq3)={vdd} v(xrow.dqb3)=0
+ v(xrow.dq4)={vdd} v(xrow.dqb4)=0 v(xrow.dq5)={vdd} v(xrow.dqb5)=0 v(xrow.dq6)={vdd} v(xrow.dqb6)=0 v(xrow.dq7)={vdd} v(xrow.dqb7)=0
+ v(xrow.dq8)={vdd} v(xrow.dqb8)=0 v(xrow.dq9)={vdd} v(xrow.dqb9)=0 v(xrow.dq10)={vdd} v(xrow.dqb10)=0 v(xrow.dq11)={vdd} v(xrow.dqb11)=0
+ v(xrow.dq12)={vdd} v(xrow.dqb12)=0 v(xrow.dq13)={vdd} v(xrow.dqb13)=0 v(xrow.dq14)={vdd} v(xrow.dqb14)=0 v(xrow.dq15)={vdd} v(xrow.dqb15)=0
.tran 10p 22n
.control
run
meas tran t_rd   when v(rd)=0.5*vdd rise=2
meas tran t_rwl  when v(rwl15)=0.5*vdd rise=1
meas tran t_rwl1 when v(rwl15)=0.1*vdd rise=1
meas tran t_rr   when v(rrwl)=0.5*vdd rise=2
meas tran t_pc   when v(pre_c_n)=0.5*vdd rise=2
meas tran t_wr   when v(wr)=0.5*vdd rise=1
meas tran t_wwl  when v(wwl15)=0.5*vdd rise=1
meas tran t_wwlf when v(wwl15)=0.1*vdd fall=1
meas tran t_wenf when v(wen_c)=0.5*vdd fall=1
meas tran v_rwl0_glitch max v(rwl0) from=7.9n to=13n
meas tran v_rwl3_max max v(rwl3) from=0 to=22n
let t_wl_ns = (t_rwl - t_rd)*1e9
let t_rrwl_lag_ns = (t_rr - t_rwl)*1e9
let t_pre_lead_ns = (t_rwl1 - t_pc)*1e9
let t_r7_ns = (t_wenf - t_wwlf)*1e9
let t_wwl_ns = (t_wwl - t_wr)*1e9
print t_wl_ns t_rrwl_lag_ns t_pre_lead_ns t_r7_ns t_wwl_ns v_rwl0_glitch v_rwl3_max
.endc
.end

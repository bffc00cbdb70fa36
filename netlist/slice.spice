* BAUM read path for the model bench: column 0 with the macro's periphery, named as in baum
.include rowdec.spice
.include replica.spice
.include column_loads.spice

* column 0 on a supply of its own (vcol), for its share of the energy
.subckt core_slice aq0 aq1 aq2 aq3 rd wr mode_q dq0 q0 rdone vdd vcol vss
Xctl rd wr rdone rrwl ww_far mode_q wl_en pre_c_n pre_c wen_c sae saeb tap vdd vss ctl
Xrow aq0 aq1 aq2 aq3 wl_en rd wr
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rrwl ww_far vdd vss rowdec
Xrep rrwl tap pre_c_n rdone vdd vss replica
Xc0 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_c_n pre_c wen_c sae saeb dq0 q0 vcol vss column
Xloads rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_c_n pre_c wen_c sae saeb vdd vss column_loads
.ends core_slice

.subckt baum_slice clk rst_n ce we mode a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 vdd vcol vddc vss
Xseq clk rst_n ce we mode a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 rdone
+ rd wr mode_q aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ vddc vss baum_seq
* xcore as in baum, so that the access stimulus's .ic and the delay script's probes apply
Xcore aq0 aq1 aq2 aq3 rd wr mode_q dq0 q0 rdone vdd vcol vss core_slice
.ends baum_slice

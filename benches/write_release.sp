* write_release: a cell weak for writing, written and read back on the short bench, in one mode
.param fast=1
.param data=1
.param sup='fast==1 ? vdd : vlow'
.param per='fast==1 ? 10n : 20n'
.param tr=150p
.param t1=1n
.param rdw='0.45*per'
.csparam per_c=per
.csparam t1_c=t1
* row 15 weak for writing: both pass gates 3 sigma weak and both pull-ups 3 sigma strong (DR1, R7)
* Note that a positive delvto strengthens a pfet.
.csparam c_pg=0.166
.csparam c_pu=0.0495

Vsup vdd 0 'sup'
Vdrv vdrv 0 'sup'

* ---- stimulus: write 0, read, write 1, read; row 15 throughout; wr spans the clock's high phase
Vwr wr_s 0 PWL(0 0 't1' 0 't1+tr' 'sup' 't1+0.5*per' 'sup' 't1+0.5*per+tr' 0
+ 't1+2*per' 0 't1+2*per+tr' 'sup' 't1+2.5*per' 'sup' 't1+2.5*per+tr' 0)
Vrd rd_s 0 PWL(0 0 't1+per' 0 't1+per+tr' 'sup' 't1+per+rdw' 'sup' 't1+per+rdw+tr' 0
+ 't1+3*per' 0 't1+3*per+tr' 'sup' 't1+3*per+rdw' 'sup' 't1+3*per+rdw+tr' 0)
Vd d_s 0 PWL(0 0 't1+2*per' 0 't1+2*per+tr' 'sup')
Va0 a0_s 0 'sup'
Va1 a1_s 0 'sup'
Va2 a2_s 0 'sup'
Va3 a3_s 0 'sup'
Vmode mode_s 0 'fast==1 ? sup : 0'

xh rd_s wr_s a0_s a1_s a2_s a3_s mode_s d_s
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_c_n pre_c wen_c sae saeb d q vdd vdrv 0 shortbench
xcol rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_c_n pre_c wen_c sae saeb d q vdd 0 column_sch
.include ../netlist/shortbench.spice
.include ../netlist/column_sch.spice

* ---- known start: row 15 at 1, rows 0-14 at 0, the output latch at 1 (the first read must bring it to 0)
.ic v(xcol.q15)='sup' v(xcol.qb15)=0
+ v(xcol.q0)=0 v(xcol.qb0)='sup' v(xcol.q1)=0 v(xcol.qb1)='sup' v(xcol.q2)=0 v(xcol.qb2)='sup'
+ v(xcol.q3)=0 v(xcol.qb3)='sup' v(xcol.q4)=0 v(xcol.qb4)='sup' v(xcol.q5)=0 v(xcol.qb5)='sup'
+ v(xcol.q6)=0 v(xcol.qb6)='sup' v(xcol.q7)=0 v(xcol.qb7)='sup' v(xcol.q8)=0 v(xcol.qb8)='sup'
+ v(xcol.q9)=0 v(xcol.qb9)='sup' v(xcol.q10)=0 v(xcol.qb10)='sup' v(xcol.q11)=0 v(xcol.qb11)='sup'
+ v(xcol.q12)=0 v(xcol.qb12)='sup' v(xcol.q13)=0 v(xcol.qb13)='sup' v(xcol.q14)=0 v(xcol.qb14)='sup'
+ v(xcol.xsa.x)=0 v(q)='sup'

.control
set num_threads=1

* ---- the weak cell
let v0 = @m.xcol.xb15.xmpgl.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xcol.xb15.xmpgl.msky130_fd_pr__nfet_01v8[delvto] = v0 + c_pg
let v0 = @m.xcol.xb15.xmpgr.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xcol.xb15.xmpgr.msky130_fd_pr__nfet_01v8[delvto] = v0 + c_pg
let v0 = @m.xcol.xb15.xmpul.msky130_fd_pr__pfet_01v8[delvto]
alter @m.xcol.xb15.xmpul.msky130_fd_pr__pfet_01v8[delvto] = v0 + c_pu
let v0 = @m.xcol.xb15.xmpur.msky130_fd_pr__pfet_01v8[delvto]
alter @m.xcol.xb15.xmpur.msky130_fd_pr__pfet_01v8[delvto] = v0 + c_pu

save v(vdd) v(q) v(wen_c) v(wwl15) v(xcol.q15)
let x = t1_c + 4*per_c + 37.3e-12
tran 20p $&x
let sv = v(vdd)[0]
let h = 0.5*sv
let lo = 0.1*sv
let ta = t1_c + 2*per_c - 0.2e-9
let tb = t1_c + 4*per_c - 0.2e-9
let tc = t1_c + per_c
let td = t1_c + 3*per_c
meas tran qa find v(q) at=$&ta
meas tran qb find v(q) at=$&tb
meas tran q15_low_v find v(xcol.q15) at=$&tc
meas tran q15_high_v find v(xcol.q15) at=$&td
meas tran tw1 when v(wwl15)=$&lo fall=1
meas tran te1 when v(wen_c)=$&h fall=1
meas tran tw2 when v(wwl15)=$&lo fall=2
meas tran te2 when v(wen_c)=$&h fall=2
let r1 = te1 - tw1
let r2 = te2 - tw2
let t_release_ns = 1e9*0.5*(r1 + r2 - abs(r1 - r2))
let bits_ok = (qa lt 0.2*sv) + (qb gt 0.8*sv)
echo "bits_ok = $&bits_ok"
echo "t_release_ns = $&t_release_ns"
echo "q15_low_v = $&q15_low_v"
echo "q15_high_v = $&q15_high_v"
.endc
.end

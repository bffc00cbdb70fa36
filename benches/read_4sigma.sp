* read_4sigma: a cell 4 sigma weak in Iread in the farthest row, read on the short bench in one mode
.param fast=1
.param worst=1
.param both=1
.param data=1
.param sup='fast==1 ? vdd : vlow'
.param per='fast==1 ? 10n : 20n'
.param tr=150p
.param t1=1n
* rd is held for 0.45 of the cycle; rdone came 0.32 of it after rd at most (ss, LOW, schematic)
.param rdw='0.45*per'
.csparam per_c=per
.csparam t1_c=t1
* largest time step: LOW's edges are twice as slow
.csparam tstep_c='fast==1 ? 20p : 40p'

* ---- weak-cell shifts on delvto of the kit's BSIM4 instance
* one 4-sigma point serves every corner, within 0.1 % of 4 s in Iread at each; 1-sigma steps for the DC check
.param dvt_pg=0.0396
.param dvt_pd=0.0152
.param sig_pg=0.0116
.param sig_pd=0.0073
* nominal delvto of RPG and RPD at this corner, by the kit's formula, so that a mismatch run still gets the same cell
.csparam nom_pg={(sw_vth0_sky130_fd_pr__nfet_01v8+sw_vth0_sky130_fd_pr__nfet_01v8_mc)*(0.008*8/0.35+0.992)*(0.035*7/0.78+0.965)*(0.001*56/(0.78*0.35)+0.999)}
.csparam nom_pd={(sw_vth0_sky130_fd_pr__nfet_01v8+sw_vth0_sky130_fd_pr__nfet_01v8_mc)*(0.008*8/1+0.992)*(0.035*7/0.56+0.965)*(0.001*56/(0.56*1)+0.999)}
.csparam c_dvt_pg=dvt_pg
.csparam c_dvt_pd=dvt_pd
.csparam c_sig_pg=sig_pg
.csparam c_sig_pd=sig_pd
.csparam c_worst=worst
* both = 0 runs the slow read (data = 1) alone
.csparam c_both=both
* sense, rdet and replica at 3 sigma with worst = 1: the trip's most likely point, later in the sense and earlier in
* rdet, and the replica cells 3/sqrt(2) unit shifts strong. Note that a positive delvto strengthens a pfet.
.csparam c_trip_n=0.0173
.csparam c_trip_p=0.068
.csparam c_rep_pg=-0.0210
.csparam c_rep_pd=-0.0081

Vsup vdd 0 'sup'
Vdrv vdrv 0 'sup'

* ---- stimulus: two reads, row 14 then row 15 (a0 rises with the second rd, as both leave the flops on one edge)
Vrd rd_s 0 PWL(0 0 't1' 0 't1+tr' 'sup' 't1+rdw' 'sup' 't1+rdw+tr' 0
+ 't1+per' 0 't1+per+tr' 'sup' 't1+per+rdw' 'sup' 't1+per+rdw+tr' 0)
Va0 a0_s 0 PWL(0 0 't1+per' 0 't1+per+tr' 'sup')
Va1 a1_s 0 'sup'
Va2 a2_s 0 'sup'
Va3 a3_s 0 'sup'
Vwr wr_s 0 0
Vmode mode_s 0 'fast==1 ? sup : 0'
Vd d_s 0 0

xh rd_s wr_s a0_s a1_s a2_s a3_s mode_s d_s
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_c_n pre_c wen_c sae saeb d q vdd vdrv 0 shortbench
xcol rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_c_n pre_c wen_c sae saeb d q vdd 0 column_sch
.include ../netlist/shortbench.spice
.include ../netlist/column_sch.spice

* ---- DC check: a lone read stack (one more bitcell, q high), rwl and rbl at the supply
Vdcq dcq 0 'sup'
Vdcqb dcqb 0 0
Vdcrwl dcrwl 0 'sup'
Vdcrbl dcrbl 0 'sup'
Vdcw dcw 0 'sup'
Vdcwwl dcwwl 0 0
xdc dcw dcw dcrbl dcwwl dcrwl dcq dcqb vdd 0 bitcell

* ---- known start: rows as the data run needs them; the output latch holds the value that the first read must change
.ic v(xcol.q15)='data*sup' v(xcol.qb15)='(1-data)*sup'
+ v(xcol.q0)='(1-data)*sup' v(xcol.qb0)='data*sup' v(xcol.q1)='(1-data)*sup' v(xcol.qb1)='data*sup'
+ v(xcol.q2)='(1-data)*sup' v(xcol.qb2)='data*sup' v(xcol.q3)='(1-data)*sup' v(xcol.qb3)='data*sup'
+ v(xcol.q4)='(1-data)*sup' v(xcol.qb4)='data*sup' v(xcol.q5)='(1-data)*sup' v(xcol.qb5)='data*sup'
+ v(xcol.q6)='(1-data)*sup' v(xcol.qb6)='data*sup' v(xcol.q7)='(1-data)*sup' v(xcol.qb7)='data*sup'
+ v(xcol.q8)='(1-data)*sup' v(xcol.qb8)='data*sup' v(xcol.q9)='(1-data)*sup' v(xcol.qb9)='data*sup'
+ v(xcol.q10)='(1-data)*sup' v(xcol.qb10)='data*sup' v(xcol.q11)='(1-data)*sup' v(xcol.qb11)='data*sup'
+ v(xcol.q12)='(1-data)*sup' v(xcol.qb12)='data*sup' v(xcol.q13)='(1-data)*sup' v(xcol.qb13)='data*sup'
+ v(xcol.q14)='(1-data)*sup' v(xcol.qb14)='data*sup'
+ v(xcol.xsa.x)='(1-data)*sup' v(q)='data*sup'

* ---- the dummy row as in the macro after the first write: every cell holds 1
.ic v(xh.xrow.dq0)='sup' v(xh.xrow.dqb0)=0 v(xh.xrow.dq1)='sup' v(xh.xrow.dqb1)=0 v(xh.xrow.dq2)='sup' v(xh.xrow.dqb2)=0 v(xh.xrow.dq3)='sup' v(xh.xrow.dqb3)=0
+ v(xh.xrow.dq4)='sup' v(xh.xrow.dqb4)=0 v(xh.xrow.dq5)='sup' v(xh.xrow.dqb5)=0 v(xh.xrow.dq6)='sup' v(xh.xrow.dqb6)=0 v(xh.xrow.dq7)='sup' v(xh.xrow.dqb7)=0
+ v(xh.xrow.dq8)='sup' v(xh.xrow.dqb8)=0 v(xh.xrow.dq9)='sup' v(xh.xrow.dqb9)=0 v(xh.xrow.dq10)='sup' v(xh.xrow.dqb10)=0 v(xh.xrow.dq11)='sup' v(xh.xrow.dqb11)=0
+ v(xh.xrow.dq12)='sup' v(xh.xrow.dqb12)=0 v(xh.xrow.dq13)='sup' v(xh.xrow.dqb13)=0 v(xh.xrow.dq14)='sup' v(xh.xrow.dqb14)=0 v(xh.xrow.dq15)='sup' v(xh.xrow.dqb15)=0

.control
set num_threads=1
set ok = 1

* a run without mismatch must find the kit's own delvto equal to the formula above
let read_pg = @m.xcol.xb15.xmrpg.msky130_fd_pr__nfet_01v8[delvto]
if c_worst > 0.5
  if abs(read_pg - nom_pg) > 1e-9
    echo "error: RPG delvto $&read_pg V is not the kit formula's $&nom_pg V"
    set ok = 0
  end
end

* ---- DC check of the weak stack
alter @m.xdc.xmrpg.msky130_fd_pr__nfet_01v8[delvto] = nom_pg
alter @m.xdc.xmrpd.msky130_fd_pr__nfet_01v8[delvto] = nom_pd
op
let x = -i(vdcrbl)
set i_nom = "$&x"
alter @m.xdc.xmrpg.msky130_fd_pr__nfet_01v8[delvto] = nom_pg + c_sig_pg
op
let x = -i(vdcrbl)
set i_pg = "$&x"
alter @m.xdc.xmrpg.msky130_fd_pr__nfet_01v8[delvto] = nom_pg
alter @m.xdc.xmrpd.msky130_fd_pr__nfet_01v8[delvto] = nom_pd + c_sig_pd
op
let x = -i(vdcrbl)
set i_pd = "$&x"
alter @m.xdc.xmrpg.msky130_fd_pr__nfet_01v8[delvto] = nom_pg + c_dvt_pg
alter @m.xdc.xmrpd.msky130_fd_pr__nfet_01v8[delvto] = nom_pd + c_dvt_pd
op
let x = -i(vdcrbl)
let iread_ratio = x/$i_nom
let iread_lin = 1 - 4*sqrt((1 - $i_pg/$i_nom)^2 + (1 - $i_pd/$i_nom)^2)
let iread_ua = 1e6*$i_nom
set ratio_v = "$&iread_ratio"
set lin_v = "$&iread_lin"
set ua_v = "$&iread_ua"

set bits = 0
set first = 0
set timed = 0
set trd = 0
set lag = 0
if c_both > 0.5
  set runs = ( 1 0 )
else
  set runs = ( 1 )
end
foreach dd $runs
  alterparam data=$dd
  reset

* ---- the weak cell, and the periphery's 3-sigma worst
  alter @m.xcol.xb15.xmrpg.msky130_fd_pr__nfet_01v8[delvto] = nom_pg + c_dvt_pg
  alter @m.xcol.xb15.xmrpd.msky130_fd_pr__nfet_01v8[delvto] = nom_pd + c_dvt_pd
  if c_worst > 0.5
    let v0 = @m.xcol.xsa.xmns.msky130_fd_pr__nfet_01v8[delvto]
    alter @m.xcol.xsa.xmns.msky130_fd_pr__nfet_01v8[delvto] = v0 - c_trip_n
    let v0 = @m.xcol.xsa.xmps.msky130_fd_pr__pfet_01v8_lvt[delvto]
    alter @m.xcol.xsa.xmps.msky130_fd_pr__pfet_01v8_lvt[delvto] = v0 - c_trip_p
    let v0 = @m.xh.xrep.xdet.xmns.msky130_fd_pr__nfet_01v8[delvto]
    alter @m.xh.xrep.xdet.xmns.msky130_fd_pr__nfet_01v8[delvto] = v0 + c_trip_n
    let v0 = @m.xh.xrep.xdet.xmps.msky130_fd_pr__pfet_01v8_lvt[delvto]
    alter @m.xh.xrep.xdet.xmps.msky130_fd_pr__pfet_01v8_lvt[delvto] = v0 + c_trip_p
    let v0 = @m.xh.xrep.xr0.xmrpg.msky130_fd_pr__nfet_01v8[delvto]
    alter @m.xh.xrep.xr0.xmrpg.msky130_fd_pr__nfet_01v8[delvto] = v0 + c_rep_pg
    let v0 = @m.xh.xrep.xr0.xmrpd.msky130_fd_pr__nfet_01v8[delvto]
    alter @m.xh.xrep.xr0.xmrpd.msky130_fd_pr__nfet_01v8[delvto] = v0 + c_rep_pd
    let v0 = @m.xh.xrep.xr1.xmrpg.msky130_fd_pr__nfet_01v8[delvto]
    alter @m.xh.xrep.xr1.xmrpg.msky130_fd_pr__nfet_01v8[delvto] = v0 + c_rep_pg
    let v0 = @m.xh.xrep.xr1.xmrpd.msky130_fd_pr__nfet_01v8[delvto]
    alter @m.xh.xrep.xr1.xmrpd.msky130_fd_pr__nfet_01v8[delvto] = v0 + c_rep_pd
  end

  save v(vdd) v(q) v(sae) v(xcol.rbl) v(xcol.xsa.sn) v(xh.rrwl) v(xh.rdone) v(rwl15)
  let x = t1_c + 2*per_c + 37.3e-12
  tran $&tstep_c $&x
  let sv = v(vdd)[0]
  let h = 0.5*sv
  let t2 = t1_c + per_c
  let ta = t2 - 0.2e-9
  let tb = t1_c + 2*per_c - 0.2e-9
  meas tran qa find v(q) at=$&ta
  meas tran qb find v(q) at=$&tb
  if $dd = 1
    let x = $first + (qa lt 0.2*sv)
    set first = "$&x"
    let x = $bits + (qb gt 0.8*sv)
    set bits = "$&x"
* a read that fails may leave rbl above the trip or sae missing: those measures then keep the -1 set here, and the
* margin is left out, while bits_ok still counts the read
    let tx = -1
    let ts = -1
    let tw = -1
    let td = -1
    meas tran tr when v(rwl15)=$&h rise=1 from=$&t2
    meas tran tx when v(xcol.xsa.sn)=v(xcol.rbl) cross=1 from=$&t2
    meas tran ts when v(sae)=$&h rise=1 from=$&t2
    meas tran tw when v(xh.rrwl)=$&h rise=1 from=$&t2
    meas tran td when v(xh.rdone)=$&h rise=1 from=$&t2
    if tx > 0
      if ts > 0
        let x = 1e9*(ts - tx)
        set margin = "$&x"
        set timed = 1
      end
    end
    if tw > 0
      let x = 1e12*(tw - tr)
      set lag = "$&x"
      if td > 0
        let x = 1e9*(td - tw)
        set trd = "$&x"
      end
    end
  else
    let x = $first + (qa gt 0.8*sv)
    set first = "$&x"
    let x = $bits + (qb lt 0.2*sv)
    set bits = "$&x"
  end
end

if $ok = 1
  echo "bits_ok = $bits"
  echo "first_ok = $first"
  if $timed = 1
    echo "margin_ns = $margin"
    echo "t_rdone_ns = $trd"
    echo "r2_lag_ps = $lag"
  end
end
echo "iread_ratio = $ratio_v"
echo "iread_lin = $lin_v"
echo "iread_ua = $ua_v"
.endc
.end

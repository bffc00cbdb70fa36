* column_rw: the column written and read back on the short bench, a checkerboard and its inverse
.param sup={vdd}
* LOW (20 ns cycle, tap on) below 1.5 V, FAST (10 ns) above
.param fast='sup > 1.5 ? 1 : 0'
.param per='fast==1 ? 10n : 20n'
.param tr=150p
.csparam per_ns='per*1e9'
.csparam tstop_c='67*per'

Vsup vdd 0 'sup'
Vdrv vdrv 0 'sup'
Vmode mode_s 0 'fast==1 ? sup : 0'
* the sequencer's outputs for the checker schedule
.include stim/column_rw.spice

xh rd_s wr_s a0_s a1_s a2_s a3_s mode_s d_s
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_c_n pre_c wen_c sae saeb d q0 vdd vdrv 0 shortbench
xcol rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pre_c_n pre_c wen_c sae saeb d q0 vdd 0 column
.include ../netlist/shortbench.spice

.control
set num_threads=1
save v(vdd) v(q0)
* The stop time is kept off the cycle grid, because a run stopped exactly on it can end in "timestep too small".
let x = tstop_c + 37.3e-12
tran 0.2n $&x
* q and the period for meas/readback.tcl
set wr_singlescale
set wr_vecnames
wrdata q.txt v(vdd) v(q0)
echo "$&per_ns" > period_ns.txt
.endc
.end

* column_rw: the column written and read back on the short bench, a checkerboard into its 16 rows, then the inverse
* The listed column (its extracted netlist once it is drawn) sits in netlist/shortbench.spice, driven by the macro's
* own ctl, rowdec and replica and loaded with the other 15 columns' gates. The mode follows the supply {vdd}: LOW
* (20 ns cycle, tap on) below 1.5 V, FAST (10 ns) above. The stimulus is the sequencer's outputs for the checker
* schedule (benches/stim/column_rw.spice); q is written to q.txt and the period to period_ns.txt for
* meas/readback.tcl, which prints bits_ok (of 32).
.param sup={vdd}
.param fast='sup > 1.5 ? 1 : 0'
.param per='fast==1 ? 10n : 20n'
.param tr=150p
.csparam per_ns='per*1e9'
.csparam tstop_c='67*per'

Vsup vdd 0 'sup'
Vdrv vdrv 0 'sup'
Vmode mode_s 0 'fast==1 ? sup : 0'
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
* The step bound is the pattern benches' 0.2 ns; the stop time is kept off the cycle grid, since a run stopped exactly
* on it can end in "timestep too small" (doc/notes/tran-last-step.md).
let x = tstop_c + 37.3e-12
tran 0.2n $&x
set wr_singlescale
set wr_vecnames
wrdata q.txt v(vdd) v(q0)
echo "$&per_ns" > period_ns.txt
.endc
.end

# Weak-cell benches: read_4sigma and write_release

Both benches run one mode on the short bench, which is the macro's own ctl, rowdec and replica around one column.
The column is the schematic copy column_sch, so that the devices of its row 15 can be reached by name once the
drawn column's extraction has renumbered its own. A device is made weak or strong by altering delvto on the BSIM4
instance inside the kit's subcircuit, because the kit passes its VTH shift (the corner's shift plus the mismatch
draw, times size factors) to that instance parameter. Each sigma_VTH below comes from the kit's Pelgrom coefficient
and size factors.

## read_4sigma

Row 15 holds a cell that is 4 sigma weak in Iread. Each run makes two reads back to back. The first reads row 14,
which stores the other value, so that q must move on the second read, which is the one judged. The run with
data = 1 has row 15 storing the 1 that must discharge rbl while rows 0 to 14 store 0 (the slow read). The run with
data = 0 has row 15 storing 0 while rows 0 to 14 store 1 and leak.

| parameter | 1 | 0 |
|---|---|---|
| fast | FAST from vdd, 10 ns cycle | LOW from vlow, 20 ns cycle |
| worst | sense, rdet and the two replica cells at their 3-sigma worst too | those left to the run's mismatch samples (read_4sigma_mc) |
| both | both data runs | the data = 1 run alone |

| figure | what it measures |
|---|---|
| bits_ok | second reads right, of 2 (of 1 with both = 0) |
| first_ok | first reads right, likewise |
| margin_ns | rbl crossing the sense's trip to sae at 50 %, second read of data = 1 |
| t_rdone_ns | rrwl 50 % to rdone 50 %, same read |
| r2_lag_ps | rrwl 50 % after rwl15 50 %, same read (rule R2) |
| iread_ratio | the weak stack's DC Iread over the nominal stack's, rwl and rbl at the supply, q high |
| iread_lin | 1 - 4 s, with s from 1-sigma steps of each device at the same bias |

**The 4-sigma point.** sigma_VTH is 11.6 mV for RPG (0.78/0.35) and 7.3 mV for RPD (0.56/1.0). The read-stack
model (model/stack_sigma.tcl) at every corner and mode supply gives A/B of 0.97 to 1.12, with ff at 1.98 V left out
because its fit fails there. The most likely 4-sigma point then lies at RPG +39.0 to +40.4 mV and RPD +14.3 to
+15.8 mV. We use one point for every corner, RPG +39.6 mV and RPD +15.2 mV. Its length is exactly 4 sigma, and its
loss in Iread is within 0.1 % of 4 s at each corner.

**The periphery at 3 sigma.** The sense's trip has DC sensitivities at tt (1.25 and 1.8 V) of 0.60 and 0.56 to the
long nfet's VTH (sigma 9.6 mV) and 0.27 and 0.25 to the lvt pfet's (sigma 28.4 mV). So sigma_trip is 8.9 to 9.6 mV,
and its most likely 3-sigma point moves the nfet by 17.3 mV and the pfet by 68 mV. Both shifts go towards a lower
trip in the sense, which fires later, and a higher one in rdet, which fires earlier. Each replica cell moves by
3/sqrt(2) of the weak cell's unit shift the other way, so that their mean current is 3 sigma high.

## write_release

Row 15 has both write pass gates 3 sigma weak and both pull-ups 3 sigma strong, so it flips slowly and would flip
back if the write drivers let go while its WWL is still high (design review, DR1, and rule R7). The cell starts at
1, is written 0 and read, then written 1 and read. sigma_VTH is 55.4 mV for a pass gate (nfet_01v8 0.42/0.15) and
16.5 mV for a pull-up (pfet_01v8 0.42/0.30, the kit's Pelgrom coefficient and size factors).

| figure | what it measures |
|---|---|
| bits_ok | reads right, of 2 |
| t_release_ns | the less of the two writes, each from wwl15 falling through 0.1 of the supply to wen_c falling through half of it (R7 needs it positive) |
| q15_low_v, q15_high_v | the cell's node one cycle after each write |

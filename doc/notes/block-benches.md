# Block benches: drivers, loads and figures

The block benches unit_column, unit_replica and unit_rowdec run one or two blocks under the macro's conditions in
seconds, so that a change can be judged before a whole-macro run. They are run by hand (`signoff sim
signoff/baum.toml unit_column --corner tt`, and likewise), and no locked row uses them. Each prints its figures with
the suffix `_fast` for the run from vdd (10 ns cycle) and `_low` for the run from vlow (20 ns cycle). Their times
are written in units of ts ns, with ts = 1 in FAST and 2 in LOW, so one timeline serves both modes.

## Drivers and loads

Every control input comes from a kit sky130_fd_sc_hd__buf_2 fed by a PWL with 150 ps edges on a supply of its own
(vdrv). Inputs that stay still are held by kit buffers too, so every line sees a real driver. A wordline under test
comes from an ideal-edge PWL through a buf_2 and then a buf_4, about a wordline driver's strength. q and rdone each
drive a kit inv_1 input and 10 fF of wire.

The lines that one column shares with the other 15 carry those columns' gates and 93 um of wire at 0.2 fF/um
(18.6 fF). These are the estimates that unit_column and unit_replica use:

| line | gates of the other 15 columns | total |
|---|---|---|
| rwl | 15 RPG gates, 0.78/0.35, about 3 fF each | 64 fF |
| wwl | 30 write pass gates, 0.42/0.15, about 0.7 fF each | 40 fF |
| sae, saeb | 15 latches' clocked-inverter gates, about 1.5 fF each | 41 fF |
| pre_c | 15 sense headers, 1.26/0.18, about 2.4 fF each | 55 fF |
| pre_c_n | 15 rbl precharge gates, 0.42/0.15, about 0.8 fF each | 31 fF |
| wen_c | 15 times two precharge and two driver gates, about 4.4 fF | 85 fF |

The pre_c_n load was 43 fF, an estimate made when the precharge pfets were 0.84/0.15; it was brought to 31 fF for the
0.42/0.15 devices with the level-latch sense.

unit_rowdec drives all 16 columns' lines from ctl and estimates them as pre_c_n 45 fF, wen_c 90 fF, sae and saeb 40 fF each and pre_c 55 fF.
Its rows 0 and 15 carry their cells' gates as one kit device a line, as netlist/column_loads.spice draws them (16
RPG gates on rwl, 32 write pass gates on wwl), because a gate's charge to half the supply is about half of what a
plain capacitor of its full-swing value would take.

## unit_column

One column writes 1 into row 15 and reads it, then writes 0 and reads it. Row 15 starts at 0 and rows 0 to 14 at 1,
the leakiest neighbours for the read of 0 (rule R6).

| figure | what it measures |
|---|---|
| c_rbl_ff | rbl's load by charge: a 0.5 ts ns current step out of rbl with the precharge and every wordline off |
| t_write_ns | wen_c 50 % to the pulled write bitline at 0.1 of the supply, worse of the two writes |
| t_flip_ns | wwl15 50 % to the cell's q through 50 %, worse of the two writes |
| t_pre_ns | pre_c_n 50 % fall to rbl at 0.9 of the supply after the read of 1 (rbl_lo_v is where rbl started) |
| t_rwl_trip_ns | rwl15 50 % to rbl crossing the sense inverter's output, the bitline time |
| t_sn_ns | that crossing to sn at 50 % |
| t_cq_ns | sae 50 % to q 50 %, worse of the two reads |
| t_rbl_to_q_ns | t_sn_ns + t_cq_ns, rbl's crossing to q with sae arriving as sn settles |
| v_trip | rbl at the crossing |
| rbl_min0_v | the lowest rbl while the stored 0 is read against 15 cells storing 1 |
| q_read1_v, q_read0_v | q after each read |
| bits_ok | reads right, of 2 |

## unit_replica

The replica column (netlist/replica.spice) sits beside one column, with tap from the macro's own ctl (mode_q held by
a buf_2, tap low in FAST and high in LOW). rrwl and the column's rwl15 come from the same kind of buffer chain with a
row's load of 64 fF. Row 15 stores 1 and rows 0 to 14 store 0, so no leakage helps the read. The bench makes two
reads one cycle apart from idle, and then a charge window in which current steps flow out of rrbl and rbl with the
precharge and wordlines off.

| figure | what it measures |
|---|---|
| c_rep_ff, c_rbl_ff | rrbl's and rbl's load by charge over the first 0.25 to 0.3 of the supply below it |
| rep_ratio | c_rep / (Nr c_rbl) with Nr = 2 |
| rep_need | the replica rule's factor at this supply, with sigma_trip 15 mV, a trip at 0.6 of the supply and m = 0.1 |
| rep_margin_pct | 100 (rep_ratio / rep_need - 1) |
| t_rdone_ns, t_rdone2_ns | rrwl 50 % to rdone 50 %, first and second read |
| t_rdone_drift_pct | 100 (t_rdone2 / t_rdone - 1) |
| t_rrbl_trip_ns | rrwl 50 % to rrbl crossing rdet's inverter output |
| t_col_trip_ns | rwl15 50 % to rbl crossing the sense inverter's output, as unit_column's t_rwl_trip_ns |
| trip_ratio | t_rrbl_trip / t_col_trip |
| plate_min_v, plate_max_v | the tap plate's extremes over the reads |
| rrbl_pre1_v, rrbl_pre2_v | rrbl as each read starts |
| t_pre_rep_ns | pre_c_n 50 % fall after read 1 to rrbl at 0.9 of the supply |
| rdone_ok | rdone low before each read and high after it, of 4 |

The replica rule must hold at cap = low, and this bench shows only the corner it is run at.

## unit_rowdec

ctl and rowdec with its dummy row run alone from vdd. Row 0 is read, then row 15 with its address moving from 0 to 15
at the same instant as rd rises, because both leave flops on one clock edge and the old row must not pulse (design
review, DR11). Then row 15 is written. The dummy cells start at 1, as the macro holds them after its first write.

| figure | what it measures | needed |
|---|---|---|
| t_wl_ns | rd 50 % to rwl15 50 %, rising, second read | |
| t_rrwl_lag_ns | rrwl 50 % after rwl15 50 % (R2) | > 0 |
| t_pre_lead_ns | pre_c_n 50 % rising before rwl15 10 % rising (R3) | > 0 |
| t_r7_ns | wen_c 50 % falling after wwl15 falls to 0.1 vdd (R7) | > 0 |
| t_wwl_ns | wr 50 % to wwl15 50 % | |
| v_rwl0_glitch | the old row 0's peak during the second read (DR11) | below 0.1 vdd |
| v_rwl3_max | the peak of a row that is never selected | |

# Column periphery: wiring slows the sense and the precharge

**Seen.** unit_column at tt (`signoff sim signoff/baum.toml unit_column --corner tt`, 2026-12-25), on the extracted
column and with `--schematic` on the schematic column (which no longer carries wire loads):

| figure | FAST extracted | FAST schematic | LOW extracted | LOW schematic |
|---|---|---|---|---|
| c_rbl_ff | 24.8 | 13.3 | 24.9 | 13.4 |
| t_write_ns | 0.33 | 0.16 | 1.10 | 0.57 |
| t_pre_ns | 0.91 | 0.46 | 1.69 | 0.92 |
| t_rwl_trip_ns | 0.78 | 0.42 | 1.57 | 0.88 |
| t_sn_ns | 0.15 | 0.05 | 0.23 | 0.07 |
| t_cq_ns | 0.79 | 0.35 | 2.00 | 0.96 |
| bits_ok | 2 | 2 | 2 | 2 |

The drawn column reads and writes right, but sae to q takes 0.79 ns in FAST at typical, the whole of the
architecture's 0.8 ns for rdone to sae to latch to q.

**Cause.** The periphery is drawn as chains of devices on either side of a bus of metal2 tracks, 5.6 um wide, so
every gate and contact reaches its net over a metal1 line of 1 to 6 um. The extraction puts 10.3 fF of wiring on saeb,
7.6 fF on saed, 6.1 fF on mb and 4.3 fF on m, all driven by minimum inverters sized for the schematic; rbl gets 3.7 fF
from the periphery on top of the array's 7.8 fF.

**Fix.** Not made. The periphery must be drawn compact and pitch-matched (4.845 um), as standard-cell-like rows right
under the array with local li and metal1, or the sae buffer and the latch drivers must be sized for the drawn loads.

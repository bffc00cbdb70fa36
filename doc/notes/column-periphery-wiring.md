# Column periphery: wiring slows the sense and the precharge

**Seen.** unit_column at tt (`signoff sim signoff/baum.toml unit_column --corner tt`, 2026-12-25), on the extracted
column and with `--schematic` on the schematic column (which no longer carries wire loads). "First" is the first
periphery, drawn wider than the column with a bus between its nfets and pfets; "pitch" is the periphery as committed,
within the column's 4.845 um.

| figure | FAST first | FAST pitch | FAST schematic | LOW first | LOW pitch | LOW schematic |
|---|---|---|---|---|---|---|
| c_rbl_ff | 24.8 | 23.3 | 13.3 | 24.9 | 23.4 | 13.4 |
| t_write_ns | 0.33 | 0.30 | 0.16 | 1.10 | 1.06 | 0.57 |
| t_pre_ns | 0.91 | 0.85 | 0.46 | 1.69 | 1.65 | 0.92 |
| t_rwl_trip_ns | 0.78 | 0.71 | 0.42 | 1.57 | 1.44 | 0.88 |
| t_sn_ns | 0.15 | 0.11 | 0.05 | 0.23 | 0.16 | 0.07 |
| t_cq_ns | 0.79 | 0.59 | 0.35 | 2.00 | 1.46 | 0.96 |
| bits_ok | 2 | 2 | 2 | 2 | 2 | 2 |

The drawn column reads and writes right, but sae to q takes 0.59 ns in FAST at typical, most of the architecture's
0.8 ns for rdone to sae to latch to q.

**Cause.** Every gate and contact of the periphery reaches its net over a metal1 line to a metal2 track. In the first
periphery the lines crossed a bus 5.6 um wide; redrawn within the pitch, the extraction still puts 5.5 fF of wiring on
saeb, 5.1 fF on saed, 2.6 fF on m and 2.4 fF on mb, all driven by minimum inverters sized on the schematic, which had
no wire at all.

**Fix.** Made in part: the periphery is drawn within the column's pitch (wiring on saeb 10.3 to 5.5 fF, sn 4.6 to
1.7 fF, t_cq 0.79 to 0.59 ns). The rest needs the sae buffer and the latch's inverters sized for the drawn loads, or the
sense drawn as rows with local li, and the access rows run on the extracted column.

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

## Second drawing: the sense as two facing strips

**Change.** The latch is now one nfet strip and one pfet strip with the devices in the same order (sn, m, mf, vss or
vdd, mb, s, sf, vss or vdd, sb), so every latch contact faces its own net across the gap and is joined by one m1 line.
mf and sf need no track at all, and the tracks of m, mb, s and sb run in the gap and span only their own lines. The
pre_c inverter and the sae inverter sit just below the skewed inverter, and the saed inverter and the q driver just
below the latch. The periphery is 8 lines (3.2 um) shorter, and the column's outline 342.1 um2 against 357.6 um2. The
transmission gates cross their clocks (the nfet on saed faces the pfet on saeb), so those pfets take their gate
contact on the strip's outer side and reach saeb over a second track (saebr), joined to the first at the saeb
inverter's drains.

**Wiring.** Sums of every capacitor on the net in the extracted netlist (`signoff run signoff/column.toml --only pex`,
summed by `tclsh meas/wirecap.tcl NETLIST NET ...`), in fF:

| net | pitch drawing | second drawing |
|---|---|---|
| saeb | 5.48 | 5.95 |
| saed | 5.11 | 3.85 |
| s | 2.89 | 2.57 |
| m | 2.63 | 1.66 |
| mf | 2.54 | 0.64 |
| mb | 2.43 | 1.53 |
| sb | 2.10 | 1.48 |
| sn | 1.74 | 1.84 |
| pre_c | 1.73 | 1.21 |
| sum | 26.65 | 20.72 |

**Timing.** unit_column at tt on the extracted column (`signoff sim signoff/baum.toml unit_column --corner tt`,
2026-12-25; the pitch drawing rerun from a copy of the tree before the change):

| figure | FAST pitch | FAST second | LOW pitch | LOW second |
|---|---|---|---|---|
| c_rbl_ff | 23.25 | 23.13 | 23.42 | 23.30 |
| t_pre_ns | 0.85 | 0.85 | 1.65 | 1.62 |
| t_rwl_trip_ns | 0.71 | 0.70 | 1.44 | 1.41 |
| t_sn_ns | 0.106 | 0.098 | 0.156 | 0.147 |
| t_cq_ns | 0.595 | 0.583 | 1.463 | 1.456 |
| bits_ok | 2 | 2 | 2 | 2 |

sae to q hardly moves with 6 fF less wire, so the inner nets' wire is not what makes it slow. A scratch copy of the
FAST deck that saves the sense's inner nodes (not committed; tt, extracted) splits the read of 0, the slower one, on
the pitch drawing into sae to saeb 0.13 ns, saeb to saed 0.17 ns, saed to s 0.13 ns and s to q 0.16 ns, and on the
second drawing into 0.13, 0.16, 0.13 and 0.16 ns. These are four stages of minimum devices. What else separates them
from the schematic's 0.35 ns is not traced yet.

A first version of this drawing had a single saeb track and brought every pfet's saeb line across the gap beside s.
Its wiring was 1 fF lower (saeb 4.93 fF, sum 19.71 fF) and its read energy 3.03 pJ against 3.08 pJ (energy bench, tt,
vlow=1.3, extracted), but the coupling from s to saeb grew from 0.33 to 0.63 fF. s rises while saeb falls in the read
of 0, and it took 0.17 instead of 0.13 ns from saed, so t_cq went to 0.599 ns in FAST and 1.493 ns in LOW, worse than
the pitch drawing. With the second saeb track, s couples more to saed (0.58 fF) than to saeb (0.42 fF), and saed rises
with s. We kept the second track, so that no figure of unit_column gets worse, at 0.05 pJ of read energy.

**Still open.** A faster sae to q most likely needs the sae buffer and the slave path sized for the drawn loads, in
the schematic.

# Write margin at snfp, 1.25 V

**Failure.** The write_margin row asks that every cell flip with its write bitline above the level at which the write
driver holds that bitline against a cell at full strength (its node q held at the supply, so that its pass gate draws
the most it can). With the first driver, two 0.84/0.15 nfets in series a side, 6 of the 20 samples at snfp, 1.25 V
missed: the lowest flip point of their 16 cells lay up to 0.019 of the supply below the driver's level of the same
sample. Every other corner and supply held 0.06 of the supply or more (`signoff sim -j 2 signoff/baum.toml
write_margin`, schematic, 2026-12-25).

**Shown.** At snfp, 1.25 V the nominal cell flips at 0.24 V and the 320 cells of the run between 0.10 and 0.22 V as
their lowest a sample, with a spread of about 0.05 V a cell (the pass gate's 55 mV sigma_VTH). The driver's level
against the full-strength cell spread from 0.07 to 0.20 V with the same mismatch.

**Cause.** Slow NMOS and fast PMOS at the lowest supply: the write pass gate is weak against the pull-up, and the
driver's series pair, about as strong as one pass gate, sank the cell's current with a drop of about a tenth of the
supply.

## Attempts

Every run is `signoff sim -j 2 signoff/baum.toml write_margin` on the schematic (20 samples, five corners, 1.25 and
1.62 V), 2026-12-26. Each side's data nfet (gate db for wbl, d for wblb) sits over a foot of wen_c nfets. The foot can
be shared by both sides, because only one data nfet conducts at a time, and then each side sinks through every foot
finger. All nfets are 0.15 um long.

| attempt | data nfets a side | foot | lowest wtp_margin_rel, snfp 1.25 V | driver level, snfp 1.25 V |
|---|---|---|---|---|
| first driver | one, 0.84 um | one 0.84 um nfet a side | -0.019 | 0.074 to 0.201 V |
| 1 | one, 0.84 um | two 0.84 um fingers, shared | -0.004 | 0.060 to 0.168 V |
| 2 | two fingers of 0.84 um | two 0.84 um fingers, shared | +0.025 | 0.027 to 0.090 V |
| 3 | one, 0.84 um | three 0.84 um fingers, shared | +0.006 | 0.054 to 0.117 V |
| 4 | one, 0.90 um | two 0.90 um fingers, shared | +0.001 | 0.057 to 0.158 V |

Attempts 3 and 4 were run to see whether a shorter strip would do. Their margins are within one sample's spread of
zero, so we kept attempt 2. The committed schematic names its devices MND0a/b, MND1a/b and MNEa/b, which take other
mismatch draws than the trial netlist, and its run gives the lowest wtp_margin_rel below (schematic, 2026-12-26).

| corner | 1.25 V, first driver | 1.25 V, attempt 2 | 1.62 V, first driver | 1.62 V, attempt 2 |
|---|---|---|---|---|
| tt | 0.066 | 0.123 | 0.144 | 0.215 |
| ss | 0.061 | 0.107 | 0.136 | 0.197 |
| ff | 0.060 | 0.133 | 0.143 | 0.226 |
| snfp | -0.019 | 0.027 | 0.076 | 0.137 |
| fnsp | 0.149 | 0.221 | 0.208 | 0.292 |

## Drawing

The column's pitch leaves room for one nfet strip of about 0.9 um at most (x from 0.3 to 1.2 um, clear of the well of
the column beside it), so the fingers run along the strip, 0.84 um wide as before: foot, db, wbl, db, foot, wen_c,
vss, wen_c, foot, d, wblb, d, foot. The foot's four contacts reach a metal2 track at x = 2.28 um, which pre_c_n uses
only further down. A contact of wbl or wblb crosses the gap on its line to a far track, so that line must face an
empty pfet line or blpre's contact of the same net, and the gates on lines 3 and 5 must be wen_c, as blpre's are. No
order of the strip and the inverter's nfet fitted in the lines that the periphery had above the sense, so the
periphery moved down one line (0.4 um), and the strip starts at line -2 (y = -0.7 um), its metal1 0.4 um clear of row
0's vss rail. The data inverter's pfet is turned over (vdd on line 10, db on 12) so that its db contact faces the
nfet's, and the inverter's nfet shares the sense inverter's vss contact on line 14. The column grows from 342.13 to
344.07 um2 (4.845 by 71.015 um), and the read bitline's track is 0.4 um longer.

`signoff run -j 2 signoff/column.toml` (2026-12-26) gives SIGNOFF PASS: DRC in KLayout and Magic, LVS with 166 devices
and 39 ports matched, extraction, column_rw with 32 of 32 bits at all five corners and both supplies, and the layout
fault caught.

unit_column at tt on the extracted column, before (the tree at d7577db) and after (`signoff sim -j 2
signoff/baum.toml unit_column --corner tt`, 2026-12-26):

| figure | FAST before | FAST after | LOW before | LOW after |
|---|---|---|---|---|
| t_write_ns | 0.302 | 0.221 | 1.055 | 0.698 |
| t_flip_ns | 0.167 | 0.156 | 0.527 | 0.428 |
| t_pre_ns | 0.819 | 0.820 | 1.552 | 1.556 |
| c_rbl_ff (fF) | 22.56 | 22.62 | 22.70 | 22.76 |

unit_replica at tt gives c_rbl 23.15 fF FAST and 22.92 fF LOW against 23.09 and 22.85 fF before, from the longer
track. The data input d now drives two data fingers and the inverter (0.84 um more gate a column), and wen_c the same
two foot gates as before.

read_4sigma and write_release at tt in both modes (`signoff sim -j 2 signoff/baum.toml write_release read_4sigma
--corner tt`, schematic column column_sch, 2026-12-26) print the same figures as with the first driver: bits_ok 2 of 2
in every case, margin_ns 1.264 (LOW) and 0.556 (FAST), t_release_ns 0.611 and 0.279, and read_4sigma_mc 1 of 1 in
all 8 samples. write_release at its row's corners (fnsp and ff, both modes) reads 2 of 2, with t_release_ns from
0.205 to 0.723 ns.

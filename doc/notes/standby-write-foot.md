# Standby current from the write driver's shared foot

**Failure.** The leakage row rose from 0.136 uA in the CI run of 98114fb to 0.189 uA in that of d1b71fb, when the
write driver got its second data fingers over a foot shared by both sides (doc/notes/write-margin-snfp.md). With the
pull-ups at L = 0.25 and no other change, the standby bench gave 0.191 uA (zeros 0.156, ones 0.164, checkerboard
0.191; `signoff sim -j 1 signoff/baum.toml standby --corner ff`, column extracted, 2026-12-26).

**Shown.** A scratch copy of the standby bench with a supply for each block, and for the column's cells, write-bitline
precharge (MPW, MPWB), read-bitline precharge (MPR), write driver and sense apart, was run at ff, 70 C, 1.35 V on the
schematic column (not committed, 2026-12-26). In nA, for the zeros, ones and checkerboard fills:

| supply | pull-ups 0.25, first driver's foot shared | pull-ups 0.30, MPF added |
|---|---|---|
| 256 bitcells | 5.0, 5.0, 5.0 | 2.5, 2.5, 2.5 |
| 16 x MPR (rbl) | 23.3, 1.0, 50.5 | 73.2, 1.0, 50.6 |
| 16 x MPW, MPWB (wbl, wblb) | 42.1, 52.9, 48.1 | 2.2, 2.2, 2.2 |
| 16 write drivers | -6.3, 17.0, 5.1 | 0.1, 17.0, 8.5 |
| 16 senses | 11.9, 11.9, 11.9 | 12.9, 12.9, 12.9 |
| rowdec | 27.7, 27.7, 27.7 | 27.5, 27.5, 27.5 |
| ctl, replica | 2.1, 2.1, 2.1 | 2.0, 2.0, 2.0 |

Single devices at this corner leak far less than the precharge supplies, and the bench averages 20 to 60 ns after the
last write. The write bitlines' share is charge that flows on after the write, not leakage.

**Cause.** Every write pulls the shared foot to 0 V. When wen_c falls, the data fingers that d keeps on recharge the
foot from the precharged bitline as source followers. Their current falls off as C n Vt / t, whatever their width, so
40 ns after the write a few fF still draw a few nA a column. The first driver had a series node of one data and one
wen_c nfet on each side. The shared foot joins four data fingers and two wen_c fingers, with its metal2 track, and so
holds more than twice that charge. A transient of one driver and its precharge, 25 to 65 ns after a write at ff, 70 C,
1.35 V, draws 1.28 nA with the first driver and 2.65 nA with the shared foot when d = 0 (2.58 and 4.22 nA when d = 1,
with the data inverter's off pfet). On the extracted column the foot's wiring adds to this.

**Fix.** MPF, a pfet_01v8 of 0.42/0.15 with its gate on wen_c, joins the foot to wblb. While wen_c is low, the
precharge holds wblb at the supply, so the foot is restored within the write's own cycle and then sits at the supply.
While wen_c is high, MPF is off and the write is as before. In the same transient the driver then draws 0.04 nA with
d = 0 and 1.09 nA with d = 1, the latter being the data inverter's off pfet.

MPF's source is wblb, not vdd, because of the layout. The free pfet lines beside the strip face nfet lines whose
metal1 a new gate or contact line would meet, except line 8, where wblb's contact already crosses the gap and a pfet
contact of wblb can join it. MPF is drawn on pfet lines 8 to 10 as the chain
`pr 8 {wblb {wen_c 0.15 0.42 "" li} foot}`, with its wblb contact on the crossing and its foot contact facing the
strip's foot contact on line 10. Its gate contact has no metal1, because line 9 faces the d gate. The gate takes wen_c
by a poly strip down the gap (x = 2.28 um) from blpre's wen_c gate on line 5. The data inverter's pfet moved from
lines 10 to 12 to lines 12 to 14, as `pr 12 {db {d 0.15 0.42 ""} vdd}`, so that its d gate faces the data inverter's
nfet gate on line 13. Its vdd contact on line 14 is the one that blpre's MPR already draws there. These three lines are
the whole change to the write driver's section of layout/column.tcl.

## Results

The standby bench now gives 0.119 uA (zeros 0.119, ones 0.066, checkerboard 0.102;
`signoff sim -j 1 signoff/baum.toml standby --corner ff`, column extracted, 2026-12-26), against 0.145 uA for the
register file of the kit's hd flops in the same schedule (doc/notes/standby-hvt.md). The write margins, read_4sigma,
write_release and the drawn column's checks after the change are in doc/notes/bitcell-pullups.md.

## What is left

The largest share is now the read bitlines' precharge in the zeros and checkerboard fills. It has the same cause in
the bitcell's read stack: a cell written from 1 to 0 turns RPD off, and its middle node then charges from rbl through
the off RPG in the same C n Vt / t tail, about 0.4 nA a cell in the window. It scales with the number of cells that
the fill has just flipped from 1 to 0. In the zeros fill that is set by the state the operating point left in each
cell before the first write, so the zeros figure moves between runs that change any device (23 and 73 nA in the
two split runs above). The ones fill, where no cell is flipped to 0, shows the steady current: 66 nA, of which the
data inverters' off pfets (d = 1) make 17 nA and rowdec's line drivers 27 nA.

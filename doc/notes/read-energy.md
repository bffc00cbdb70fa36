# Read energy over its limit

**Seen:** the energy bench (`signoff sim signoff/baum.toml energy --corner tt`, schematic, 1.3 V; and the CI run of
2026-12-25) gives e_read_pj = 2.23 against 2 pJ. Charge by phase: decode 0.15, bitlines 0.21, sense 0.38, restore
0.97 pC.

**Cause, as far as found:** the restore phase draws 0.97 pC, while recharging 16 read bitlines (21.7 fF each, full
swing) and the replica bitline (about 80 fF) accounts for about 0.55 pC; the rest is not yet traced. The read bitlines
swing fully: at 20 uA a cell empties 21.7 fF within the 2 ns from RWL to rdone that the replica rule asks for.

**Attempt 1:** rdone ends the read wordlines at once (ctl: wl_en = rd & !rdone | wr). No change (2.22 to 2.23 pJ),
since the bitlines are already empty by rdone. Kept: it shortens the time the wordlines are on.

**Trace (after attempt 1, with sae from rdone alone):** the energy bench again gives 2.23 pJ (`signoff sim
signoff/baum.toml energy --corner tt`, schematic, 2026-12-25). A scratch copy of that run's deck, with the supply of
each block on a source of its own (not committed; the split is by instance: the 16 blpre, wdrv and sense cells of the
columns, ctl, rowdec and replica; the bitcells stay on vdd), gave the read's charge by block, in fC, over the bench's
phases (decode, bitlines, sense, restore):

| block | decode | bitlines | sense | restore | read |
|---|---|---|---|---|---|
| 16 sense cells (skewed inverter, latch, q driver into the bench's q loads) | 25 | 114 | 278 | 319 | 737 |
| 16 blpre (read bitline restore) | -5 | 5 | 0 | 475 | 475 |
| rowdec (predecoders, the selected row's and the dummy row's RWL) | 57 | 86 | 45 | 52 | 240 |
| ctl (wl_en, pre_c_n, sae) | 77 | -1 | 40 | 21 | 137 |
| replica | 0 | 10 | 6 | 110 | 125 |
| bitcells, wdrv | 0 | 0 | 0 | 0 | 0 |

The "restore" phase of the bench (from the last q to the cycle's end) holds three things: the read bitlines' recharge
(475 fC, 16 times 21.7 fF at 1.3 V: every rbl swings fully, since a nominal cell empties it well before the replica
trips), the replica's recharge, and, in the sense cells, the master latch following the precharged bitline once sae
falls (about 125 fC over 0.75 ns after sae's fall). In the sense cells about 50 fC more is the skewed inverter's
through-current while rbl falls slowly through its trip. The budget of the BAUM architecture (section 5) gives 0.1 pJ
to the decoder and wordlines and 0.15 pJ to ctl; rowdec and ctl draw 377 fC, 0.49 pJ, here: two wordlines (the
selected one and the dummy row's, each about 67 fF with 16 RPG gates of 0.78/0.35) and the gated predecoders' lines.

**Candidates after attempt 1:** the largest parts are fixed by the plan (full-swing read bitlines under the replica's
margin, the dummy row's full load, the edge-triggered latch, the bench's q loads); 0.23 pJ must come from several of
them. Candidates, each to be measured before it is kept: a replica factor taken from the measured sigma/I (1.93 %
against the 7 % assumed), so that rdone comes earlier and the wordlines cut the bitlines' swing; C_rbl back within its
20 fF (c_rbl); a sense latch whose master doesn't follow the restore. The row stays on signoff/pending.

**On the drawn column.** With the column extracted (and the replica's cfix grown to 5.3 x 5.3 um for the extracted
C_rbl), the energy bench gives 3.29 pJ (`signoff sim signoff/baum.toml energy --corner tt --at vlow=1.3`, 2026-12-25):
q_read 2.54 pC, of which decode 0.23, bitlines 0.26, sense 0.71 and restore 1.33 pC. The sense and restore phases grew
by 0.34 and 0.35 pC. The extraction puts about 27 fF of wiring on the sense's inner nets in each column (saeb 5.5,
saed 5.1, s 2.9, m 2.6, mf 2.5, mb 2.4, sb 2.1, sn 1.7, pre_c 1.7 fF, every capacitor on the net summed), nets that
switch on every read in all 16 columns, and 10.1 fF on rbl (doc/notes/column-c-rbl-extracted.md). The schematic had no
wire on the sense's nets at all, so its 2.23 pJ was low by about this much.

**Analysis.** Even the schematic's 2.23 pJ left only 0.23 pJ to find among parts that the plan fixes: the bench's q
loads (about 0.33 pJ), full-swing read bitlines under the replica's margin (the nominal cell empties rbl long before
the replica trips), the dummy row's full wordline load (rule R2) and the edge-triggered latch. On the drawn column the
gap is 1.3 pJ, most of it wiring that a denser sense can halve at best.

**Attempt 2 (the sense redrawn).** layout/column.tcl now draws the sense's latch as one facing
nfet strip and one pfet strip, each contact joined to its own net by one metal1 line, mf and sf on local metal1 with no
metal2 track, the pre_c and sae inverters under the skewed inverter, and the crossed pfets of the transmission gates
reaching saeb over a second track (so that s does not couple to saeb). That brings the wiring on the sense's inner nets
from 26.7 to 20.7 fF a column (saed 5.11 to 3.85, mf 2.54 to 0.64, m 2.63 to 1.66 fF; saeb 5.48 to 5.95 fF), with DRC, LVS and column_rw at every corner passing (`signoff run signoff/column.toml`, SIGNOFF PASS,
2026-12-25). The energy bench on that column gives 3.08 pJ (decode 0.22, bitlines 0.27, sense 0.66, restore 1.22 pC;
`signoff sim signoff/baum.toml energy --corner tt --at vlow=1.3`, extracted, 2026-12-25), against 3.29 pJ. sae to q
stayed at 0.58 ns (unit_column, tt, FAST). Kept. A version with one saeb track less gave 3.03 pJ but a slower sae to q,
and was not kept.

**Trace on the drawn column.** After attempt 2 the energy bench gives 3.08 pJ (`signoff sim signoff/baum.toml energy
--corner tt --at vlow=1.3`, extracted, 2026-12-26): decode 0.22, bitlines 0.27, sense 0.66, restore 1.22 pC. A scratch
copy of that run's deck (not committed) put each block on a supply of its own. Inside the extracted column the devices
were split by the nets they drive, the sense's by stage, and each wiring capacitor to vdd went with the block that
drives its other net. The read's charge by block, in fC, sums to the bench's 2.37 pC:

| block | decode | bitlines | sense | restore | read |
|---|---|---|---|---|---|
| 16 blpre (read bitline restore) | -6 | 26 | 3 | 497 | 520 |
| 16 sense clock inverters (saeb, saed) | 0 | -15 | 186 | 212 | 384 |
| 16 sense q drivers, into the bench's q loads | 0 | 0 | 178 | 146 | 325 |
| rowdec | 86 | 88 | 97 | 1 | 272 |
| 16 sense latches (master and slave) | 0 | -3 | 84 | 161 | 243 |
| 16 sense skewed inverters and headers | 28 | 166 | 36 | -11 | 219 |
| ctl | 115 | -4 | 70 | 20 | 200 |
| replica | 0 | 10 | 7 | 118 | 134 |
| 16 sense pre_c inverters | 10 | 0 | 0 | 65 | 75 |
| the rest (bitcells, wdrv, wiring between vdd and ctl's or rowdec's lines) | -12 | -3 | 2 | 13 | 0 |

The sense cells draw 1246 fC here against 737 fC on the schematic, and their clock inverters alone 384 fC (about
18 fF a column on saeb and saed, most of it wire). The waveforms of the same run show both bitlines swinging nearly
fully: rbl is below 0.1 V before rdone rises, and rrbl bottoms out at 0.17 V, because rrwl falls 1.0 ns after rdone
(through wl_en, a predecoder and the dummy row's wldrv). After sae falls, the master's m node falls over 0.7 ns through
the skewed inverter's weak nfet with the header off, which is part of the latches' 161 fC in the restore phase. By our
estimates of their loads, nearly all the charge of ctl, rowdec and replica goes into lines that the plan fixes
(pre_c_n, wl_en, sae, two wordlines, the predecoder lines, rrbl).

**Attempt 3 (the dummy row's predecoder cut to one gate).** The dummy row took its select line dp0 from a whole
predecoder with its address tied to 00, so wl_en also drove three NAND3 gates whose lines went nowhere. rowdec now
holds that predecoder's line-0 NAND3 alone, with its address inputs at vdd as the complements stand for 00, so dp0
still rises and falls through the same gate as a real p line. wl_en loses three NAND3 inputs (a 0.84 um pfet and a
1.26 um nfet each, about 10 fF), and its edges get faster. The energy bench gives 3.05 pJ (decode 0.22, bitlines 0.26, sense
0.66, restore 1.20 pC; same command, 2026-12-26), 0.028 pJ below the 3.08 pJ before it. The same split of the new run's
deck puts most of that difference where the change cannot act: ctl draws 8.6 fC less (wl_en's lighter load) and the
replica 1.0 fC less, while the q drivers and latches, whose loads did not change, draw 7.6 and 10.0 fC less. So the
bench's 0.2 ns step bound with trtol = 1 resolves a block's charge to about 10 fC only. Copies of the two runs' decks
with a 50 ps bound (not committed, 2026-12-26, 6 minutes each) give 3.073 pJ before and 3.068 pJ after, and the same
2.359 pC summed over the four phases. The change's own saving is therefore about the 9 fC of ctl and the replica, near
0.01 pJ, which is at the bench's resolution.

The read still works after the change (every run on the change before it was merged, 2026-12-26):

| run | result |
|---|---|
| `signoff sim signoff/baum.toml unit_column --corner tt` | bits_ok 2 in FAST and in LOW; t_cq_ns 0.58 FAST, 1.46 LOW |
| `signoff sim signoff/baum.toml unit_column --corner ss` | bits_ok 2 in FAST and in LOW; t_cq_ns 0.97 FAST, 2.72 LOW |
| `signoff sim signoff/baum.toml read_4sigma --corner ss` | read_4sigma_fast 2, read_4sigma_low 2, read_4sigma_mc 1 of 1 in all 8 samples |
| `signoff sim signoff/baum.toml read_4sigma --corner ff` | read_4sigma_fast 2, read_4sigma_low 2, read_4sigma_mc 1 of 1 in all 8 samples |
| `signoff sim signoff/baum.toml access_low --corner ss -j 1` | 11.08 ns at 0 C and 9.13 ns at 70 C, 1.25 V (access_low met, at most 12; the 8 ns stretch row still missed) |
| `signoff sim signoff/baum.toml unit_rowdec --corner ss` | t_wl_ns 0.850 (0.895 before), t_pre_lead_ns 0.370 (0.415), t_rrwl_lag_ns -0.058 (-0.058), v_rwl0_glitch 0.1 mV |

unit_column holds no rowdec, so it shows only that the column still reads with the change. The precharge still leads the
wordline by 0.37 ns at ss (R3). unit_rowdec puts no replica cells on rrwl, and its rrwl leads rwl15 by 0.058 ns at ss
both before and after the change, so that figure does not come from attempt 3. Kept, since the energy bench reads lower
at both step bounds and every check above passes, and since it takes switched gate load off wl_en and three idle gates'
leakage out of rowdec at no cost to the read. The gain is small, and the row stays about 1.05 pJ over its limit.

**After three attempts.** The best figure is 3.01 pJ, from the CI run of 98114fb (extracted column), which holds attempt 3
and C_rbl's attempts 2 and 3; the single run of attempt 3 alone gave 3.05 pJ. The gap of about 1.05 pJ sits
in parts that the plan or the drawing fixes: the full-swing read bitlines (520 fC of restore, set by C_rbl and the
replica's margin), the sense's clock inverters and their wire (384 fC), the bench's q loads (325 fC) and the two
wordlines of rule R2. C_rbl's own three attempts (doc/notes/column-c-rbl-extracted.md) took rbl from 23.6 to 23.1 fF,
and rbl on metal3 came out no lower in a trial extraction, so the restore charge will not fall by much more in this
drawing. A read bitline with limited swing (a sense that trips on a small drop, with rdone ending the read wordlines
early) or a sense clocked only in the selected columns' share of the load would be a change of architecture, not
made here. The row stays on signoff/pending with the best figure.

**Checked: the unwritten words do not bias the figure.** The energy bench writes only words 0 and 15, so the other 224
cells start from the operating point, where many sit between 0 and 1 and draw crowbar current until they fall to a
side. Copies of the bench at tt, 1.3 V from the CI run of 3d24b53 (plain ngspice as signoff runs it, 2026-12-26, column
extracted), with those cells started at 0 or at 1 by .ic, gave 3.072 and 3.067 pJ against 3.076 pJ as it stands, and
every phase's charge within 10 fC. The cells have settled long before the measured read at 110 ns, so the bench
keeps its start.

## The revised sense: attempts 4 to 7

The plan was then revised (BAUM architecture, sections 2, 3 and 5): the sense keeps its skewed inverter and gets a
level latch clocked by sae and saeb, which ctl drives as two lines across the 16 columns, so that no column holds a
clock inverter (doc/notes/sense-level-latch.md). Each attempt below was measured with `make energy-split` (the energy
bench at tt, vlow = 1.3 V through signoff, then a copy of that run with every block on a supply of its own, written by
meas/esplit.tcl), column extracted, every other block schematic, 2026-12-26. The tables give the read's charge in fC;
the blocks sum to the bench's own figure within 6 fC.

| block | attempt 4 | attempt 5 | attempt 6 | attempt 7 | as kept |
|---|---|---|---|---|---|
| read bitline precharge (blpre) | 482 | 482 | 481 | 482 | 482 |
| sense: q driver, into the bench's q loads | 331 | 331 | 331 | 380 | 381 |
| ctl, with the columns' wiring to its lines | 362 | 361 | 360 | 355 | 379 |
| rowdec, with the columns' wiring to the wordlines | 301 | 253 | 251 | 252 | 306 |
| replica | 138 | 139 | 136 | 139 | 146 |
| sense: skewed inverter and header | 105 | 106 | 106 | 106 | 102 |
| sense: level latch | 96 | 96 | 96 | 22 | 21 |
| write precharge, write driver, bitcells, rest | 3 | 2 | 2 | 0 | 0 |
| the bench's q_read | 1818 | 1770 | 1763 | 1736 | 1811 |
| e_read_pj | 2.362 | 2.300 | 2.291 | 2.256 | 2.353 |

**Attempt 4, the revised sense.** The level latch, drawn at the array's edge, with sae, saeb, pre_c and pre_c_n as
metal3 lines across the column and the header at 0.42/0.18. From 3.07 to 2.36 pJ: the sense's clock inverters (384 fC)
and pre_c inverters (75 fC) are gone, and the latch draws 96 fC against 243. ctl now holds the sense's three lines,
which take 86 fC for sae, 86 for saeb and 41 for pre_c (a scratch copy of the same run with each driver of ctl on a
source of its own), about 66 fF each for sae and saeb, half of it the 16 latches' gates and half the column's wire.

**Attempt 5, the dummy row halved (measured, not kept).** The dummy row's read driver and its load were both halved,
at the same RC: 7 dummy cells and the 2 replica cells on rrwl, half a row's wire and a half-size NAND2 and inverter.
rule R2 then needed 10 lag gates in place of 12, for 14.9 ps at ff in LOW. rowdec fell by 48 fC. The lag spread over
the corners, to 149 ps at ss in LOW against 87 ps for the full row, and the replica stage of the LOW access grew by
0.14 ns at ss, 0 C (`signoff sim signoff/baum.toml access_low --corner ss`, the same design with and without the
change), while no change may lengthen the first three stages. It was taken out.

**Attempt 6, rd cut on rdone (measured, not kept).** The sequencer made rd = rd_q AND NOT rdone, so that the read
wordlines and the dummy row's stop one gate after rdone rather than after the flop's clear. It saved 7 fC, at the
bench's resolution: the read bitlines are already empty when rdone rises, because the replica is timed for a cell 4
sigma weak, and the nominal cell in the bench empties rbl well before. It also put a gate between the clock and rd. It
was taken out.

**Attempt 7, q from the latch's storage node (kept).** The loop inverter and its node went, and the latch now closes
its loop through the q driver, whose output feeds the hold inverter. The latch fell from 96 to 22 fC and the q driver
rose by 49 fC, which now also carries the hold inverter's gates, for 27 fC in all (2.256 pJ).

**As kept.** The headers went back to 1.26/0.18 in the sense and in rdet, because at 0.42 um rdet's output rose later
past the trip and the replica stage of the LOW access ran 0.15 ns longer (doc/notes/sense-level-latch.md), and
attempt 5 came out. That costs 24 fC in ctl (pre_c's header gates) and 54 fC in rowdec, and the design as it stands
reads 2.35 pJ.

**After three attempts on the revised sense.** The row stays unmet. The read bitlines' restore (482 fC, 22 fF of
C_rbl at full swing), the q loads of the bench (256 fC of the q driver's 381) and the two wordlines of a read are set
by the plan, and ctl's three lines (about 210 fC) by the latch's gates and the column's wire. Of the levers named in
the plan, C_rbl came to 22.0 fF on the redrawn column, not below 20 fF, and the wordline cut on rdone saves nothing
while rbl is empty by rdone. What is left would need a read bitline with a limited swing, which the replica rule does
not allow while it times for a cell 4 sigma weak.

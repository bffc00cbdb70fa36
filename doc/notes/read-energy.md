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

**Attempt 2 (drawn column):** on the drawn column the energy bench gives 3.29 pJ (`signoff sim signoff/baum.toml
energy --corner tt --at vlow=1.3`, extracted, 2026-12-25), against 2.23 pJ on the schematic. Part of the difference is
the sense's inner nets, which carried about 27 fF of wire a column and switch on every read in all 16 columns. The
sense was redrawn as two facing strips with local m1, which brings that wiring to 20.7 fF (the note on the column
periphery's wiring lists the nets). The same run on the redrawn column (2026-12-25) gives 3.08 pJ (decode 0.22,
bitlines 0.27, sense 0.66, restore 1.22 pC). Kept. A version with one saeb track less gave 3.03 pJ but a slower sae to
q, and was not kept. The rest of the gap to the schematic is not traced on the drawn column yet.

**Next (not made):** the largest parts are fixed by the plan (full-swing read bitlines under the replica's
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

**Attempt 2 (the sense redrawn, not in this release).** A copy of layout/column.tcl drew the sense's latch as one facing
nfet strip and one pfet strip, each contact joined to its own net by one metal1 line, mf and sf on local metal1 with no
metal2 track, the pre_c and sae inverters under the skewed inverter, and the crossed pfets of the transmission gates
reaching saeb over a second track (so that s does not couple to saeb). That brings the wiring on the sense's inner nets
from 26.7 to 20.7 fF a column (saed 5.11 to 3.85, mf 2.54 to 0.64, m 2.63 to 1.66 fF; saeb 5.48 to 5.95 fF), with DRC, LVS and column_rw at every corner passing (`signoff run signoff/column.toml`, SIGNOFF PASS,
2026-12-25). The energy bench on that column gives 3.08 pJ (decode 0.22, bitlines 0.27, sense 0.66, restore 1.22 pC;
`signoff sim signoff/baum.toml energy --corner tt --at vlow=1.3`, extracted, 2026-12-25), against 3.29 pJ. sae to q
stayed at 0.58 ns (unit_column, tt, FAST). The change arrived after this release's CI run had started, so it is not
in this release, which keeps the drawing that its CI run checked; the next part redraws the sense this way.

**Attempt 3: not made.** Of rbl's 10.1 fF of wire, 6.3 fF is to the substrate under the minimum-width metal2
bitline; coupling to wbl and wblb is negligible (the same extraction). A bitline on a higher metal, or a shorter row
pitch, is the next step for both C_rbl and the restore charge.

# The dummy row's wordline leads a real one at ss

**Seen:** rule R2 asks that the replica RWL (rrwl) never lead a real RWL's far end. On the short bench (the macro's
own ctl, rowdec and replica cells, the other columns as wordline loads) rrwl crosses half the supply 4.8 ps (FAST) and
4.0 ps (LOW) before rwl15 on the second read at ss. These figures come from copies of the read_4sigma decks of
`signoff sim signoff/baum.toml read_4sigma --corner ss` with one meas added (schematic, 2026-12-26). unit_rowdec,
which leaves the replica's rcells off rrwl, gives 58 ps.

**Cause:** not found yet. The dummy row carries a real row's 16 read gates, the same lumped wire and the replica's
two rcells, so it should be the slower of the two. The lead is the same before and after read energy attempt 3, which
changed only the gate in front of dp0.

**Effect:** rdone comes a few ps early. read_4sigma's margins (0.6 ns and more at every corner) are measured on the
same bench with this lead in them, so the read holds. The rule itself is missed, however.

**Needed:** the dummy row's load or driver adjusted so that rrwl lags at every corner, and a row of its own for R2 on
the short bench. It stood on signoff/pending (finding_rowdec_r2) until the fix below.

**After the dummy cells' wblb went to vss** (doc/notes/dummy-row-write-current.md), the same measure on the same
decks gives rrwl 4.9 ps ahead of rwl15 in FAST and 1.5 ps behind it in LOW at ss (`signoff sim -j 2
signoff/baum.toml read_4sigma --corner ss`, copies of ss_fast_1 and ss_fast_0 with the meas added, schematic,
2026-12-26). The dummy cells now hold 1 after a write, so their read pull-downs are on and rrwl sees the read pass
gates' channels as well; the short bench writes no cell of the dummy row first, so which state they start in there is
the operating point's. FAST still misses R2.

**Fix (made).** read_4sigma now prints r2_lag_ps (rrwl 50 % after rwl15 50 % on the judged read), and the row rule_r2
holds it above 0 at every corner in both modes. With rrwl's wire alone (18.6 fF) it gave -2.3 to -9.8 ps at every
corner but fnsp in LOW (+0.3 ps). rrwl's capacitor is now 36 fF, the row's wire and 17.4 fF more, and the lag is 12 ps
(ff, FAST) to 102 ps (ss, LOW), with read_4sigma's margins a little larger (`signoff sim -j 2 signoff/baum.toml
read_4sigma --corner C --samples 0` at the five corners, 24, 32 and 36 fF tried, schematic with the 4-sigma cell,
2026-12-26). The extra load makes rdone later, by about 20 ps in FAST and 80 ps in LOW at ss.


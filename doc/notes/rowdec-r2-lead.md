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

**First fix, a capacitor.** read_4sigma prints r2_lag_ps (rrwl 50 % after rwl15 50 % on the judged read), and the
row rule_r2 holds it above 0 at every corner in both modes. With rrwl's wire alone (18.6 fF) it gave -2.3 to -9.8 ps
at every corner but fnsp in LOW (+0.3 ps). rrwl's capacitor went to 36 fF, the row's wire and 17.4 fF more, and the
lag to 12 ps (ff, FAST) to 102 ps (ss, LOW), with read_4sigma's margins a little larger (`signoff sim -j 2
signoff/baum.toml read_4sigma --corner C --samples 0` at the five corners, 24, 32 and 36 fF tried, schematic with the
4-sigma cell, 2026-12-26). The extra load made rdone later, by about 20 ps in FAST and 80 ps in LOW at ss.

**Second fix, kit devices (made).** The 17.4 fF is a designed timing load, so it should not be a plain capacitor. It
is now 12 read gates more than a row carries, one nfet_01v8 of 9.36/0.35 (the RPG's 0.78/0.35 twelve times) with its
channel on vss, as the short bench's column loads are drawn. The 18.6 fF wire estimate is unchanged. We chose the
rows' own read gates so that the extra load follows the real rows' load over the corners. A gate is not a linear
load, however. One RPG gate takes the charge of 1.14 fF (snfp, LOW) to 1.66 fF (ff, FAST) up to half the supply (a
1 ns ramp on one gate, a scratch deck with each corner's models, 2026-12-26). FAST at ff has the least lag, so the
gates were sized there: 10 gates gave 12.0 ps and 12 gates 15.4 ps (copies of that corner's read_4sigma deck in plain
ngspice). Twelve gates are about 20 fF at ff in FAST and 14 fF in LOW at the slow corners, where the lag is large
anyway. At tt, 1.3 V they switch about 3.6 fF more than the capacitor did over a full swing, some 6 fJ a read.

**The dummy cells' start state.** read_4sigma writes no dummy cell, so their state came from the operating point.
A print of three of them at time 0 (tt, ss, ff and fnsp, the judged data = 1 run) showed them at 1 only at tt and in
LOW at fnsp. In FAST at ss they started at 0, and everywhere else near half the supply with q and qb equal, which
the first read then resolved. The macro holds them at 1 after its first write, so the bench now starts them there
with .ic lines, and unit_rowdec does the same. With the 36 fF capacitor this alone moved the lag by +2.0 ps (ss,
FAST), +6.1 ps (ss, LOW), +3.0 ps (ff, LOW) and +3.8 ps (fnsp, FAST), and left the other six runs as they were.

The table gives r2_lag_ps at each step. "Before" is `signoff sim -j 2 --samples 0 signoff/baum.toml read_4sigma` on
d7577db, "start state" the same with the .ic lines alone, and "after" `signoff sim -j 2 signoff/baum.toml
read_4sigma` with both changes (schematic with the 4-sigma cell, 2026-12-26). Every run read both bits (bits_ok 2)
before and after.

| corner | mode | before | start state | after | margin after |
|---|---|---|---|---|---|
| tt | FAST | 19.4 ps | 19.4 ps | 20.8 ps | 0.57 ns |
| tt | LOW | 58.3 ps | 58.3 ps | 51.0 ps | 1.28 ns |
| ss | FAST | 30.4 ps | 32.5 ps | 30.4 ps | 0.90 ns |
| ss | LOW | 101.6 ps | 107.7 ps | 87.2 ps | 2.25 ns |
| ff | FAST | 12.0 ps | 12.0 ps | 15.0 ps | 0.39 ns |
| ff | LOW | 28.7 ps | 31.7 ps | 30.9 ps | 0.80 ns |
| snfp | FAST | 20.5 ps | 20.5 ps | 19.0 ps | 0.71 ns |
| snfp | LOW | 56.9 ps | 56.9 ps | 44.6 ps | 1.51 ns |
| fnsp | FAST | 25.5 ps | 29.3 ps | 31.5 ps | 0.84 ns |
| fnsp | LOW | 77.1 ps | 77.1 ps | 72.8 ps | 1.74 ns |

In LOW with res and cap low (`signoff sim -j 2 signoff/caplow.toml read_4sigma`, same date) the lag went from 102.3,
57.1 and 77.2 ps to 87.8, 44.7 and 73.2 ps at ss, snfp and fnsp, with both bits read before and after. The mismatch
row read_4sigma_mc read its bit in all 16 samples, with lags of 11.6 to 27.9 ps. read_4sigma's margins grew by 9 to
22 ps, because rdone now comes 6 to 36 ps later after rrwl than with the capacitor. rrwl's upper half is slower,
where a gate's load is larger than below half the supply.

**unit_rowdec.** At tt it gave rrwl 15.6 ps ahead of rwl15 before the change and 14.3 ps ahead with the gates alone.
That bench loaded rwl0 and rwl15 with 48 fF for 16 read gates, about twice their charge to half the supply (24 fF at
tt in FAST), and wwl0 and wwl15 with 26 fF for 32 write pass gates (14 fF). It now carries those gates as kit
devices, as the column loads do, and starts the dummy cells at 1. rrwl then lags by 21.1 ps at tt, and by 14.8 (ff)
to 32.9 ps (ss) at the five corners (`signoff sim -j 2 signoff/baum.toml unit_rowdec`, FAST supply, schematic,
2026-12-26).

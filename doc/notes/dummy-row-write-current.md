# The dummy row drew current on every write

**Failure.** The model bench's first runs gave a write energy of 17.4 pJ in FAST and 8.6 pJ in LOW at tt, against a
read energy of 5.8 and 3.0 pJ. The slice's supply split by block (a copy of the tt FAST slice deck with ctl, rowdec
and the replica on supplies of their own, 2026-12-26) put 15.5 pJ of the write in rowdec, as a steady 1.9 mA for as
long as the write wordlines were high.

**Cause.** The dummy row's 16 bitcells load ww_far with their write gates, and their write bitlines were both tied to
vdd. Whenever ww_far is high, the side of each cell that stores 0 conducts from vdd through its pass gate and
pull-down, as in a read of a 6T cell, but into a supply in place of a precharged bitline. That is about 120 uA a cell
at tt and 1.8 V, far less at ss and 1.25 V, so it showed in FAST most. No row measured write energy, so the macro's
benches never saw it.

**Fix.** wblb of the dummy cells is tied to vss (wbl stays at vdd, rbl at vss). The first write stores 1 in every
dummy cell, after which neither pass gate has a voltage across it. The gate load on ww_far is unchanged. unit_rowdec at
ss after the change: t_r7_ns 0.43 (rule R7 still holds), t_wwl_ns 0.83 (`signoff sim signoff/baum.toml unit_rowdec
--corner ss`, schematic, 2026-12-26).
The model bench at tt after the change gives 2.79 pJ a write in FAST and 1.18 pJ in LOW, with the read energies and
access times as before (`signoff sim signoff/baum.toml model --corner tt`, column extracted, 2026-12-26).

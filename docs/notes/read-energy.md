# Read energy over its limit

**Seen:** the energy bench (`signoff sim signoff/baum.toml energy --corner tt`, schematic, 1.3 V; and the CI run of
2026-12-25) gives e_read_pj = 2.23 against 2 pJ. Charge by phase: decode 0.15, bitlines 0.21, sense 0.38, restore
0.97 pC.

**Cause, as far as found:** the restore phase draws 0.97 pC, while recharging 16 read bitlines (21.7 fF each, full
swing) and the replica bitline (about 80 fF) accounts for about 0.55 pC; the rest is not yet traced. The read bitlines
swing fully: at 20 uA a cell empties 21.7 fF within the 2 ns from RWL to rdone that the replica rule asks for.

**Attempt 1:** rdone ends the read wordlines at once (ctl: wl_en = rd & !rdone | wr). No change (2.22 to 2.23 pJ),
since the bitlines are already empty by rdone. Kept: it shortens the time the wordlines are on.

**Next:** split the supply by block in a copy of the deck to trace the restore phase's extra charge. The row stays on
signoff/pending.

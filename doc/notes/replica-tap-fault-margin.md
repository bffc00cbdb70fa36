# The inverted tap drive reads right on the short bench

**Failure.** The planted fault fault_tap_inverted (ctl drives tap = mode_q, so the replica's LOW tap is off in LOW)
must fail read_4sigma_low, and it does not: the 4-sigma cell still reads. The tap is about 11 fF of the replica's 79
fF at cap = low, so rdone comes about 0.1 ns earlier, and read_4sigma's margin in LOW is larger than that at every
corner.

**Shown.** `signoff sim signoff/baum.toml read_4sigma --corner ff --at fast=0 --samples 0` on a patched copy
(schematic, 2026-12-25): bits_ok 2 of 2, margin_ns 0.57 against 0.67 without the fault, t_rdone_ns 1.25 against 1.36.
The LOW margins of the clean design run from 0.67 ns (ff) to 1.9 ns (ss), and 1.0 to 1.5 ns at cap = low
(signoff/caplow.toml), while the weak cell, sense, rdet and replica cells sit at the 4-sigma and 3-sigma points.

**Cause.** The replica rule gives the LOW tap about 5 % of slack at cap = low, but the bench shows far more: the rule
takes s = 3.5 % where the model gives 1.9 to 2.4 % in LOW, sigma_trip = 15 mV where the sense's devices give 9.6 mV,
and it leaves out the delay from rdone through ctl's sae drivers, which the latch sees as margin. A 13 % loss of C_rep
therefore stays inside the margin.

**Open.** Nothing in the design was changed. The fault stays in as a listed miss (signoff/pending). Two ways forward,
for the lead: aim the fault at a figure of the replica rule itself (unit_replica's rep_margin_low_pct, which should
fall by about 13 points without the tap, an estimate not run) in a row at cap = low, or take the rule's slack back
into access time, after which read_4sigma_low would see the tap.

**Fix (the fault's aim).** unit_replica now takes tap from the macro's own ctl (mode_q held by a kit buffer) in place
of a buffer of its own, and signoff/caplow.toml holds the replica rule itself at cap = low (rows replica_rule_fast and
replica_rule_low on unit_replica, the drawn column extracted). A second entry of the same patch,
fault_tap_inverted_rule, aims there. At ss_caplow (`signoff sim signoff/caplow.toml unit_replica --corner ss_caplow`,
2026-12-25) the clean design gives +5.5 % FAST and +4.9 % LOW over the rule; a patched copy gives +17.1 % FAST and
-5.8 % LOW, so the row fails. The entry on read_4sigma_low stays as a listed miss.

**The model's replica margin.** The model's own check (rows model_replica_fast and model_replica_low, bench
replica_margin: unit_replica's rdone against a cell 4 sigma weak in Iread, taken as the nominal cell's time to the
sense's trip over 1 - 4 s with the rule's s) gives a third aim for the same patch. It falls without the tap in LOW but
stays positive at every corner (`signoff sim signoff/baum.toml replica_margin --corner C` on the design and on a
patched copy, column extracted, 2026-12-26):

| corner | LOW margin, ns | patched, ns | FAST margin, ns | patched, ns |
|---|---|---|---|---|
| tt | 0.72 | 0.54 | 0.28 | 0.38 |
| ss | 1.44 | 1.11 | 0.53 | 0.70 |
| ff | 0.39 | 0.27 | 0.16 | 0.23 |
| snfp | 0.92 | 0.70 | 0.39 | 0.52 |
| fnsp | 1.13 | 0.86 | 0.50 | 0.67 |

The tap moves LOW's rdone by 0.12 to 0.33 ns, and the margin is larger than that, for the reason above: the rule's
s is 3.5 % where the cell's is nearer 2 %. Holding the margin to the rule's other terms as well (replica cells strong
by 4 s / sqrt(Nr), the trip mismatch, the latch's m) turns it negative at tt on the clean design, because the
bitlines' times are not proportional to their loads (the wordline's rise and rdet's buffer add to rdone). So the
model's entry, fault_tap_inverted_model, is a listed miss as well; the entry on replica_rule_low is the one that
fails.

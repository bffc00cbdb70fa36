# The level-latch sense and its pulse

The sense now holds the skewed inverter on its header, a level latch and the q driver, 15 devices in place of 27. The
latch is a clocked inverter from sn to x (open while sae is high), an inverter from x to y, and a clocked hold inverter
from y back to x (open while sae is low). q is driven from x. sae, saeb and pre_c come from ctl as lines across the
16 columns, so no column holds a clock inverter. ctl makes the pulse from rdone alone: sae = rdone AND NOT rdone
delayed by three inverters, and the precharge returns only when rd, wl_far and sae are all low (rules R3 and R4).

## The header stays

We would have liked the skewed inverter without its header, since the header's gate line switches on every read. It
cannot go: the lvt pull-up (pfet_01v8_lvt 0.42/0.35) draws 193 nA off at ff, 70 C, 1.35 V (kit models, one DC
operating point, drain at 0 and gate and source at 1.35 V, 2026-12-26), so the 16 senses and rdet would leak about
3.3 uA against the standby limit of 2 uA. A standard pfet in its place leaks far less (0.01 nA at 0.42/0.25), but sets
the trip at 0.62 to 0.66 V at 1.3 V (0.48 to 0.51 of the supply, 0.84/0.15 and 1.26/0.18, tt, DC) against 0.77 V
for the lvt device, which would slow every read and the replica alike. So the header is kept and switched by the shared
pre_c line, which ctl drives from pre_c_n.

## First cut and its fix

The first cut took saeb through a second inverter after sae's driver and had minimum input pfets (0.42/0.18). On scratch
copies of read_4sigma's runs with nominal devices (the short bench with ctl, rowdec and the replica, schematic column,
2026-12-26), saeb lagged sae by 60 to 120 ps, and a falling q waited for saeb and for x to rise through two weak pfets
in series. At ss, 1.62 V, 0 C the pulse was only 2.06 times the latch's capture time (sae's rise to y at half supply),
and at ss, 1.25 V, 0 C sae to a falling q took 1.56 ns.

saeb now comes from a NAND2 of its own, which drives the saeb line one gate after rdone, ahead of sae, and the input
pfets are 0.84 um wide (the one on saeb at L = 0.18, as it is the stack's off device in standby). With that, the five
inverters of the delay line left the pulse five to seven times the capture time, so the line was cut to three.

| corner, supply | sae width, ns | capture, ns (q rises / falls) | width over capture | rdone to sae, ns | sae to q, ns (rises / falls) |
|---|---|---|---|---|---|
| tt, 1.8 V | 0.54 | 0.16 / 0.13 | 3.44 | 0.14 | 0.18 / 0.18 |
| tt, 1.3 V | 1.25 | 0.36 / 0.29 | 3.42 | 0.36 | 0.43 / 0.38 |
| ss, 1.62 V, 0 C | 0.81 | 0.25 / 0.21 | 3.19 | 0.21 | 0.29 / 0.27 |
| ss, 1.25 V, 0 C | 2.03 | 0.64 / 0.51 | 3.16 | 0.59 | 0.75 / 0.61 |
| ff, 1.98 V, 0 C | 0.37 | 0.10 / 0.08 | 3.57 | 0.10 | 0.12 / 0.12 |
| ff, 1.35 V, 0 C | 0.93 | 0.25 / 0.20 | 3.69 | 0.27 | 0.30 / 0.27 |

Same scratch runs, schematic column without wire. rdone to q was 0.94 ns (FAST, ss, 70 C) and 2.52 ns (LOW, ss, 0 C)
with the edge-triggered latch on the drawn column; the figures of the drawn column are in the access rows.

## The header's size

The header was cut from 1.26/0.18 to 0.42/0.18 in the sense and in rdet alike (the two must stay equal), since on
pre_c it switches on every read in all 16 columns. The trip at 1.3 V moved by only 6 to 13 mV (DC sweeps of the
skewed inverter alone, kit models, 27 C, 2026-12-26), but rdet's output rose later past the trip, and the replica
stage of the LOW access (far RWL to rdone) grew from 3.70 to 3.81 ns at ss, 1.25 V, 0 C (`signoff sim
signoff/baum.toml access_low --corner ss --at temp=0` on scratch copies, column extracted, 2026-12-26). With rdet's
header alone back at 1.26 um the stage took 3.66 ns. The header is therefore back at 1.26/0.18 in both, and rdet's
output buffer was widened (3.78/0.18 and 1.26/0.15) for rdone's new load in ctl.

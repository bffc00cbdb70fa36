# Standby leakage 2.3 times its limit

**Seen:** the first whole-macro standby run (`signoff sim signoff/baum.toml standby --corner ff`, schematic, 1.35 V,
70 C) gave i_leak_ua = 4.68 uA against the 2 uA limit (all zeros 4.68, all ones 4.62, checkerboard 4.65).

**Cause:** a scratch DC run of each leaf cell alone in its idle state at the same corner (ff, 70 C, 1.35 V) split it:
each column sense drew 206 nA and rdet 203 nA, almost all through the pfet_01v8_lvt pull-up of the skewed inverter
(0.42/0.35: 193 nA off, with rbl high); each row's wldrv drew 39 nA and ctl 74 nA, through the off pfets of the line
drivers, since a standard pfet at L = 0.15 leaks 8.9 nA/um at this corner (0.28 nA/um at L = 0.18, 0.011 for the
high-VT pfet). A bitcell draws 1.08 nA in either state.

**Fix:** the skewed inverters of sense and rdet get a header pfet (1.26/0.18) between vdd and the lvt pull-up, driven by
pre_c = !pre_c_n from a small inverter in the cell: on only while the precharge is off (a read), off in standby, when the
on nfet holds sn and dn low. Both cells keep the same devices, so the trip points still match. Every standard pfet that
is off in standby and drives a line (wldrv's RWL and WWL drivers, ctl's drivers, the predecoder's inverters, the sense
latch and q driver, rdet's buffer) is at L = 0.18 and 1.5 times as wide. The same scratch run then gave sense 0.76 nA,
rdet 0.24 nA, wldrv 0.70 nA and ctl 0.99 nA; the whole-macro figure after the fix is in the README's table. The sense
and rdet port lists gain pre_c_n (rbl pre_c_n sae q vdd vss; rrbl pre_c_n rdone vdd vss).

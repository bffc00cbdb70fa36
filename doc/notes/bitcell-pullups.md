# Bitcell pull-ups back to pfet_01v8

**Failure.** The bitcell array must be built from nfet_01v8 and pfet_01v8 alone, and the fix of RV12 had made the
two pull-ups (MPUL, MPUR) pfet_01v8_hvt 0.42/0.15, with pmoshvt painted over their gates in the layout. RV18 of the
design review withdraws that fix.

**Change.** The pull-ups are pfet_01v8 0.42/0.30 in the schematic and the layout. We cut their off current with
length, not threshold. The cell keeps its pitch of 4.845 by 2.96 um (14.34 um2), and the column stays at 344.07 um2.

## Choosing the length

The off current of one pfet of W = 0.42 um at ff, 70 C, |Vds| = 1.35 V, from single DC operating points
(2026-12-26), depends on which of the kit's model sets is read. RV18 quotes the library file
`libs.tech/ngspice/sky130.lib.spice`, while signoff loads the combined models of `libs.tech/combined`, which give
lower currents for the standard device and much lower ones for hvt.

| device | ngspice library | combined models (signoff) |
|---|---|---|
| pfet_01v8, L = 0.15 | 4.99 nA | 1.06 nA |
| pfet_01v8, L = 0.25 | 0.028 nA | 0.0103 nA |
| pfet_01v8, L = 0.28 | not run | 0.0038 nA |
| pfet_01v8, L = 0.30 | not run | 0.0018 nA |
| pfet_01v8, L = 0.35 | 0.0023 nA | 0.00036 nA |
| pfet_01v8_hvt, L = 0.15 | 0.087 nA | 0.0036 nA |

Under the combined models, which the sign-off benches use, L = 0.25 leaks three times as much as the hvt pull-up, and
L = 0.28 about the same. We took 0.30, which leaks half as much as hvt. The longer gate lowers the hold margin a
little and helps writing, as the trials at the two worst corners show (schematic, 2026-12-26):

| pull-up L | hold_snm lowest, fnsp 0 C 1.25 V | write_margin lowest, snfp 1.25 V |
|---|---|---|
| 0.15 hvt (before) | 333.7 mV | 0.027 |
| 0.25 | 314.7 mV | 0.041 |
| 0.30 | 307.5 mV | 0.051 |
| 0.35 | 301.3 mV | 0.060 |

The runs were `signoff sim -j 2 signoff/baum.toml hold --corner fnsp` and `signoff sim -j 2 signoff/baum.toml
write_margin --corner snfp`, with the netlisted bitcell edited for 0.35 and 0.30 and restored after. The hvt figures
are those of doc/notes/standby-hvt.md and doc/notes/write-margin-snfp.md. These trials ran before MPF was added to
the write driver. MPF changes the order of the run's mismatch draws, and the committed design's lowest write margin
at snfp, 1.25 V is 0.062 (below).

## Layout

Each pull-up gate keeps the 0.15 um poly of its pull-down below and widens to 0.30 um from the qb poly contact
(y = 2.15 um) up to its end cap. The contacts move outward so that each keeps 0.055 um from its gate. The pull-up
strip grows from 1.20 to 1.45 um (pdiff from x = 2.955 to 4.405 um) and stays 0.44 um inside the cell's edge, so
the rails, the metal and the mirrored rows are unchanged. The q and qb metal1 straps keep their contacts, which now
land on wider li. No pmoshvt layer is left in the cell.

The planted fault fault_column_layout still removes qb's mcon. Its hunk moved from line 81 to line 83, and the patch
was rewritten to match.

## Results

Every figure below is for the committed design (pull-ups 0.42/0.30, and the write driver with MPF of
doc/notes/standby-write-foot.md), 2026-12-26.

`signoff run -j 2 signoff/column.toml` gives SIGNOFF PASS: DRC clean in KLayout (one thread) and Magic, LVS matched
with 203 devices, extraction, column_rw reading 32 of 32 bits at all five corners and both supplies on the extracted
column, and the layout fault caught by LVS.

hold_snm, lowest of 30 samples, 1.25 V, schematic (`signoff sim -j 1 signoff/baum.toml hold --corner X`):

| corner | 0 C | 70 C |
|---|---|---|
| tt | 408.5 mV | 427.8 mV |
| ss | 440.0 mV | 458.1 mV |
| ff | 383.9 mV | 400.6 mV |
| snfp | 501.2 mV | 480.0 mV |
| fnsp | 307.5 mV | 328.4 mV |

write_margin, lowest wtp_margin_rel of 20 samples, schematic (`signoff sim -j 1 signoff/baum.toml write_margin
--corner X`):

| corner | 1.25 V | 1.62 V |
|---|---|---|
| tt | 0.148 | 0.238 |
| ss | 0.114 | 0.208 |
| ff | 0.172 | 0.259 |
| snfp | 0.062 | 0.169 |
| fnsp | 0.234 | 0.304 |

read_4sigma on the schematic column (`signoff sim -j 2 signoff/baum.toml read_4sigma --corner X`) reads 2 of 2 bits in
both modes at tt, ss and ff, and 1 of 1 in all 8 mismatch samples of read_4sigma_mc. The margins are 1.281 and
0.568 ns at tt (LOW, FAST), 2.253 and 0.906 ns at ss, 0.809 and 0.391 ns at ff. rule_r2's lag is 15.0 ps or more.

benches/write_release.sp could not run. It shifts the weak cell's pull-ups through
`@m.xcol.xb15.xmpul.msky130_fd_pr__pfet_01v8_hvt[delvto]`, which no longer exists, so every run stops with an ngspice
error. A scratch copy with the device name `msky130_fd_pr__pfet_01v8` and c_pu = 0.0495 V (three times the
16.5 mV sigma_VTH of a pfet_01v8 of 0.42/0.30, from the kit's 5.856 mV um) reads 2 of 2 bits at fnsp and ff in both
modes, with t_release_ns 0.724 and 0.363 at fnsp (LOW, FAST) and 0.408 and 0.205 at ff (`signoff sim -j 2` of a
scratch configuration at `--at fast=0,1`, not committed).

unit_column at tt on the extracted column (`signoff sim -j 2 signoff/baum.toml unit_column --corner tt`) reads 2 of 2
in both modes. t_write_ns is 0.235 (FAST) and 0.739 (LOW), t_flip_ns 0.178 and 0.522, and c_rbl 22.62 and 22.76 fF,
against 0.221, 0.698, 0.156, 0.428, 22.62 and 22.76 in doc/notes/write-margin-snfp.md. t_flip runs from the
wordline to q crossing half the supply, and q rises through a pull-up that is now twice as long.

The standby figures are in doc/notes/standby-write-foot.md.

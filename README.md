# BAUM

BAUM is a 256-bit 8T SRAM hard macro, 16 words of 16 bits, on SKY130, for the always-on retention domain of a low-power
microcontroller. One port, one clock, two supply ranges chosen by the pin `mode`: FAST (1.62 to 1.98 V) and LOW (1.25 to
1.35 V), 0 to 70 C. Its edge is a decoupled read port whose two-transistor stack (read pass gate RPG, read pull-down
RPD) is sized by the effective-stack-variability model for minimum sigma(Iread)/Iread (Venugopalan et al., "SRAM Read
Current Variability and its Dependence on Transistor Statistics", IEEE Custom Integrated Circuits Conference 2013,
Table 1 and Sections II to IV): a pull-down-to-pass-gate ratio of 0.25 with a 1 um pull-down.

Every block is transistors: xschem leaf cells with hand-written SPICE above them. The critical column (16 bitcells,
precharge, write driver, sense) is drawn in Magic, and every bench that holds it simulates its extraction (capacitance
only). The sequencer's kit cells are simulated as their extractions from the kit's layouts (capacitance only), and the
other blocks are schematics with estimated wire loads. The benches that shift one device of a weak cell use a
schematic copy of the column (column_sch) whose read bitline carries the extraction's wire.

## Block diagram

```
 clk rst_n ce we mode a0-3 d0-15
        |
 +------v------+  aq0-3, rd, wr, mode_q    +---------------------------+  +-----------------------------+
 | sequencer   |-------------------------->| ctl (on vdd): wl_en,      |  | replica: 2 rcells on rrbl,  |
 | baum_seq.sv |                           | pre_c_n, wen_c, sae, tap  |  | 16 bitcell loads, fixed MIM,|
 | kit cells   |<---- rdone ---------------|                           |  | rtap (LOW MIM), rdet        |
 | on vddc     |                           +--+----------^--^----------+  +----^----------------+--------+
 +-------------+                              | wl_en    |  | rrwl, ww_far     | rrwl           | rdone
                                  +-----------v----------+--+-----+           |                |
                                  | rowdec: 2 predec gated by      |-----------+                |
                                  | wl_en, 16 wldrv (NOR2, RWL and |                            |
                                  | WWL drivers), dummy row (RWL   |                            |
                                  | and WWL copies under load)     |                            |
                                  +----+-----------+---------------+                            |
                                  rwl0-15      wwl0-15    pre_c_n, wen_c, sae                   |
                                  +----v-----------v------------v-------+                       |
                                  | 16 columns: 16 bitcells, blpre,     |----> q0-15            |
                                  | wdrv, sense + level output latch    |                       |
                                  +-------------------------------------+                       |
```

| block | source | what it is |
|---|---|---|
| bitcell | xschem/bitcell.sch | 6T core in nfet_01v8 and pfet_01v8 only (pull-ups 0.42/0.30 for leakage) + read stack RPG 0.78/0.35, RPD 0.56/1.0 (the model's pick) |
| blpre, wdrv | xschem/*.sch | PMOS precharge; write driver (two data nfets a side over a shared wen_c foot, held at wblb's level while idle by MPF) |
| sense | xschem/sense.sch, typed out by xschem/typeout.tcl | skewed inverter (lvt pull-up on a header, L = 1 nfet) and a level latch open while sae is high, whose loop closes through the q driver; clocked by the shared sae and saeb, with no clock inverter in the column |
| predec, wldrv, ctl | xschem/*.sch, typed out by xschem/typeout.tcl | gated NAND3 predecoder; NOR2 select and RWL/WWL drivers; control drivers and interlocks R1, R3, R4, R7, and the sae pulse from rdone alone with saeb and pre_c as lines across the columns |
| rcell, rtap, rdet | xschem/*.sch | replica read cell; LOW-mode MIM tap with its plate precharged in FAST; detector |
| column | netlist/column.spice, layout/column.tcl | the critical column; drawn by the Magic script (14.34 um2 a bitcell, 305.72 um2 the column), DRC-clean in the kit's KLayout deck and Magic's full rules, LVS-matched in netgen (doc/column_layout.png) |
| rowdec, replica, core, baum | netlist/*.spice | the levels above, with wire loads |
| column_sch, shortbench, slice, column_loads | netlist/*.spice | the mismatch benches' schematic column, the short bench around one column (the macro's own ctl, rowdec and replica), the model bench's read path with the sequencer, and the other 15 columns as gate loads for both |
| baum_seq | rtl/baum_seq.sv | sequencer, synthesised by Yosys to sky130_fd_sc_hd, its kit cells simulated as their extractions from the kit's layouts (`make synth`) |
| timed model | model/baum_model.sv | the macro's pins and behaviour around the real sequencer, its read the sum of four stages measured at each corner |
| read-stack model | model/stack_sigma.tcl, stack_devices.tcl, stack_sizing.tcl, stack_mc.tcl | the model's equations (the reference's Table 1 and eq. 1); DC runs and power-law fits of each device alone; the sizing sweep and its plots; the model against Monte Carlo (row model_vs_mc, deck benches/read_stack_nb.sp) |
| measurement scripts | meas/*.tcl | read-back of q (readback), hold SNM (snm), write trip (flip), clock-to-data delays and stages (delay); tcltest cases in tests/ |

## Results

Every figure below comes from one CI run: `bash .ci/run` in a clean clone of commit e30af51, with an empty HOME, on
2026-12-27, which ran `signoff run -j 6` (the Makefile's JOBS from the free memory) on `signoff/baum.toml`, and
beside it `signoff run -j 2` on `signoff/caplow.toml` and `signoff/column.toml` (CI time 3151 s, 52.5 minutes;
exit 0). Verdicts: baum SIGNOFF OPEN (every failure on `signoff/pending`: read_energy and two entries of
fault_tap_inverted; the faults fault_read_stack, fault_seq_rd_early and fault_seq_no_reset fail their rows), caplow
SIGNOFF PASS, column SIGNOFF PASS (DRC, LVS, extraction, column_rw and the layout fault). The commits after e30af51
change documents, the datasheet's curves with their points and the captions that meas/curves.tcl and meas/esplit.tcl
write, and the reasons in `signoff/pending` only.

The tables are the ones that run wrote (build/signoff/NAME/spec/table.md), with the row's name in front and a last
column that says what was simulated. "column extracted" means the drawn column's extraction (capacitance only) inside
the macro or the short bench, with the sequencer's kit cells as their extractions from the kit's layouts wherever the
bench holds the sequencer, and every other block as its schematic; signoff's Status column says "on the schematic"
for kind models whatever the netlist, so the last column is the one to read. "Where" names the corner of the worst
figure.

`signoff/baum.toml`:

| Name | Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| pattern_fast_tt | FAST mode: checkerboard and inverse written to all 16 words and read back; bits read right, of 512 | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic | column extracted |
| pattern_low_tt | LOW mode: checkerboard and inverse written to all 16 words and read back; bits read right, of 512 | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic | column extracted |
| pattern_fast | FAST mode pattern at every corner, from the corner's vdd | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic | column extracted |
| pattern_low | LOW mode pattern at every corner, from the corner's vlow | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic | column extracted |
| pattern_low_1v2 | LOW mode pattern at 1.2 V | at least 512 | 352 | bits | ss vlow=1.2 | 352 | 512 | missed on the schematic (stretch) | column extracted |
| access_fast | FAST read access, clock to data, at 1.62 V, both ends of the temperature range | at most 5 | 4.3134 | ns | ss temp=70 vdd=1.62 | 2.6427 | 4.3134 | met on the schematic | column extracted |
| access_low | LOW read access, clock to data, at 1.25 V, both ends of the temperature range | at most 12 | 11.472 | ns | ss temp=0 vlow=1.25 | 5.0266 | 11.472 | met on the schematic | column extracted |
| access_low_8ns | LOW read access, clock to data, stretch | at most 8 | 11.472 | ns | ss temp=0 vlow=1.25 | 5.0266 | 11.472 | missed on the schematic (stretch) | column extracted |
| read_sigma | read-stack sigma(Iread)/Iread, schematic Monte Carlo | at most 0.06 | 0.019296 | ratio | tt vlow=1.3, sigma/mean of 200 samples | 0.019296 | 0.019296 | met on the schematic | schematic |
| hold_snm | hold noise margin at 1.25 V, both ends of the temperature range, schematic | at least 150 | 307.5 | mV | fnsp temp=0 vdd=1.25 sample 18 | 307.5 | 570.4 | met on the schematic | schematic |
| leakage | standby leakage, clock stopped, sequencer excluded | at most 2 | 0.096322 | uA | ff vlow=1.35 | 0.096322 | 0.096322 | met on the schematic | column extracted |
| read_energy | read energy of a 16-bit word, sequencer excluded | at most 2 | 2.3568 | pJ | tt vlow=1.3 | 2.3568 | 2.3568 | missed on the schematic | column extracted |
| model_fast | FAST access time of the model against the extracted transistors, absolute error | at most 10 | 2.3538 | % | tt | 1.8838 | 2.3538 | met on the schematic | model against the transistors (column extracted) |
| model_low | LOW access time of the model against the extracted transistors, absolute error | at most 10 | 2.5893 | % | tt | 1.936 | 2.5893 | met on the schematic | model against the transistors (column extracted) |
| logic_bench | self-checking bench around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | model around the sequencer's RTL |
| logic_reset | reset test: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | synthesised netlist, kit cell models |
| logic_route | sequencer through the stock OpenROAD flow: routing violations | at most 0 | 0 |  | tt | 0 | 0 | met | routed design |
| logic_slack_slow | worst setup or hold slack at the slow corners | at least 0 | 0.4744 | ns | tt | 0.4744 | 0.4744 | met | routed design, OpenRCX parasitics |
| logic_slack_fast | worst setup or hold slack at the fast corner | at least 0 | 0.12 | ns | tt | 0.12 | 0.12 | met | routed design, OpenRCX parasitics |
| mode_change | FAST write and read, supply from vdd to vlow with the clock stopped, LOW idle clock and reads; q bits right at five samples, of 80 | at least 80 | 80 | bits | tt | 80 | 80 | met on the schematic | column extracted |
| address_fast_tt | FAST mode: each word written with its own address and that address's complement, all 16 first, then all read back; bits read right, of 256 | at least 256 | 256 | bits | tt | 256 | 256 | met on the schematic | column extracted |
| access_ff_races | FAST read access at ff, 1.98 V, 0 C: every q edge of the farthest word found, within the access limit | at most 5 | 1.8239 | ns | ff temp=0 vdd=1.98 | 1.8239 | 1.8239 | met on the schematic | column extracted |
| sae_peak_fast | FAST mode: sae's lowest peak over the reads of the access run, over the supply | at least 0.9 | 1.0178 |  | fnsp temp=70 vdd=1.62 | 1.0178 | 1.0354 | met on the schematic | column extracted |
| sae_peak_fast_ff_cold | FAST mode at ff, 1.98 V, 0 C: sae's lowest peak over the supply | at least 0.9 | 1.0262 |  | ff temp=0 vdd=1.98 | 1.0262 | 1.0262 | met on the schematic | column extracted |
| sae_peak_low | LOW mode: sae's lowest peak over the reads of the access run, over the supply | at least 0.9 | 1.0287 |  | ss temp=70 vlow=1.25 | 1.0287 | 1.0433 | met on the schematic | column extracted |
| sae_width_fast | FAST mode: sae's width at half supply over column 0's capture time (sae's rise to q0 at half supply), the least over the reads | at least 2 | 2.8365 |  | snfp temp=0 vdd=1.62 | 2.8365 | 3.707 | met on the schematic | column extracted |
| sae_width_fast_ff_cold | FAST mode at ff, 1.98 V, 0 C: sae's width over the latch's capture time | at least 2 | 3.2915 |  | ff temp=0 vdd=1.98 | 3.2915 | 3.2915 | met on the schematic | column extracted |
| sae_width_low | LOW mode: sae's width at half supply over column 0's capture time, the least over the reads | at least 2 | 2.65 |  | snfp temp=0 vlow=1.25 | 2.65 | 4.2921 | met on the schematic | column extracted |
| q_still_fast | FAST mode: the largest move of any q bit over the supply while a read returns the word already on q, from the pattern run | at most 0.1 | 0.0045993 |  | ss | 0.0035542 | 0.0045993 | met on the schematic | column extracted |
| q_still_low | LOW mode: the largest move of any q bit over the supply while a read returns the word already on q, from the pattern run | at most 0.1 | 0.0049424 |  | fnsp | 0.0036454 | 0.0049424 | met on the schematic | column extracted |
| corners_tt | nfet saturation current at tt against the bench's typical figure | at least 0.99, at most 1.01 | 0.99999 |  | tt temp=27 vdd=1.8 | 0.99999 | 0.99999 | met | kit devices |
| corners_snfp | snfp at 1.8 V, 27 C: pfet over nfet saturation current, each against tt | at least 1.05 | 1.2352 |  | snfp temp=27 vdd=1.8 | 1.2352 | 1.2352 | met | kit devices |
| corners_fnsp | fnsp at 1.8 V, 27 C: pfet over nfet saturation current, each against tt | at most 0.95 | 0.79769 |  | fnsp temp=27 vdd=1.8 | 0.79769 | 0.79769 | met | kit devices |
| corners_ss | ss at 1.8 V, 27 C: the faster of nfet and pfet saturation current, against tt | at most 0.95 | 0.85577 |  | ss temp=27 vdd=1.8 | 0.85577 | 0.85577 | met | kit devices |
| corners_ff | ff at 1.8 V, 27 C: the slower of nfet and pfet saturation current, against tt | at least 1.03 | 1.0684 |  | ff temp=27 vdd=1.8 | 1.0684 | 1.0684 | met | kit devices |
| model_vs_mc | worst error of the read-stack model's sigma(Iread)/Iread against 200-sample Monte Carlo, in % of the Monte Carlo figure: the bitcell's stack and the sweep's sizes either side of it in (W/L)_PD/(W/L)_PG (0.20, 0.30) at 20 uA, kit devices | at most 10 | 6.22 | % | tt vlow=1.3 sample 1 | 3.957 | 6.22 | met on the schematic | model and schematic Monte Carlo (kit devices) |
| rule_r2 | rrwl (the dummy row's read wordline, on which the replica hangs) crossing half the supply after rwl15, on the read of the 4-sigma cell, both modes | at least 0 | 15.36 | ps | ff fast=1 | 15.36 | 89.09 | met on the schematic | schematic (column_sch, rbl wire from the extraction) |
| read_4sigma_fast | FAST mode: a cell 4 sigma weak in Iread in row 15, sense and rdet trips and the two replica cells at their 3-sigma worst, on the schematic column column_sch; second of two back-to-back reads right, both stored values, of 2 | at least 2 | 2 | bits | tt fast=1 | 2 | 2 | met on the schematic | schematic (column_sch, rbl wire from the extraction) |
| read_4sigma_low | LOW mode: a cell 4 sigma weak in Iread in row 15, sense and rdet trips and the two replica cells at their 3-sigma worst, on the schematic column column_sch; second of two back-to-back reads right, both stored values, of 2 | at least 2 | 2 | bits | tt fast=0 | 2 | 2 | met on the schematic | schematic (column_sch, rbl wire from the extraction) |
| read_4sigma_mc | FAST mode: a cell 4 sigma weak in Iread in row 15 of the schematic column column_sch, every other device a fixed-seed mismatch sample; second of two back-to-back reads right, the weak cell storing the value that discharges rbl, of 1 in every sample | at least 1 | 1 | bits | tt both=0 fast=1 worst=0 sample 1 | 1 | 1 | met on the schematic | schematic (column_sch, rbl wire from the extraction) |
| write_margin | write trip of 16 bitcells a sample (bitline swept down, wwl at the supply): the lowest flip point less the write driver's low level against a full-strength cell, over the supply | at least 0 | 0.061866 |  | snfp vdd=1.25 sample 12 | 0.061866 | 0.37745 | met on the schematic | schematic |
| write_release | a cell 3 sigma weak for writing (both write pass gates weak, both pull-ups strong) in row 15 of the schematic column column_sch, written 0 and read, written 1 and read, both modes; reads right, of 2 | at least 2 | 2 | bits | fnsp fast=0 | 2 | 2 | met on the schematic | schematic (column_sch, rbl wire from the extraction) |
| write_release_order | the earlier of the two writes of write_release: wwl15 falling through 0.1 of the supply to wen_c falling through half of it | at least 0 | 0.20492 | ns | ff fast=1 | 0.20492 | 0.72353 | met on the schematic | schematic (column_sch, rbl wire from the extraction) |
| model_replica_fast | FAST mode: rdone less the time at which a cell 4 sigma weak in Iread brings rbl to the sense's trip, both from rwl 50 % (replica and column block run, column extracted) | at least 0 | 0.20789 | ns | ff | 0.20789 | 0.5964 | met on the schematic | model from a block run (column extracted) |
| model_replica_low | LOW mode: rdone less the time at which a cell 4 sigma weak in Iread brings rbl to the sense's trip, both from rwl 50 % (replica and column block run, column extracted) | at least 0 | 0.50184 | ns | ff | 0.50184 | 1.5347 | met on the schematic | model from a block run (column extracted) |

`signoff/column.toml`:

| Name | Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| column_rw | the drawn column, extracted (16 bitcells, precharge, write driver, sense), driven by the macro's own control, wordline-driver and replica cells with the other columns' wordline load: a checkerboard written into its 16 rows and read back, then the inverse, at 1.25 V in LOW mode and at 1.98 V in FAST mode; bits read right, of 32 | at least 32 | 32 | bits | tt vdd=1.25 | 32 | 32 | met | column extracted |

`signoff/caplow.toml`:

| Name | Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|---|
| read_4sigma_low_caplow | LOW mode at ss, snfp and fnsp with res and cap low: a cell 4 sigma weak in Iread in row 15, sense and rdet trips and the two replica cells at their 3-sigma worst, on the schematic column column_sch; second of two back-to-back reads right, both stored values, of 2 | at least 2 | 2 | bits | ss_caplow fast=0 | 2 | 2 | met on the schematic | schematic (column_sch, rbl wire from the extraction) |
| replica_rule_fast | FAST mode: C_rep over Nr C_rbl against the replica rule's factor, at ss, snfp and fnsp with res and cap low, in % over the rule | at least 0 | 5.33 | % | snfp_caplow | 5.33 | 13.512 | met on the schematic | column extracted |
| replica_rule_low | LOW mode: C_rep over Nr C_rbl against the replica rule's factor, at ss, snfp and fnsp with res and cap low, in % over the rule | at least 0 | 5.8966 | % | snfp_caplow | 5.8966 | 15.445 | met on the schematic | column extracted |

Open and unmet, all in `signoff/pending` with their reasons: read_energy (2.36 pJ on the drawn column against 2 pJ,
after seven attempts, four of them on the revised sense; 3.07 pJ before it) and the planted fault fault_tap_inverted's
entries on read_4sigma_low and on the model's replica margin model_replica_low (listed misses; the same patch fails
replica_rule_low in caplow). The stretch rows access_low_8ns (11.47 ns) and pattern_low_1v2 (352 of 512 bits at ss,
where the read's recovery at 1.2 V outlasts the 20 ns cycle; doc/notes/pattern-low-1v2-recovery.md) are missed. C_rbl
(21.7 fF against 20 fF, after four attempts) and the Liberty view, not built, are listed there too. The bitcell holds
only nfet_01v8 and pfet_01v8 (tests/devices.test), and its pull-ups at 0.42/0.30 keep hold_snm (307.5 mV, schematic),
write_margin (0.062, schematic) and leakage (0.096 uA, column extracted, against 0.145 uA for a register file of the
kit's flip-flops) met.

Block figures from single-bench runs (`signoff sim`, 2026-12-25 to 2026-12-27), not from the CI run, except where a row says CI:

| figure | value | run |
|---|---|---|
| read stack sigma(Iread)/Iread, model against Monte Carlo (row model_vs_mc, tt, 1.3 V) | 1.95 % model, 1.83 % and 1.94 % Monte Carlo (two sets of 200 samples), 20.0 uA; worst model error 6.2 % (limit 10 %) | `signoff sim -j 1 signoff/baum.toml model_vs_mc --corner tt` (2026-12-26, model and schematic Monte Carlo of kit devices; table below) |
| C_rbl, read bitline load by charge | 21.74 fF FAST, 21.60 fF LOW (budget 20 fF, listed after four attempts; 23.15 and 22.92 fF before the column was redrawn for the level latch) | `signoff sim signoff/baum.toml unit_replica --corner tt` (2026-12-27, column extracted) |
| bitcell and column area | 14.34 um2 (architecture: 15 um2), 305.72 um2 (4.85 by 63.04 um) | layout/column.tcl, signoff's column.area_um2 |
| standby before and after the hvt pull-ups, then with pfet_01v8 pull-ups at L = 0.30 and the write foot's pfet | 0.435, 0.149, 0.139 uA; then 0.109 uA and 0.096 uA | standby, ff, 1.35 V: the first three on the schematic column (doc/notes/standby-hvt.md), 0.109 uA in the CI run of d9d8b7f (column extracted, the sequencer's kit cells from the kit's SPICE library; doc/notes/standby-write-foot.md), 0.096 uA in the CI run above |
| crossings of the ranges | every block bench met at seven crossings; unit_column at x_ss_hot after its fixed sae edge moved to 8.3 ns | `make crossings` (doc/notes/crossings.md) |

![sigma/I against the size ratio](doc/stack_sigma.png)

The sizing sweep (model, tt, 1.3 V, constant 20 uA): sigma(Iread)/Iread against (W/L)_PD/(W/L)_PG for each pair of
lengths; the pick is the least within the area, leakage and C_rbl budgets (`make sizing`).

The row model_vs_mc holds the model to Monte Carlo at the pick and at the sweep's sizes either side of it in the ratio.
Each run of its command bench (`model/stack_mc.tcl`) fits the model through signoff's header with mismatch off, then
solves one DC deck that holds 200 copies of each stack, every device drawing its own mismatch from signoff's seed. The
row takes two such runs (seeds 1 and 2). The run below took 67 s on one core (`signoff sim -j 1 signoff/baum.toml
model_vs_mc --corner tt`, 2026-12-26, schematic, the stacks as kit devices with the bitcell's instance parameters):

| stack | RPG, RPD (um) | (W/L)_PD/(W/L)_PG | Iread (uA) | model | Monte Carlo, seed 1 | seed 2 | worst error |
|---|---|---|---|---|---|---|---|
| pick (the bitcell's) | 0.78/0.35, 0.56/1.0 | 0.251 | 20.03 | 1.947 % | 1.833 % | 1.935 % | 6.2 % |
| nb1 | 0.95/0.35, 0.54/1.0 | 0.199 | 19.95 | 1.741 % | 1.728 % | 1.693 % | 2.8 % |
| nb2 | 0.67/0.35, 0.57/1.0 | 0.298 | 19.91 | 2.188 % | 2.145 % | 2.104 % | 4.0 % |

Note that the sigma of 200 samples has a standard error of about 5 % of itself, so the 10 % limit is about two
standard errors, and the pick's 6.2 % at seed 1 against 0.6 % at seed 2 is mostly sampling. The model's line at the
pick's lengths with the seed-1 points is `make curves-sigma` (outside CI):

![model and Monte Carlo against the size ratio](doc/stack_sigma_mc.png)

![the drawn column](doc/column_layout.png)

### The timed model

`model/baum_model.sv` is the macro's behaviour in SystemVerilog around the real sequencer (rtl/baum_seq.sv, which it
instantiates). A read's q changes at the clock edge plus four stages, each a parameter per mode: clk to rd and aq (the
flops), rd to the far RWL (ctl's wl_en and rowdec), the far RWL to rdone (the replica), and rdone to sae to q (ctl, the
sense and latch into the pin load). The core keeps the rd and rdone handshake: rdone follows rd only while rd is still
high, and sae = rd AND rdone, so a sequencer that clears rd early loses the read. Energies per read and per write and
the standby current of each mode are parameters too, summed and printed at the end of a run. q goes to X with a
message on a mode change with ce = 1, a read of a word never written, and FAST mode at a LOW supply (parameter
SUPPLY_V).

The command bench `model` (benches/model.tcl, rows model_fast and model_low) does at each corner what the model needs
and nothing is kept between runs:

1. Runs the read path in each mode through signoff's header and netlists (netlist/slice.spice: the sequencer, ctl,
   rowdec and replica around the drawn column's extraction, the other 15 columns as gate loads, the column on a supply
   of its own), with the access bench's stimulus and pins, its closing idle clock stopped.
2. Measures the stages with meas/delay.tcl on q0, the energy of the write and of the read in which q rises (the
   periphery's charge plus 16 times the column's, less leakage), and the standby current with the clock stopped, 8
   periods after the schedule.
3. Writes the model's parameters for the corner, runs the model in Icarus on the access schedule
   (benches/model_access.sv), and runs the macro's own access decks (benches/access_fast.sp and access_low.sp at the
   corner's temperature, the column extracted).
4. Prints fast_err_pct and low_err_pct, the model's access against the macro's, with the stages, energies and both
   access times beside them.

In the CI run of e30af51 (2026-12-27) the model was within 2.6 % of the macro at every corner (the macro's access decks
at the corner's own temperature, so tt is at 27 C; model, against the column and the sequencer's kit cells extracted),
and the model's replica margin was positive at every corner:

| corner | FAST model, ns | FAST macro, ns | error | LOW model, ns | LOW macro, ns | error | replica margin FAST, LOW, ns |
|---|---|---|---|---|---|---|---|
| tt | 2.605 | 2.668 | 2.35 % | 6.159 | 6.323 | 2.59 % | 0.34, 0.85 |
| ss | 4.167 | 4.260 | 2.18 % | 11.189 | 11.472 | 2.46 % | 0.60, 1.53 |
| ff | 1.918 | 1.956 | 1.93 % | 4.024 | 4.111 | 2.11 % | 0.21, 0.50 |
| snfp | 3.243 | 3.305 | 1.88 % | 7.175 | 7.317 | 1.94 % | 0.45, 1.01 |
| fnsp | 3.459 | 3.539 | 2.26 % | 7.320 | 7.497 | 2.35 % | 0.58, 1.28 |

The model's replica margin (bench replica_margin, rows model_replica_fast and model_replica_low) runs unit_replica
alone: rdone against the time at which a cell 4 sigma weak in Iread brings rbl to the sense's trip, taken as the
nominal cell's time over 1 - 4 s with the replica rule's s (3 % FAST, 3.5 % LOW). It runs no whole-macro transient, so
the planted fault aimed at it reruns only that block run.

The logic's self-checking bench (bench seq_bench, row logic_bench) runs benches/seq_bench.sv around the model in
Icarus: every address written and read with random and checkerboard data in both modes, back-to-back reads, writes
between reads, reads whose clock is high for a tenth of the cycle, a mode change on an idle clock, and reset half a
nanosecond into a read. Its scoreboard holds q's word and the time of each change to the model's access in the present
mode, and any other change of q fails. A second model at 1.3 V then takes the three uses outside the specification
(a read of a word never written, a mode change on a clock with ce = 1, FAST mode at a LOW supply), and each must put q
at X and count one misuse. It prints failures, 0 on the design; the planted fault fault_seq_rd_early (rd
made by a copy of the write's clock-gating latch, so it ends at the clock's fall) fails the short-clock reads.

### The sequencer's reset test and flow

These figures come from runs of the two command benches on their own (2026-12-26), not from the CI run above.

The reset test (bench seq_reset, row logic_reset) runs the synthesised sequencer (build/baum_seq.synth.v) in Icarus on
the kit's functional cell models, with its own testbench rtl/tb_seq_reset.sv. Every input and every cell starts at x, as
at power-up. rst_n is then held low for three 10 ns clocks with the inputs driven (mode = 1, ce = 0, mixed address and
data), released in the clock's low phase, and 1 ns later the 23 outputs (rd, wr, mode_q, aq0-3, dq0-15) are read. The
bench prints unknown_outputs, the number of them at x or z. It gives 0, every output at its reset value. A copy of the
netlist with the flops' resets tied off (not committed) gives 20 (aq and dq at x), so the cell models do start at x.
The planted fault fault_seq_no_reset (the write-data register without its reset) gives 16 on a patched copy, run by
hand. The run takes 0.8 to 1.2 s (`signoff sim signoff/baum.toml seq_reset`).

The flow (bench seq_flow, rows logic_route, logic_slack_slow and logic_slack_fast) is benches/seq_flow.sh. The stock
OpenROAD flow in `$FLOW_HOME` takes rtl/baum_seq.sv (read by read_slang) to a routed design on sky130hd in the run's own
folder, with the configuration and the SDC of flow/: slow corner ss_100C_1v60, fast corner ff_n40C_1v95, 5 % derate,
0.1 ns hold margin. The routed design is then timed with OpenRCX parasitics in three OpenROAD sessions, one corner each.
The bench prints route_violations (the detailed router's final count), slack_slow_ns (the worst setup or hold slack of
the two slow runs) and slack_fast_ns. How the write pulse, rdone and reset are constrained, and the misses met on the
way, are in doc/notes/seq-flow-closing.md.

| timing run | Liberty | clock | setup slack, ns | hold slack, ns |
|---|---|---|---|---|
| FAST, slow | ss_100C_1v60 | 10 ns | 4.15 | 0.47 |
| LOW, slow | ss_n40C_1v28 | 20 ns | 6.33 | 1.36 |
| FAST, fast | ff_n40C_1v95 | 10 ns | 4.67 | 0.12 |

The route has no violations (52 instances at the floorplan, die 62.7 um square). The run takes 58 to 71 s on two
threads, 56 to 68 s of it synthesis to routing, in four runs here with the other work of the machine beside it (`signoff
sim signoff/baum.toml seq_flow` twice, and the script by hand twice, once with HOME unset). Every run gave the same
figures.

### Bench run times (DR10)

CI's bound is 80 minutes on 8 cores at the speed of the machine that ran the first cut's CI, with 30 minutes as the
aim (design review RV15; the earlier 200 core-minutes of RV7 could not be met while every locked row runs on the whole
macro at five corners). The table is from the CI run above: each run's time is its run folder's first to last write,
six runs of baum at a time on 8 cores, with caplow and column beside them on the other two, and nothing else running.
The peak memory is the largest resident size of one ngspice run in GB of 10^9 bytes, sampled every 5 s (runs shorter than that are not
seen). The run took 52.5 minutes and 330 core-minutes here. This machine ran the first cut's own pattern_fast deck (a
clone of c91fb09, `signoff sim -j 1 signoff/baum.toml pattern_fast --corner tt`) in 6.65 minutes alone (2026-12-27),
against that CI's mean pattern_fast run of 7.4, so the run is about 58 minutes at the budget's speed, within the
bound. A machine of 2 cores would take about 2.8 hours, past CI's 120 minutes, which the architecture lists as a known
risk. Levers kept and dropped are in doc/notes/ci-budget.md.

| bench | runs | longest run, min | all runs, core-min | CI of d9d8b7f, core-min | first cut (CI of c91fb09), core-min | peak memory, GB |
|---|---|---|---|---|---|---|
| pattern_low (5 corners at vlow, 5 at 1.2 V; bypass) | 10 | 11.0 | 104.8 | 122.1 | 94.9 | 3.2 |
| pattern_fast (5 corners at 7.6 ns; trtol = 3, bypass) | 5 | 11.6 | 51.7 | 56.1 | 37.0 | 3.2 |
| model (5 corners: the read path in both modes, the model in Icarus, the macro's access in both modes) | 5 | 7.3 | 34.1 | 39.1 |  | 3.2 |
| access_low (5 corners, 0 and 70 C) | 10 | 2.6 | 24.6 | 31.3 | 46.1 | 3.2 |
| access_fast (5 corners, 0 and 70 C; access_ff_races) | 11 | 2.6 | 23.7 | 29.0 | 87.4 | 3.2 |
| column: column_rw (5 corners, 2 supplies) | 10 | 2.4 | 20.0 | 14.8 |  | 0.75 |
| mode_change (5 corners; trtol = 1, itl1 = 1000) | 5 | 5.4 | 17.7 | 45.9 | 34.8 | 3.2 |
| standby | 1 | 8.8 | 8.8 | 10.5 | 7.5 | 3.2 |
| fault_tap_inverted_model (replica_margin, 5 corners) | 5 | 1.4 | 6.3 | 8.5 |  | 0.49 |
| address_fast (tt; trtol = 3) | 1 | 5.6 | 5.6 | 7.9 | 4.0 | 3.2 |
| read_4sigma (both modes, 5 corners, also rule_r2; read_4sigma_mc, 8 samples at tt and ff) | 26 | 0.3 | 5.3 | 8.3 |  | 0.76 |
| replica_margin (5 corners) | 5 | 0.8 | 3.8 | 5.0 |  | 0.49 |
| hold (300 mismatch samples, DC) | 300 | 0.0 | 3.4 | 5.8 | 3.1 | 0.03 |
| caplow: fault_tap_inverted_rule (3 corners) | 3 | 1.2 | 3.4 | 2.9 |  | 0.49 |
| caplow: unit_replica (3 corners) | 3 | 1.0 | 2.8 | 3.4 |  | 0.49 |
| fault_tap_inverted (read_4sigma_low, 5 corners) | 5 | 0.6 | 2.5 | 3.8 |  | 0.76 |
| fault_read_stack (read_4sigma_fast, 5 corners) | 5 | 0.6 | 2.4 | 3.7 |  | 0.76 |
| write_margin (20 samples, 5 corners, 2 supplies, DC) | 200 | 0.0 | 2.2 | 3.9 |  | 0.14 |
| energy | 1 | 2.0 | 2.0 | 2.4 | 13.6 | 3.2 |
| write_release (fnsp, ff, both modes) | 4 | 0.5 | 1.6 | 1.9 |  | 0.75 |
| caplow: read_4sigma_low_caplow (3 corners) | 3 | 0.4 | 1.1 | 1.1 |  | 0.76 |
| model_vs_mc (tt, 2 runs of 600 stacks, DC) | 2 | 0.4 | 0.8 | 1.1 |  | 1.2 |
| seq_flow (the stock flow on two threads, three timing runs) | 1 | 0.7 | 0.7 | 1.1 |  | not sampled |
| read_stack (200 mismatch samples, DC) | 200 | 0.0 | 0.6 | 1.0 | 0.7 | 0.03 |
| corners (5 corners, DC) | 5 | 0.0 | 0.0 | 0.0 |  | not seen |
| seq_bench, seq_reset and their faults (Icarus) | 4 | 0.0 | 0.0 | 0.0 |  | not seen |
| builds, layout, tcltest suites, rtlcheck | | | not timed apart (seconds) | | | |
| all of CI | | | 330 | 411 | about 330 | |

What this part (the sequencer's kit cells extracted) added and cut: it added no run, and `make synth` extracts the seven
kit cells in seconds. mode_change took 17.7 core-minutes against 45.9 in the CI run of d9d8b7f, and its operating point
now converges by Newton's iterations alone at four corners (doc/notes/mode-change-operating-point.md). The other
benches' times differ from that run's by up to a third either way, as the times of runs that share the machine
do. `make energy-split` and `make min-cycle` run outside CI.

## Sign-off

The project's sign-off is `signoff`, a tool installed on the build machine that this project needs. CI runs `signoff
run` on each configuration of `signoff/`: `baum.toml` (kind models: every locked row of the specification and the
project's rows on the whole macro and the short benches, with the drawn column and the sequencer's kit cells
extracted), `column.toml` (kind analog: the drawn column alone, its DRC, LVS and extraction, and the locked row
column_rw) and `caplow.toml` (kind models: the LOW read of a 4-sigma cell and the replica rule at ss, snfp and fnsp
with the kit's MIM at its low limit). The last line of each run is its verdict, and only **SIGNOFF PASS** is signed
off. While rows are open the verdict is SIGNOFF OPEN: everything not met or not built yet stands in
`signoff/pending`, which CI prints.

## Setting up and running

The machine needs the SKY130 kit under `$PDK_ROOT` (sky130A), xschem, ngspice, Magic, Yosys, Icarus Verilog, tclsh,
OpenROAD with the stock OpenROAD flow under `$FLOW_HOME`, and `signoff`; `.ci/run` installs the Debian packages it uses
and stops with a message naming anything missing.

    bash .ci/run          # set up and run all that CI runs: builds, tcltest suites, sequencer bench, every signoff run

The test command (`make test`, which `.ci/run` calls) runs `signoff run` on `signoff/baum.toml` with as many runs at
once as memory holds (JOBS), and on `signoff/caplow.toml` and `signoff/column.toml` one after the other beside it, on
the cores that JOBS leaves over (SIDE_JOBS); their output follows baum's, and any configuration that fails fails the
target.
    make sim              # the main job while working: pattern and access in both modes at typical, -j from free memory

Other targets: `make netlists` (xschem leaf cells to build/), `make synth` (the sequencer), `make layout` (the column in
Magic, build/layout/column.mag and .gds), `make layout-png` (doc/column_layout.png), `make tcltest`, `make rtlcheck`,
`make sizing` (the read-stack sweep and doc/stack_sigma.png), `make curves-sigma` (the row model_vs_mc and
doc/stack_sigma_mc.png), `make stim` (bench stimulus), `make crossings` (each block's shortest bench at the crossings
of the ranges, outside CI; doc/notes/crossings.md), `make curve-access` and `make curve-energy` (the datasheet's
curves against supply, outside CI, with their points in doc/curves/), `make energy-split` (the energy bench's read
charge by block, outside CI, in build/energy-split/table.md) and `make min-cycle` (the pattern benches' shortest clock
period at ss and snfp by bisection, outside CI, in doc/curves/min_cycle.csv). The plot targets need gnuplot. One bench
at one corner: `signoff sim signoff/baum.toml BENCH --corner tt`.

The specification asks for each feedback amplifier's stability and each self-biased block's start-up. BAUM has
neither, so those checks do not apply: the sense is an open-loop skewed inverter and a latch, the self-timing loop is a
one-shot that the pattern rows close on every read, and no block is biased from its own output.

## Documents

`doc/datasheet.md` is the datasheet (draft): pins, modes, operation and timing, results, energy, area and curves.

`doc/design_review.rst` is the review table: every finding of the design review of the plan (DR1 to DR12), the second
review (cases 1 to 6), the later reviews (RV1 to RV18) and the project's own runs, with its severity, fix and the run
that covers it. `doc/notes/` holds a short note on each design failure met, with its cause and fix.

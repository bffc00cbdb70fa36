# BAUM

BAUM is a 256-bit 8T SRAM hard macro, 16 words of 16 bits, on SKY130, for the always-on retention domain of a low-power
microcontroller. One port, one clock, two supply ranges chosen by the pin `mode`: FAST (1.62 to 1.98 V) and LOW (1.25 to
1.35 V), 0 to 70 C. Its edge is a decoupled read port whose two-transistor stack (read pass gate RPG, read pull-down
RPD) is sized by the effective-stack-variability model for minimum sigma(Iread)/Iread (Venugopalan et al., "SRAM Read
Current Variability and its Dependence on Transistor Statistics", IEEE Custom Integrated Circuits Conference 2013,
Table 1 and Sections II to IV): a pull-down-to-pass-gate ratio of 0.25 with a 1 um pull-down.

Every block is transistors: xschem leaf cells with hand-written SPICE above them. The critical column (16 bitcells,
precharge, write driver, sense) is drawn in Magic, and every bench that holds it simulates its extraction (capacitance
only); the other blocks are schematics with estimated wire loads. The benches that shift one device of a weak cell use
a schematic copy of the column (column_sch) whose read bitline carries the extraction's wire.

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
                                  | wdrv, sense + edge-triggered latch  |                       |
                                  +-------------------------------------+                       |
```

| block | source | what it is |
|---|---|---|
| bitcell | xschem/bitcell.sch | 6T core of minimum devices + read stack RPG 0.78/0.35, RPD 0.56/1.0 (the model's pick) |
| blpre, wdrv, sense | xschem/*.sch | PMOS precharge; plain write driver; skewed inverter (lvt pull-up, L = 1 nfet) with edge-triggered latch |
| predec, wldrv, ctl | xschem/*.sch, typed out by xschem/typeout.tcl | gated NAND3 predecoder; NOR2 select and RWL/WWL drivers; control drivers and interlocks R1, R3, R4, R7 |
| rcell, rtap, rdet | xschem/*.sch | replica read cell; LOW-mode MIM tap with its plate precharged in FAST; detector |
| column | netlist/column.spice, layout/column.tcl | the critical column; drawn by the Magic script (14.34 um2 a bitcell, 357.6 um2 the column), DRC-clean in the kit's KLayout deck and Magic's full rules, LVS-matched in netgen (doc/column_layout.png) |
| rowdec, replica, core, baum | netlist/*.spice | the levels above, with wire loads |
| column_sch, shortbench | netlist/*.spice | the mismatch benches' schematic column and the short bench around one column (the macro's own ctl, rowdec and replica) |
| baum_seq | rtl/baum_seq.sv | sequencer, synthesised by Yosys to sky130_fd_sc_hd and simulated as the kit's transistors |
| read-stack model | model/stack_sigma.tcl | the model, DC fits per device, the sizing sweep, model against Monte Carlo |
| measurement scripts | meas/*.tcl | read-back of q (readback), hold SNM (snm), write trip (flip), clock-to-data delays and stages (delay); tcltest cases in tests/ |

## Results

Every figure below comes from one CI run: `bash .ci/run` in a clean clone of commit c91fb09, with an empty HOME, on
2026-12-25, which ran `signoff run -j 6 signoff/baum.toml` (CI time 3492 s, 58.2 minutes; about 330 core-minutes of
ngspice). Every block was simulated as its schematic (xschem leaf cells, hand-written SPICE above them with estimated
wire loads, the sequencer as kit-cell transistors); nothing is extracted, since nothing is drawn yet. The table is the
one that run wrote (build/signoff/baum/spec/table.md), unchanged; "Where" names the corner of the worst figure (for a
row whose figures are all equal, the first corner run).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| FAST mode: checkerboard and inverse written to all 16 words and read back; bits read right, of 512 | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic |
| LOW mode: checkerboard and inverse written to all 16 words and read back; bits read right, of 512 | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic |
| FAST mode pattern at every corner, from the corner's vdd | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic |
| LOW mode pattern at every corner, from the corner's vlow | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic |
| LOW mode pattern at 1.2 V | at least 512 | 512 | bits | tt vlow=1.2 | 512 | 512 | met on the schematic (stretch) |
| FAST read access, clock to data, at 1.62 V, both ends of the temperature range | at most 5 | 3.8328 | ns | ss temp=70 vdd=1.62 | 2.3375 | 3.8328 | met on the schematic |
| LOW read access, clock to data, at 1.25 V, both ends of the temperature range | at most 12 | 9.9505 | ns | ss temp=0 vlow=1.25 | 4.4856 | 9.9505 | met on the schematic |
| LOW read access, clock to data, stretch | at most 8 | 9.9505 | ns | ss temp=0 vlow=1.25 | 4.4856 | 9.9505 | missed on the schematic (stretch) |
| read-stack sigma(Iread)/Iread, schematic Monte Carlo | at most 0.06 | 0.019296 | ratio | tt vlow=1.3, sigma/mean of 200 samples | 0.019296 | 0.019296 | met on the schematic |
| hold noise margin at 1.25 V, both ends of the temperature range, schematic | at least 150 | 347.2 | mV | fnsp temp=0 vdd=1.25 sample 18 | 347.2 | 556.7 | met on the schematic |
| standby leakage, clock stopped, sequencer excluded | at most 2 | 0.43479 | uA | ff vlow=1.35 | 0.43479 | 0.43479 | met on the schematic |
| read energy of a 16-bit word, sequencer excluded | at most 2 | 2.2263 | pJ | tt vlow=1.3 | 2.2263 | 2.2263 | missed on the schematic |
| FAST access time of the model against the extracted transistors, absolute error | at most 10 |  | % |  |  |  | not measured |
| LOW access time of the model against the extracted transistors, absolute error | at most 10 |  | % |  |  |  | not measured |
| self-checking bench around the model: failed checks | at most 0 |  |  |  |  |  | not measured |
| reset test: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| sequencer through the stock OpenROAD flow: routing violations | at most 0 |  |  |  |  |  | not measured |
| worst setup or hold slack at the slow corners | at least 0 |  | ns |  |  |  | not measured |
| worst setup or hold slack at the fast corner | at least 0 |  | ns |  |  |  | not measured |
| FAST mode: each word written with its own address and that address's complement, all 16 first, then all read back; bits read right, of 256 | at least 256 | 256 | bits | tt | 256 | 256 | met on the schematic |
| FAST read access at ff, 1.98 V, 0 C: every q edge of the farthest word found, within the access limit | at most 5 | 1.6069 | ns | ff temp=0 vdd=1.98 | 1.6069 | 1.6069 | met on the schematic |
| nfet saturation current at tt against the bench's typical figure | at least 0.99, at most 1.01 | 0.99999 |  | tt temp=27 vdd=1.8 | 0.99999 | 0.99999 | met |
| snfp at 1.8 V, 27 C: pfet over nfet saturation current, each against tt | at least 1.05 | 1.2352 |  | snfp temp=27 vdd=1.8 | 1.2352 | 1.2352 | met |
| fnsp at 1.8 V, 27 C: pfet over nfet saturation current, each against tt | at most 0.95 | 0.79769 |  | fnsp temp=27 vdd=1.8 | 0.79769 | 0.79769 | met |
| ss at 1.8 V, 27 C: the faster of nfet and pfet saturation current, against tt | at most 0.95 | 0.85577 |  | ss temp=27 vdd=1.8 | 0.85577 | 0.85577 | met |
| ff at 1.8 V, 27 C: the slower of nfet and pfet saturation current, against tt | at least 1.03 | 1.0684 |  | ff temp=27 vdd=1.8 | 1.0684 | 1.0684 | met |
| FAST write and read, supply from vdd to vlow with the clock stopped, LOW idle clock and reads; q bits right at five samples, of 80 | at least 80 | 80 | bits | tt | 80 | 80 | met on the schematic |

Verdict of that run: SIGNOFF OPEN (0 failures outside `signoff/pending`), exit 0. The project rows added with the
design review's and second review's cases are in the table's last eight lines: address_fast_tt (second review, case 2),
access_ff_races (DR2), corners_tt, corners_ss, corners_ff, corners_snfp, corners_fnsp (DR6) and mode_change (DR3, run at
tt, ss, ff, snfp and fnsp: 80 of 80 bits at each). Open and unmet, all in `signoff/pending`: read_energy (2.23 pJ
against 2 pJ), the model and logic rows (not built yet), and the stretch row access_low_8ns (9.95 ns at ss, 0 C, 1.25 V
against 8 ns). The stretch row pattern_low_1v2 was missed at ff (448 bits at 1.2 V) in an
earlier CI run, made before sae was taken from rdone alone (doc/notes/sae-runt-ss.md); in this run it was met at all
five corners (512 bits each). No run was made to show which change mended it.

Block figures from single-bench runs while designing (`signoff sim signoff/baum.toml BENCH --corner C`, schematic,
2026-12-25), not from the CI run:

| figure | value | run |
|---|---|---|
| read stack sigma(Iread)/Iread, model against Monte Carlo (200 samples, tt, 1.3 V) | 1.95 % model, 1.92 % Monte Carlo, 20.0 uA | `tclsh model/stack_sigma.tcl --mc` (model and schematic Monte Carlo); the first cut's stack (RPG 0.6/0.15, RPD 0.42/0.5) gave 5.39 % |
| C_rbl, read bitline load by charge | 21.7 fF (budget 20 fF, listed) | unit_replica, tt |
| replica rule, C_rep / (Nr C_rbl) against the rule | 1.67 against 1.57 FAST, 1.88 against 1.73 LOW (typical MIM, before the last MIM resize) | unit_replica, tt |
| rd to far-end RWL; R7 release after a real WWL at 0.1 vdd | 0.58 ns; 0.30 ns | unit_rowdec, tt |
| old row's peak when the address moves with rd (DR11) | 0.17 mV | unit_rowdec, fnsp (before the rdone cut of wl_en) |
| rd to far-end RWL at ss 0 C, ff 0 C | 0.90 ns, 0.43 ns | unit_rowdec (before the rdone cut of wl_en and the L = 0.18 driver pfets) |

![sigma/I against the size ratio](doc/stack_sigma.png)

The sizing sweep (model, tt, 1.3 V, constant 20 uA): sigma(Iread)/Iread against (W/L)_PD/(W/L)_PG for each pair of
lengths; the pick is the least within the area, leakage and C_rbl budgets (`make sizing`).

### Bench run times (DR10)

CI's budget is 200 core-minutes summed over everything `.ci/run` runs, at the speed of the machine that ran the first
cut's CI, with 30 minutes on 8 cores as the aim (design review RV1, RV7). The table is the plan for the next CI run;
that run fills in the measured times. DR10 stays open: the plan is over the budget, by the pattern and mode-change
runs, for which no setting was found that keeps their figures (doc/notes/ci-budget.md).

A planned minute is a run measured on another machine (2026-12-25, schematic, `signoff sim` or a copy of its deck;
doc/notes/ci-budget.md) divided by 1.15, the ratio of that machine's pattern_fast run at tt (8.50 minutes) to the mean
pattern_fast run of the first cut's CI (7.4 minutes). Benches without a lever keep the first cut's CI figures. Peak memory is the largest resident
size of one ngspice run.

| bench | runs | first cut (CI of c91fb09), core-min | planned, min a run | planned, core-min | peak memory, GB | planned from |
|---|---|---|---|---|---|---|
| pattern_low (5 corners at vlow, 5 at 1.2 V) | 10 | 94.9 | 9.5 | 95 | 3.1 | first cut |
| pattern_fast (5 corners) | 5 | 37.0 | 7.4 | 37 | 3.1 | first cut |
| mode_change (5 corners) | 5 | 34.8 | 7.0 | 35 | 3.1 | first cut |
| access_fast (5 corners, 0 and 70 C; access_ff_races) | 11 | 87.4 | 1.9 | 21 | 3.1 | the 11 runs: 23.8 min in all |
| access_low (5 corners, 0 and 70 C) | 10 | 46.1 | 2.25 | 22.5 | 3.1 | the 10 runs of the row: 25.9 min in all |
| energy | 1 | 13.6 | 2.5 | 2.5 | 3.1 | tt, 1.3 V: 2.93 min |
| standby | 1 | 7.5 | 7.5 | 7.5 | 3.1 | first cut |
| address_fast | 1 | 4.0 | 4.0 | 4.0 | 3.1 | first cut |
| hold (300 mismatch samples, DC) | 300 | 3.1 | 0.01 | 3.1 | 0.1 | first cut |
| read_stack (200 mismatch samples, DC) | 200 | 0.7 | under 0.01 | 0.7 | 0.1 | first cut |
| corners (5 corners, DC) | 5 | under 0.1 | under 0.1 | 0.1 | 0.1 | first cut |
| builds and tcltest suites | | | | 0.1 | | 3 s on that machine |
| today's CI | | about 330 | | 229 | | |
| mismatch rows (to come) | | | | 15 | | the plan's estimate |
| drawn column's configuration (to come) | 10 | | 1 | 10 | | assumed |
| planted faults (to come), on short benches only | | | | 10 | | assumed |
| model: block runs and its access runs, 5 corners, both modes (to come) | 10 + block runs | | 2.0 | 27 | 3.1 | the access runs above, 7 for block runs (assumed) |
| sequencer flow (to come) | 1 | | 5 | 5 | | the plan's estimate |
| all of CI | | | | 296 | | budget 200 |

signoff starts the runs in the order of the rows, the locked rows first, so the pattern rows start first; mode_change
leads the project's rows. A whole-macro transient peaks at 3.14 GB, set by the netlist and not by what the bench
saves, so `make test` runs as many at a time as memory allows (six on a 23 GB machine). At six at a time the plan is
about 40 minutes of simulation on 8 cores today, and about 50 with the parts to come.

## Sign-off

The project's sign-off is `signoff`, a tool installed on the build machine that this project needs. CI runs `signoff
run` on each configuration of `signoff/`: `baum.toml` (kind models: every locked row of the specification and the
project's rows on the whole macro and the short benches, with the drawn column extracted), `column.toml` (kind analog:
the drawn column alone, its DRC, LVS and extraction, and the locked row column_rw) and `caplow.toml` (kind models: the
LOW read of a 4-sigma cell and the replica rule at ss, snfp and fnsp with the kit's MIM at its low limit). The last line
of each run is its verdict, and only **SIGNOFF PASS** is signed off. While rows are open the verdict is SIGNOFF OPEN:
everything not met or not built yet stands in `signoff/pending`, which CI prints.

## Setting up and running

The machine needs the SKY130 kit under `$PDK_ROOT` (sky130A), xschem, ngspice, Magic, Yosys, Icarus Verilog, tclsh and
`signoff`; `.ci/run` installs the Debian packages it uses and stops with a message naming anything missing.

    bash .ci/run          # set up and run all that CI runs: builds, tcltest suites, sequencer bench, every signoff run
    make sim              # the main job while working: pattern and access in both modes at typical

Other targets: `make netlists` (xschem leaf cells to build/), `make synth` (the sequencer), `make layout` (the column in
Magic, build/layout/column.mag and .gds), `make layout-png` (doc/column_layout.png), `make tcltest`, `make rtlcheck`,
`make sizing` (the read-stack sweep and doc/stack_sigma.png; needs gnuplot), `make stim` (bench stimulus), `make
crossings` (each block's shortest bench at the crossings of the ranges, outside CI; doc/notes/crossings.md). One bench
at one corner: `signoff sim signoff/baum.toml BENCH --corner tt`.

## Documents

`doc/design_review.rst` is the review table: every finding of the design review of the plan (DR1 to DR12), the second
review (cases 1 to 6), the later reviews (RV1 to RV12) and the project's own runs, with its severity, fix and the run
that covers it. `doc/notes/` holds a short note on each design failure met, with its cause and fix.

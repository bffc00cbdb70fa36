# BAUM datasheet

BAUM is a 256-bit SRAM hard macro on SKY130 (sky130A), organised as 16 words of 16 bits. It is meant for the always-on
retention domain of a low-power microcontroller. It has one port and one clock, and runs in two supply ranges that the
pin `mode` selects: FAST (1.62 to 1.98 V) and LOW (1.25 to 1.35 V), from 0 to 70 C.

The bitcell is an 8T cell. Its 6T core is written through the write wordline (WWL) and a pair of write bitlines, and it
is read through a separate two-transistor stack, the read pass gate (RPG) and the read pull-down (RPD), onto a
single-ended read bitline. Because writing does not constrain this stack, we sized it for the least spread of read
current. The effective-stack-variability model (Venugopalan et al., "SRAM Read Current Variability and its Dependence
on Transistor Statistics", IEEE Custom Integrated Circuits Conference 2013, Table 1 and Sections II to IV) picks a
pull-down-to-pass-gate ratio of 0.25 with a 1 um pull-down (RPG 0.78/0.35, RPD 0.56/1.0). A Monte Carlo run of
the schematic at that size agrees with the model's sigma(Iread)/Iread.

Reads are self-timed. A replica bitline with two replica cells, whose load a MIM tap raises in LOW mode, fires `rdone`
late enough for a cell 4 sigma weak in read current, and `rdone` ends the read. Each of the 16 columns holds 16
bitcells, a PMOS precharge, a write driver and a skewed-inverter sense with a level output latch. A
NAND-NOR row decoder drives the read and write wordlines, and a sequencer synthesised to the kit's standard cells
registers the inputs and orders precharge, wordline and sense.

Every electrical figure here is from ngspice on transistors. The critical column is drawn, and the testbenches that
hold it simulate its extraction (capacitance only). The sequencer's kit cells are simulated as their extractions from
the kit's layouts, also capacitance only. Every other block is a schematic with estimated wire loads. The macro as a
whole is not drawn yet.

## Pins

| pin | direction | function |
|---|---|---|
| clk | input | a rising edge starts an access, and its high phase times a write |
| rst_n | input | asynchronous reset, active low, which puts the sequencer idle and mode_q at LOW |
| ce | input | access enable, sampled at the rising edge of clk |
| we | input | 1 for a write, 0 for a read, sampled at the rising edge of clk |
| mode | input | 1 for FAST, 0 for LOW, taken in only on a clock with ce = 0 |
| a0 to a3 | input | word address, registered at the rising edge of clk |
| d0 to d15 | input | write data, registered at the rising edge of clk |
| q0 to q15 | output | read data, which changes only during a read's sae pulse and holds otherwise |
| vdd | supply | array, periphery and every driver of the core |
| vddc | supply | the sequencer's logic alone |
| vss | ground | |

In use vdd and vddc are tied together. They are separate pins so that a testbench can leave the sequencer out of the
energy and leakage figures.

## Modes and supplies

| mode | pin mode | supply (vdd, vddc) | temperature | clock period in the testbenches | read access, limit |
|---|---|---|---|---|---|
| FAST | 1 | 1.62 to 1.98 V | 0 to 70 C | 7.6 ns (pattern), 10 ns (the others), 50 % duty | 5 ns at 1.62 V |
| LOW | 0 | 1.25 to 1.35 V | 0 to 70 C | 20 ns, 50 % duty | 12 ns at 1.25 V |

In LOW mode the replica's MIM tap is grounded at its plate, which adds load to the replica bitline so that `rdone`
keeps its margin at the larger read-current spread of the low supply. In FAST mode the plate is precharged to vdd with
the replica bitline and follows it down, so the tap adds no load.

Reset selects LOW. LOW timing at a FAST supply is only slower, while FAST timing at a LOW supply is outside the
specification. The supply and the mode must therefore change in this order:

1. Finish the last access and stop the clock. The data and q are held.
2. Move vdd and vddc to the new range with the clock stopped.
3. Give one idle clock (ce = 0) with `mode` at the new value. mode_q takes it on that edge, and the replica's tap
   switches while no access is running.
4. Start accessing.

The mode_change testbench runs this sequence from FAST to LOW at every corner (a FAST write and read, the supply moved
from vdd to vlow over 100 ns with the clock stopped, an idle clock in LOW and two reads) and checks q at five points.

## Operation

### Read

A read is a rising clock edge with ce = 1 and we = 0. The sequencer's flops take the address and set `rd`. The column
precharge turns off at once, and the wordline enable follows two gate delays after the address flops so that a stale
select cannot pulse. The selected read wordline and the replica's wordline rise together. A cell with q high
discharges the read bitline through RPG and RPD, and a cell with q low leaves it precharged. When the replica bitline
reaches its detector's trip point, `rdone` rises. The control block makes a pulse on `sae` from `rdone` alone, its width
set by a delay line inside the block, and the 16 output latches are open while `sae` is high, so q takes the sense
outputs during the pulse and holds them after it. `rdone` also clears `rd`, the wordlines fall, and the precharge comes
back on only after `sae` has fallen and the dummy row's far end is low.

The read ends on `rdone`, not on the clock, so a longer clock cycle leaves the read unchanged. The outputs q0 to q15
change only during a read's sae pulse, and only where the word read differs from the one on q, and they hold their
value until the next read, through idle cycles, writes, a stopped clock and a mode change. A read of the word that q
already holds leaves q still. After power-up q is undefined until the first read.

### Write

A write is a rising clock edge with ce = 1 and we = 1. The sequencer registers the address and data and raises `wr`
for the high phase of the clock. The write drivers turn on first and the selected write wordline rises two gate delays
later. When clk falls, `wr` and the write wordline fall, and the drivers release only after the dummy row's far end is
below 0.1 of the supply. The high phase of the clock is the write pulse, so its width sets how long the cell is
written. A write leaves q unchanged.

### Timing in the testbenches

Every input pin is driven by a sky130_fd_sc_hd__buf_2 with 150 ps edges, and every q pin drives a sky130_fd_sc_hd__inv_1
input and 10 fF of wire. The inputs change on the falling clock edge, half a period before the rising edge that samples
them. The results below hold for the periods in the table of modes. The setup and hold times of the inputs and the
shortest clock high phase for a write have not been measured yet.

The minimum cycle is the shortest clock period at which the pattern testbench (a checkerboard and its inverse written
to all 16 words and read back, 50 % duty) reads every bit, found by bisection at ss and snfp, the corners where the
read's recovery is slowest (`make min-cycle`, drawn column and the sequencer's kit cells extracted, 2026-12-27;
doc/curves/min_cycle.csv):

| mode | ss, 0 C | snfp, 0 C | testbench cycle |
|---|---|---|---|
| FAST, 1.62 V | 6.8 ns (6.4 ns fails) | 5.2 ns or less | 7.6 ns |
| LOW, 1.25 V | 18 ns (17 ns fails) | 13 ns or less | 20 ns |

The pattern rows run at the testbench cycles, 12 % (FAST) and 11 % (LOW) above the minimum at ss. FAST's cycle is a
multiple of 0.4 ns, where the testbenches' 0.2 ns step bound lands on every clock edge. The cycle is set by the
read's recovery, not by its access: rdone falls only once the precharge has restored the replica bitline, and a clock
edge that comes before that finds rd's flop still cleared, so that read is dropped and q keeps the last word.

Read access is the time from clk at the pin crossing half the supply to the last q crossing half the supply, on the
farthest word (row 15), with every bit toggling in both directions. At the slowest corner it splits into these stages
(first read with rising q, from the access runs of the CI run of e30af51, column and the sequencer's kit cells
extracted):

| stage | FAST, ss, 70 C, 1.62 V | LOW, ss, 0 C, 1.25 V |
|---|---|---|
| clk to rd (flops, clock buffer) | 1.06 ns | 3.66 ns |
| rd to rwl15 (wordline enable, predecoder, driver) | 0.86 ns | 2.48 ns |
| rwl15 to rdone (replica bitline, detector) | 1.77 ns | 3.66 ns |
| rdone to sae to q | 0.62 ns | 1.68 ns |
| read access (worst edge) | 4.31 ns (limit 5 ns) | 11.47 ns (limit 12 ns) |

The level latch is open while sae is high and its loop closes through the q driver, so q follows the sense as soon
as sae rises. The sae pulse at those two points is 1.21 and 3.05 ns wide, 3.1 and 3.0 times the latch's capture time
(sae's rise to q at half the supply).

## Timed model

`model/baum_model.sv` is a SystemVerilog model of the macro for system simulation. It has the macro's pins (the
supplies aside) and instantiates the real sequencer, so reset, mode and the read and write pulses behave as in the
netlist. A read changes q at the clock edge plus four stages, each a parameter per mode (clk to rd, rd to the far
read wordline, the wordline to rdone, rdone to sae to q), and q holds until the next read's sae. The model keeps the
rd and rdone handshake of the transistors, so a read whose rd is cleared before rdone is lost, as it would be in the
macro. Energies per read and per write and the standby current of each mode are parameters too, and the model prints
their sum at the end of a run.

Outside the specification's use q goes to X and the model prints why:

- a change of `mode` on a clock with ce = 1,
- a read of a word never written since power-up,
- FAST mode with the parameter SUPPLY_V below 1.62 V.

The parameters default to the budget of the BAUM architecture, section 5. For one corner, pass the set that the model
bench measured there (table below). The model bench runs the read path (the sequencer, ctl, rowdec and replica around
one drawn column, with the other 15 columns as loads) at the corner, sets the model's parameters from it, and holds the
model's access to the macro's own access at that corner in both modes.

The parameter sets of the CI run of e30af51, 2026-12-27 (model, from the read path's block run with the column and the
sequencer's kit cells extracted, at each corner's own supply and temperature; energies less leakage, with the sequencer
left out):

| corner | mode | clk to rd | rd to far RWL | RWL to rdone | rdone to sae | sae to q | read energy | write energy | standby |
|---|---|---|---|---|---|---|---|---|---|
| tt | FAST | 0.66 ns | 0.54 ns | 1.05 ns | 0.12 ns | 0.23 ns | 4.33 pJ | 2.74 pJ | 0.017 uA |
| tt | LOW | 1.63 ns | 1.37 ns | 2.34 ns | 0.29 ns | 0.53 ns | 2.21 pJ | 1.82 pJ | 0.013 uA |
| ss | FAST | 1.15 ns | 0.84 ns | 1.63 ns | 0.18 ns | 0.36 ns | 3.49 pJ | 2.21 pJ | 0.014 uA |
| ss | LOW | 3.64 ns | 2.36 ns | 3.79 ns | 0.47 ns | 0.93 ns | 2.04 pJ | 1.30 pJ | 0.008 uA |
| ff | FAST | 0.49 ns | 0.39 ns | 0.77 ns | 0.09 ns | 0.16 ns | 5.31 pJ | 3.96 pJ | 0.065 uA |
| ff | LOW | 0.99 ns | 0.91 ns | 1.59 ns | 0.20 ns | 0.34 ns | 2.40 pJ | 1.73 pJ | 0.029 uA |
| snfp | FAST | 0.81 ns | 0.70 ns | 1.29 ns | 0.14 ns | 0.30 ns | 3.56 pJ | 2.25 pJ | 0.014 uA |
| snfp | LOW | 1.87 ns | 1.60 ns | 2.67 ns | 0.32 ns | 0.72 ns | 2.44 pJ | 1.52 pJ | 0.008 uA |
| fnsp | FAST | 0.84 ns | 0.69 ns | 1.50 ns | 0.16 ns | 0.27 ns | 3.45 pJ | 2.47 pJ | 0.025 uA |
| fnsp | LOW | 1.97 ns | 1.50 ns | 2.97 ns | 0.34 ns | 0.53 ns | 2.02 pJ | 1.26 pJ | 0.015 uA |

With these sets the model's access lies 1.9 to 2.6 % under the macro's own access runs at every corner (rows
model_fast and model_low, limit 10 %).

The standby column is the read path's current with the clock stopped after the last read, over one period that
begins 8 periods after the schedule, when the column's unwritten cells have left their metastable start
(doc/notes/model-standby-window.md). The leakage row, with the clock stopped and every word written, is the figure to
use for standby.

## Results

The table gives the figures of the CI run of e30af51 (2026-12-27), `signoff run` on every configuration. The limits are the specification's,
and the sense and latch rows are the project's own (rule R4 of the BAUM architecture). "Extracted column" means the
drawn column's extraction inside the macro or the short testbench, with the sequencer's kit cells extracted wherever
the testbench holds the sequencer, and every other block as its schematic.

| figure | condition | limit | result | worst at | netlist |
|---|---|---|---|---|---|
| FAST read access, clock to data | 1.62 V, 0 and 70 C, every corner | at most 5 ns | 4.31 ns | ss, 70 C | extracted column |
| LOW read access, clock to data | 1.25 V, 0 and 70 C, every corner | at most 12 ns | 11.47 ns | ss, 0 C | extracted column |
| LOW read access, stretch | 1.25 V, 0 and 70 C, every corner | at most 8 ns | 11.47 ns, missed | ss, 0 C | extracted column |
| FAST read access at the fastest corner | ff, 1.98 V, 0 C | at most 5 ns | 1.82 ns | ff | extracted column |
| sae's peak at column 0, FAST and LOW | every corner, 0 and 70 C, and ff at 1.98 V, 0 C | at least 0.9 of the supply | 1.02, 1.03 | fnsp, 70 C; ss, 70 C | extracted column |
| sae's width over the latch's capture time, FAST and LOW | every corner, 0 and 70 C, and ff at 1.98 V, 0 C | at least 2 | 2.84, 2.65 | snfp, 0 C | extracted column |
| q's move on a read of the word already on q, FAST and LOW | every corner | at most 0.1 of the supply | 0.005, 0.005 | ss; fnsp | extracted column |
| model access time against the transistors, FAST | every corner | within 10 % | 2.35 % | tt | model against the extracted column |
| model access time against the transistors, LOW | every corner | within 10 % | 2.59 % | tt | model against the extracted column |
| read-stack sigma(Iread)/Iread | 1.3 V, tt, 27 C, 200 samples | at most 6 % | 1.93 % | tt | schematic Monte Carlo |
| read-stack model against Monte Carlo | tt, 1.3 V, the pick and two neighbours, 2 sets of 200 samples | within 10 % | 6.2 % | tt, the pick | model and schematic Monte Carlo |
| hold noise margin | 1.25 V, lowest of 30 samples, every corner, 0 and 70 C | at least 150 mV | 307.5 mV | fnsp, 0 C | schematic |
| standby leakage, clock stopped, sequencer excluded | ff, 70 C, 1.35 V | at most 2 uA | 0.096 uA | ff | extracted column |
| read energy of a 16-bit word, sequencer excluded | tt, 1.3 V | at most 2 pJ | 2.36 pJ, missed | tt | extracted column |
| checkerboard and inverse, FAST | every corner, at 7.6 ns | 512 of 512 bits | 512 | | extracted column |
| checkerboard and inverse, LOW | every corner, at 20 ns | 512 of 512 bits | 512 | | extracted column |
| checkerboard and inverse, LOW at 1.2 V, stretch | every corner, at 20 ns | 512 of 512 bits | 352, missed | ss | extracted column |
| every word its own address, FAST | tt | 256 of 256 bits | 256 | | extracted column |
| mode change with data held | every corner | 80 of 80 bits | 80 | | extracted column |
| read of a cell 4 sigma weak in read current | both modes, every corner | 2 of 2 reads | 2 | | schematic column, extracted read-bitline wire |
| the model's replica margin, FAST and LOW | every corner | above 0 ns | 0.21 ns, 0.50 ns | ff | model from a block run, extracted column |
| rule R2: the replica's wordline after the farthest real one | both modes, every corner | after it | 15 ps | ff, FAST | schematic column, extracted read-bitline wire |
| write of a cell 3 sigma weak for writing | fnsp and ff, both modes | 2 of 2 reads | 2 | | schematic column, extracted read-bitline wire |
| write margin against a full-strength cell | 20 samples, every corner, 1.25 and 1.62 V | at least 0 of the supply | 0.062 | snfp, 1.25 V | schematic |
| replica rule margin, FAST and LOW | ss, snfp and fnsp with res and cap low | at least 0 % | 5.33 %, 5.90 % | snfp | extracted column |
| the drawn column alone, checkerboard and inverse | every corner, 1.25 V LOW and 1.98 V FAST | 32 of 32 bits | 32 | | extracted column |
| sequencer: self-checking testbench around the model | both modes | no failure | 0 failures | | model around the RTL |
| sequencer: unknown outputs after reset | from power-up X | none | 0 | | synthesised netlist |
| sequencer: routing violations in the stock flow | sky130hd | none | 0 | | routed design |
| sequencer: worst slack at the slow corners | ss_100C_1v60 at 10 ns, ss_n40C_1v28 at 20 ns, 5 % derate | at least 0 | 0.47 ns | ss_100C_1v60, hold | routed design |
| sequencer: worst slack at the fast corner | ff_n40C_1v95 at 10 ns, 5 % derate | at least 0 | 0.12 ns | hold | routed design |

The drawn column is free of DRC errors in the kit's KLayout deck and in Magic's full rules, and matches its schematic in
netgen.

One row misses its limit and stands open, and so do two stretch rows. The read energy is 0.36 pJ over its limit
after seven attempts, as the next section explains. The LOW access stretch of 8 ns is missed by 3.5 ns. A later input
stage that decodes the address while the clock is low is planned for it. At 1.2 V, below LOW's range, the pattern at
20 ns reads 352 of 512 bits at ss, 0 C, because there the read's recovery outlasts the 20 ns cycle and reads are
dropped (doc/notes/pattern-low-1v2-recovery.md).

## Energy and leakage

The read energy is that of one 16-bit word with every bitline discharging and every q rising, from the vdd charge over
the read's cycle less a cycle's leakage, with the sequencer on vddc left out. The energy testbench runs in LOW mode
only, at a 20 ns period.

| supply | read energy, tt, 27 C |
|---|---|
| 1.25 V | 2.17 pJ |
| 1.30 V | 2.36 pJ |
| 1.35 V | 2.55 pJ |

These are the `make curve-energy` runs of 2026-12-27 on the present design (column and the sequencer's kit cells
extracted), which give the CI run's 2.36 pJ at 1.3 V. The energy follows the square of the supply, with about 1.39 pF switched in a read.

The model bench gives the energy per read and per write in both modes at every corner, from its block run of the read
path (the periphery's charge plus 16 times one column's, less leakage; table in the section on the timed model). At
tt they are:

| mode and supply | read | write |
|---|---|---|
| FAST, 1.8 V | 4.33 pJ | 2.74 pJ |
| LOW, 1.3 V | 2.21 pJ | 1.82 pJ |

The block run's LOW read, 2.21 pJ, lies 6 % under the energy testbench's 2.36 pJ on the whole macro.

The energy testbench splits the read's charge into four phases. At 1.3 V (CI run of e30af51, column extracted) they are:

| phase | from | to | charge |
|---|---|---|---|
| decode | 0.5 ns before the clock edge | rwl15 at half the supply | 0.20 pC |
| bitlines | rwl15 | rdone | 0.22 pC |
| sense | rdone | the last q | 0.43 pC |
| restore | the last q | the end of the cycle | 0.97 pC |

The read energy is 0.36 pJ over its limit. Split by block (`make energy-split`, 2026-12-27, column and the sequencer's
kit cells extracted), the
read's 1.81 pC goes to the read bitlines' precharge (0.48 pC, 16 bitlines of 21.7 fF at full swing), the q drivers
into the testbench's q loads (0.38 pC), ctl with its lines across the columns (0.38 pC), the row decoder with both
wordlines of a read (0.30 pC), the replica (0.15 pC) and the sense's skewed inverters and latches (0.12 pC). Four
attempts on the sense of this design took it from 3.07 pJ to its present figure (doc/notes/read-energy.md). What is left is set by
the full-swing read bitline, which the replica rule needs while it times for a cell 4 sigma weak, by the testbench's
q loads, and by the two wordlines of a read.

The standby leakage of the results table is the worst of three fills (all zeros, all ones and the checkerboard) with
the clock stopped: 0.096 uA at ff, 70 C, 1.35 V, against 0.145 uA for a 16 by 16 register file of the kit's hd
flip-flops under the same schedule (BAUM design review, RV12). The bitcell holds only nfet_01v8 and pfet_01v8 devices;
its pull-ups are 0.30 um long, where an off pfet_01v8 leaks half of what the earlier high-VT pull-up did
(doc/notes/bitcell-pullups.md). The write path's line drivers are high-VT devices, and a pfet that turns on when the write
enable falls recharges the write driver's shared foot, so that the foot no longer draws charge from the write
bitlines for tens of nanoseconds after a write (doc/notes/standby-write-foot.md).

## Checks that do not apply

The specification asks for each feedback amplifier's stability and each self-biased block's start-up. BAUM has
neither. The sense is an open-loop skewed inverter followed by a latch, the self-timing loop is a one-shot that every
read closes (the pattern rows show it at every corner), and no block is biased from its own output, so there is no
loop gain to hold and no bias point to start.

## Area

| item | area | source |
|---|---|---|
| bitcell | 14.34 um2 (4.845 by 2.96 um) | drawn |
| column (16 bitcells, precharge, write driver, sense) | 305.72 um2 (4.85 by 63.04 um) | drawn, signoff's column.area_um2 |
| macro | not drawn | |

The row decoder, the replica, the control and the sequencer are not drawn, so the macro has no area yet. The 16 columns
side by side would take 77.6 by 63.0 um (4,892 um2) before those blocks are added. The periphery under the array is
15.4 um long, against 23.3 um with the edge-triggered latch.

## Curves

![sigma/I against the size ratio](stack_sigma.png)

The read stack's sigma(Iread)/Iread against the geometric ratio (W/L)_PD/(W/L)_PG, for each pair of lengths, at a
constant read current of 20 uA. The pick is the least value within the cell's area, leakage and read-bitline budgets.
Run: `make sizing` (model, tt, 1.3 V), plot of 2026-12-26.

![model and Monte Carlo against the size ratio](stack_sigma_mc.png)

The model's line at the pick's lengths (RPG L = 0.35 um, RPD L = 1.0 um) with Monte Carlo points at the pick and at
the sizes either side of it in the ratio, 200 samples each. Run: `make curves-sigma` (model, and schematic Monte Carlo
of kit devices, seed 1, tt, 1.3 V), 2026-12-26.

![read access against supply](access_supply.png)

Read access against supply in both modes, at tt (27 C) and at ss at the worse temperature of each mode (70 C in FAST,
0 C in LOW). Run: `make curve-access` (the four `signoff sim` commands printed under the plot), 2026-12-27, column
and the sequencer's kit cells extracted. The points are in doc/curves/access_supply.csv.

![read energy against supply](read_energy_supply.png)

Read energy of a 16-bit word against supply in LOW mode at tt. Run: `make curve-energy` (`signoff sim
signoff/baum.toml energy --corner tt --at vlow=1.25,1.3,1.35 --at temp=27`), 2026-12-27, column and the sequencer's kit cells extracted. The points
are in doc/curves/read_energy_supply.csv.

![the drawn column](column_layout.png)

The drawn column, turned on its side, with the periphery (sense, write driver and precharge) at the left and the 16
bitcells in mirrored pairs to the right, row 0 next to the periphery and row 15 at the far end. Run: `make layout-png` (the GDS that Magic writes from the layout script),
2026-12-27, drawn layout.

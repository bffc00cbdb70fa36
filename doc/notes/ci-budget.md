# CI over its budget: the levers tried

**Seen:** the CI run of the first cut (commit c91fb09) took 58 minutes on 8 cores and about 330 core-minutes of
ngspice. The budget is 200 core-minutes summed over everything CI runs, at the speed of the machine that ran that CI,
with 30 minutes on 8 cores as the aim (design review RV1, RV7). The whole-macro transients must come down to about 120
core-minutes, since the mismatch rows, the drawn column, the planted faults, the model's runs and the flow take the
rest.

## How the runs were timed

Every run below is one ngspice process on one core, made on another machine than CI's on 2026-12-25 from commit
c46ccff (hvt pull-ups in the bitcell) on, schematic, while other runs shared that machine. The time is the process's
wall-clock time (`/usr/bin/time -v`, which also gives the peak memory). A run of `signoff sim` is named by its bench and
corner. A "copy" is the deck that signoff wrote for such a run (run.sp, with its cells.spice and .spiceinit), changed
in the one line named and run by plain ngspice as signoff runs it, so that only that line differs.

That machine is slower than the one that ran the first cut's CI: `signoff sim signoff/baum.toml pattern_fast --corner
tt` took 8.50 minutes there against the first cut's mean pattern_fast run of 7.4 minutes, so its minutes are divided
by 1.15 to give the budget's minutes.

## Kept

**Access and energy benches: truncation-error control in place of a small step bound.** The step bound of access_fast
and energy (10 ps) and of access_low (40 ps) stood in for the "timestep too small" of a 20 ps bound, whose cause is now
found (doc/notes/tran-last-step.md). The benches now run with a 0.2 ns bound and a tighter truncation-error tolerance
than ngspice's default trtol of 7, which lets the steps grow across the read's edges: trtol = 1 in access_fast and
energy, 0.5 in access_low, whose slower edges need it.

| run (copy of) | bound, options | minutes | t_access_ns | t_clk_rd_ns | t_rd_rwl_ns | t_sae_q_ns |
|---|---|---|---|---|---|---|
| access_fast, ss, 70 C, 1.62 V | 10 ps (first cut, `signoff sim`) | 8.73 | 3.8352 | 0.7229 | 0.8571 | 0.3688 |
| | 0.2 ns | 1.61 | 4.0478 | 0.7780 | 0.9401 | 0.4312 |
| | 50 ps | 2.81 | 3.8573 | 0.7274 | 0.8626 | 0.3700 |
| | 0.2 ns, trtol = 1 (kept) | 2.25 | 3.8404 | 0.7271 | 0.8630 | 0.3710 |
| | 0.2 ns, trtol = 0.5 | 2.34 | 3.8317 | 0.7226 | 0.8563 | 0.3716 |
| access_low, ss, 0 C, 1.25 V | 40 ps (first cut, `signoff sim`) | 5.08 | 9.9483 | 2.4195 | 2.4507 | 0.9444 |
| | 10 ps | 23.67 | 9.9465 | 2.4207 | 2.4491 | 0.9441 |
| | 0.2 ns | 2.01 | 10.0746 | 2.4194 | 2.4954 | 0.9606 |
| | 0.2 ns, trtol = 1 | 2.70 | 10.0026 | 2.4250 | 2.4719 | 0.9451 |
| | 0.1 ns, trtol = 1 | 2.67 | 9.9739 | 2.4260 | 2.4592 | 0.9481 |
| | 0.2 ns, trtol = 0.5 (kept) | 2.45 | 9.9624 | 2.4279 | 2.4568 | 0.9530 |

The first cut's CI gave 3.8328 ns and 9.9505 ns at these corners, before the hvt pull-ups. In FAST the kept setting
reads 5 ps (0.14 %) over the 10 ps bound at a quarter of its time; in LOW it reads 16 ps (0.16 %) over the 10 ps bound
at half the time of the 40 ps bound. sae's peak and width moved by under 0.01 vdd and 0.03 ns. FAST at trtol = 0.5 is as close (3.5 ps under) and
no faster on that machine, so access_fast keeps 1.

The energy bench at tt, 1.3 V, 180 ns (`signoff sim` as it stood, then a copy with the kept setting): e_read_pj 2.2264
with the 10 ps bound in 18.84 minutes, 2.2322 (0.26 % more) with trtol = 1 in 2.93 minutes. The charge of each phase
moved by under 5 fC (decode 0.1538 to 0.1550, bitlines 0.2118 to 0.2141, sense 0.3711 to 0.3708, restore 0.9769 to
0.9815 pC).

**Access benches: word 15 preset by .ic.** The access schedule wrote word 15 to 0 before its first read. That word
now starts stored, by .ic on the 16 cells' q and qb (typed out by benches/stim.tcl from patterns::preset), and the
bench runs the architecture's 2 writes and 3 reads in 90 ns instead of 100 (FAST). `signoff sim` of access_fast at ss,
70 C, 1.62 V with trtol = 1: 3.84044 ns in 2.64 minutes with the write, 3.84095 ns in 2.34 minutes with the preset.
`signoff sim` of access_low at ss, 0 C, 1.25 V with trtol = 0.5: 9.9624 ns (copy, with the write) and 9.9796 ns in
2.27 minutes with the preset, 17 ps more; at ff, 0 C, 1.98 V (access_ff_races) access_fast gave 1.6018 ns in 2.19
minutes with every one of its 32 edges found (the first cut's CI: 1.6069 ns).

Every run of the two rows (`signoff sim signoff/baum.toml access_fast` and `access_low`, each at its row's ten
conditions, 2026-12-25) found all its edges: access_fast 2.34 to 3.84 ns in 21.3 minutes, access_low 4.48 to 9.98 ns
in 25.9 minutes, against 2.34 to 3.83 and 4.49 to 9.95 ns in the first cut's CI.

**The delay script.** meas/delay.tcl reads the access benches' waveform table in place of their meas lines. On the
copies above it gave the meas lines' figures to 0.1 ps (t_access_ns 4.04782 and 10.0745 against 4.0478 and 10.0746);
it costs nothing measurable.

**Longest runs first.** signoff starts the runs in the order of the rows, the locked rows first (the pattern rows lead
them), then the project's rows in the order of signoff/baum.toml. mode_change, five runs of about 7 minutes, was the
last project row, so its runs ended CI alone; it is now the first.

**Pattern bench: trtol = 3 in place of 1.** pattern_fast took trtol = 1 for the latch fault of
doc/notes/pattern-latch-step.md, which made its five runs 105 core-minutes in the CI run of e1563a5. Four copies of its
tt run, started together on 2026-12-26 (`signoff sim signoff/baum.toml pattern_fast --corner tt` on copies of commit
3c36590 differing in the one line, column extracted, the machine shared with about four other runs), compared the
settings. The edge column gives the largest difference of a q edge (half the supply) against the trtol = 1 run, over
its 488 edges.

| setting | minutes | bits | q edges against trtol = 1 |
|---|---|---|---|
| 0.2 ns, trtol = 1 (as it was) | 24.7 | 512 | |
| 0.2 ns, trtol = 2 | 19.5 | 512 | 33 ps |
| 0.2 ns, trtol = 3 (kept) | 17.2 | 512 | 42 ps |
| 0.1 ns, default trtol | 16.3 | 512 | 119 ps |

trtol = 3 then read 512 of 512 at ss, ff, snfp and fnsp too (14.8 to 17.5 minutes each, same copies, same day). The
0.1 ns bound at the default is a little faster but moves the edges three times as far and leaves the latch's capture
to the bound alone, so it was not kept.

The same change on address_fast, which runs at tt only: its tt run took 13.0 minutes at trtol = 1 and 9.3 at
trtol = 3, side by side on 2026-12-26 (`signoff sim signoff/baum.toml address_fast --corner tt` on the two copies,
column extracted, with four other runs on the machine), 256 of 256 bits both. Kept.

## Dropped

**Energy: words 0 and 15 preset by .ic.** The same preset in the energy bench saves two of its nine cycles (about
0.6 core-minutes), but moved e_read_pj from 2.2322 to 2.2450 pJ at tt (trtol = 1 both), a read whose energy is over
its limit and being worked on; the bench keeps its writes.

**reltol = 3e-3 and bypass = 1 on the pattern benches.** A copy of pattern_fast at tt with `.options reltol=3e-3` took
8.04 minutes, and one with `.options bypass=1` 7.69 minutes, against 8.50. Both moved the figure: the `signoff sim` run
as it stands reads word 4 wrong in the checkerboard's first pass (0x0000 for 0xAAAA, 504 bits of 512), while both copies
read all 512 bits right. A copy to 240 ns with reltol = 1e-4 also reads word 4 right (0xAAAA), with sae rising 0.45 ns
after column 1's sense output, so the wrong read looks like an error of the default tolerance rather than a race; until
it is understood, no tolerance lever can be judged on the pattern benches, and these two would save 5 to 10 % only.
The earlier trials gave a 1 ns bound 11 % and gear integration 44 % more time; neither was repeated here.

**A 0.2 ns bound alone, or 50 ps, on the access benches.** See the table: 0.2 ns at the default trtol reads 0.21 ns
(5.5 %) late in FAST and 0.13 ns late in LOW; 50 ps costs 25 % more time than trtol = 1 for a figure 17 ps further off.

**trtol = 3 on mode_change.** Its tt run took 11.5 minutes at trtol = 1 and 11.2 at trtol = 3, side by side on
2026-12-26 (`signoff sim signoff/baum.toml mode_change --corner tt` on the two copies, column extracted), 80 of 80 bits
both; trtol = 3 also read 80 of 80 at ss, ff, snfp and fnsp. A saving of 3 % does not pay for a looser setting, so
mode_change keeps trtol = 1. Its time goes into the supply's 100 ns ramp and the LOW half, not into the read edges.

**A 0.4 ns bound on pattern_low.** pattern_low runs at the default trtol with a 0.2 ns bound. Its tt run (vlow 1.3 V)
took 15.2 minutes with 0.2 ns and 12.4 with 0.4 ns, side by side on 2026-12-26 (copies, `signoff sim
signoff/baum.toml pattern_low --corner tt`, column extracted), 512 of 512 bits both, but the q edges moved by up to 95
ps, and a longer step at the default trtol is the setting under which pattern_fast's latch missed a bit. An 18 % saving
on one bench is not worth that risk before the other corners are run, so it was not kept.

**Memory.** Every whole-macro run peaked at 3.13 to 3.14 GB: runs of 90 ns and of 670 ns, and a copy that saved 19
more vectors, alike. The peak is set by the netlist (the kit's device models and some 4,800 transistors), not by what a
bench saves, and the benches already save only the pins and the probes that their measures read. Eight runs need 25 GB, so on a 23 GB machine at most six run at
once, as the Makefile's JOBS already works out.

## What stays over

The kept levers take the access runs from 133 to about 44 core-minutes and energy from 13.6 to 2.5. The pattern
rows (15 runs, 132 core-minutes) and mode_change (5 runs, 35) keep their cost, so the whole-macro benches plan at
about 225 core-minutes against the 120 asked for, and all of CI at about 296 against 200; the README's table gives the
plan bench by bench. The pattern and mode-change runs alone are 167 core-minutes, so the budget is out of reach
until their cost per simulated cycle comes down, which no simulator setting has done without moving a figure.

The CI run of 98114fb (2026-12-26, six runs at a time on 8 cores) took 467 core-minutes, about 407 at the budget's
speed, and 82 minutes: pattern_low 171, pattern_fast 87, mode_change 56 (the README's bench table). Six whole-macro runs
side by side are each about a third slower than five were in the run of e1563a5, so the sum rose although trtol = 3
took pattern_fast from 105 to 87 and address_fast from 11.6 to 8.8 core-minutes. What remains is the cost of a
whole-macro step with the kit's device models, times the pattern benches' 670 and 1340 ns at a 0.2 ns bound. The
pattern rows' figures depend on every word and edge that they run, so their length stays, and no simulator setting
measured so far cuts the cost further without moving an edge; running fewer whole-macro runs at once would lower the
sum but lengthen CI.

## The CI runs of d781b2c and 3d24b53

The run of d781b2c took 67 minutes and 380 core-minutes on a faster machine, and the run of 3d24b53 (rule R2's load
on rrwl added) 71 minutes and 404 core-minutes (README, bench run times). The first cut's own pattern_fast deck ran
there in 6.8 minutes alone (a clone of c91fb09, `signoff sim -j 1 signoff/baum.toml pattern_fast --corner tt`,
2026-12-26, schematic), against that CI's mean pattern_fast run of 7.4 minutes, so the run of 3d24b53 is about 439
core-minutes at the budget's speed. The model bench, the model's replica margin with its fault, model_vs_mc and the
logic's benches took 49 of them. No new lever was tried in this part.

## Where a whole-macro run's time goes, and the options measured (2026-12-26, later)

A copy of the pattern_fast deck at tt (the run folder of the CI run of 3d24b53, stopped at 100 ns, with `rusage all`
after the run and the compatibility mode that signoff's runs select, `ngbehavior=hsa`) took 112 s alone. Reading the
kit's models and expanding the netlist took 11 s of it, the transient 101 s. Of the transient, loading the devices took
76 s, factoring the matrix 9.6 s and solving it 2.7 s. There were 4,779 Newton iterations over 1,042 time points, 4.6
a point, so each iteration loads the macro's 4,190 MOSFETs in about 16 ms. A longer copy (300 ns, writes and the
first reads) took about 96 points a write cycle and 110 a read cycle. The inputs' edges, the clock's rise and the
access hold about half of them, and the quiet rest of each cycle runs at the 0.2 ns bound.

So the cost is the kit's device evaluation times the number of Newton iterations, and the iterations scale with the
bench's length. These options were measured on copies that differ in one line, run side by side with other runs on the
machine (edges: the q edges at half the supply against the copy as it stands, over the 184 edges of 300 ns):

| option | run | time | iterations | q edges |
|---|---|---|---|---|
| as it stands (trtol = 3, 0.2 ns bound) | 300 ns | 336 s | 17,048 | |
| bypass = 1 | 300 ns | 281 s | 16,786 | 48 ps at most, 12 ps mean |
| bound 0.5 ns | 300 ns | 340 s | 15,927 | 45 ps at most, 21 ps mean |
| bound 1 ns | 300 ns | 337 s | 15,597 | 44 ps at most, 21 ps mean |
| abstol = 1e-10 | 100 ns | 118 s (117 s as it stands) | 4,771 (4,779) | |
| vntol = 1e-4 | 100 ns | 111 s | 4,509 | |

Bypass saves a sixth of the time and a longer bound up to a tenth of the iterations (its time was lost in the shared
machine's noise). Together they would cut a whole-macro run by about a quarter, and each must first read every bit of
the pattern rows at every corner.

**Kept: bypass = 1 on pattern_fast and pattern_low.** `signoff sim -j 3 signoff/baum.toml pattern_low pattern_fast`
with bypass in both decks (2026-12-26, on commit 0261fc9, the column as drawn before the write driver's second data
finger, extracted) read 512 of 512 bits in all 15 runs: five corners in FAST, and five in LOW at the corner's supply
and at 1.2 V. The runs took 10.6 to 13.1 minutes with four to six runs on the machine, against 11.9 to 13.8 minutes in
the CI run of 3d24b53 at six. The other options stay out, and bypass stays off the access, energy and mode-change
benches, whose figures are times and charges.

**Out of reach as the benches stand.** The locked rows alone (pattern_fast and pattern_low with the stretch supply,
access_fast and access_low, standby and energy) took about 254 of the 404 core-minutes of the CI run of 3d24b53 (access_ff_races, a project row, left out), about 277 at
the budget's speed. That is more than 200 before any project row runs. The bench lengths follow the architecture (64
cycles of 10 and 20 ns for the pattern rows), and the netlist is the macro's own, so the budget needs a whole-macro step
at half its present cost, which no simulator option measured here gives. DR10 stays open with this analysis.

## The CI run of d1b71fb

With bypass on both pattern benches, the CI run of d1b71fb (2026-12-26, six runs at a time) took 70 minutes and 398
core-minutes, about 433 at the budget's speed (README, bench run times). The pattern benches took 167 core-minutes
against 192 in the run of 3d24b53, while mode_change, unchanged, took 50 against 42. Six runs side by side move a
run's time by that much, so the pattern benches' saving is not measured to better than a few percent there. The locked
rows took about 233 core-minutes, about 253 at the budget's speed.

## The revised sense, and caplow and column beside baum (CI runs of 03f8ac8 and d9d8b7f)

The revised sense has 224 fewer transistors in its 16 columns, and pattern_fast runs at the minimum cycle with margin,
7.6 ns (509 ns in place of 670). A clean-clone CI run of 03f8ac8 (2026-12-27, -j 6, nothing else running) took 68.8
minutes and 386 core-minutes. The pattern benches took 158 core-minutes in it, against 167 in the CI run of d1b71fb,
and every other whole-macro bench was within a few percent of its earlier time. A run's time follows the edges of its
schedule, and the shorter period keeps all of them, so the cut was small. The run's last 11 minutes held only the
faults' serial reruns, then caplow (2.3 minutes) and column (3.8 minutes) on a machine that was mostly idle, while the
JOBS limit (memory over 3.6 GB) had left two of the 8 cores unused through baum's whole run.

**Kept: caplow and column beside baum.** `make test` now runs them, one after the other, beside baum on the cores that
JOBS leaves over (SIDE_JOBS, at least 1). Their output is printed after baum's, and a failure in either one fails the
target. Their runs hold 0.46 to 0.71 GB. In the CI run of d9d8b7f the least available memory was 3.7 GB, against
4.8 GB with baum alone. That run took 67.5 minutes and 411 core-minutes, against 68.8 minutes for 03f8ac8. Its
whole-macro runs took about a tenth more than in the run of 03f8ac8 (the pattern benches 178 core-minutes against
158), also after caplow and column had ended in its first 12 minutes. So the spread between two runs here is about a
tenth, and this run does not measure the saving to better than that. Its tail after baum's last fault was under a
minute, where the run of 03f8ac8 spent 6.1 minutes on caplow and column.

The last submission's CI ran on another machine in 6327 s, against 61 minutes for a clean clone of the same
commit here. There, column's spec check took 428 s against 169 s here, so that machine was slower than this one or ran
fewer jobs at once. At that ratio, a run of this length would come close to CI's 120 minutes.

## The sequencer's kit cells extracted (CI run of e30af51)

Extracting the sequencer's seven kit cells adds seconds to `make synth` and no run. mode_change needed itl1 = 1000 to
find its operating point at tt (doc/notes/mode-change-operating-point.md), and with it the bench took 17.7
core-minutes against 45.9 in the CI run of d9d8b7f. The whole run took 52.5 minutes and 330
core-minutes (2026-12-27, -j 6, nothing else running). This machine ran the first cut's pattern_fast deck in 6.65
minutes that day, so the run is about 58 minutes at the budget's speed.

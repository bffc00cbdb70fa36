BAUM design review
==================

This table keeps every finding of the reviews of BAUM: the design review of the plan (DR1 to DR12), the second review of
the plan (cases 1 to 6), the review of the first cut, the review of the plan for the second and third parts and the
held-out comparison with a register file (RV1 to RV12), the third review (RV13 to RV18), and what the project's own runs
found. Each row gives the failing case in short, its severity, the fix or the reason for none, and the row or run that
covers it. "CI" is the `signoff run` of every configuration made by `.ci/run`, whose figures the README's results table
gives, with the commit and date of that run. Figures are from the schematic unless they say extracted (the drawn column)
or model.

Severity: **high**, a function or a specification row fails; **medium**, a margin, a budget or a check is short;
**low**, a document or a cost.

The design review of the plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 7 36 35

   * - finding
     - severity
     - fix
     - covered by
   * - DR1 write ends with the bitlines released while WWL is high
     - high
     - R7 in ctl: wen_c = wr OR ww_far, the far end of the dummy row's loaded WWL copy (second review, case 1)
     - project rows write_release (a cell 3 sigma weak for writing, written and read back at fnsp and ff in both modes)
       and write_release_order (wwl15 below 0.1 of the supply before wen_c falls); pattern rows at every corner (CI)
   * - DR2 read ends with precharge on while RWL is high
     - high
     - R3 in ctl: pre_c_n = rd OR wl_far; sae from rdone; edge-triggered latch (R4); rdone ends the read wordlines
     - access_ff_races (every q edge found at ff, 1.98 V, 0 C); pattern rows at ff (CI); unit_rowdec's t_pre_lead_ns at
       seven crossings (doc/notes/crossings.md)
   * - DR3 transmission-gate tap
     - high
     - no switch on rrbl: a MIM whose plate an nfet grounds in LOW, precharged to vdd with rrbl in FAST
     - read_4sigma_low at every corner and read_4sigma_low_caplow (CI); mode_change at every corner (CI); the model's
       replica margin model_replica_low at every corner (CI)
   * - DR4 a keeper on rbl unseen by the replica
     - medium
     - no keeper on rbl or rrbl
     - pattern_low at fnsp and ff; read_4sigma_low at ss and snfp and at cap = low (CI)
   * - DR5 the model misread the reference's beta
     - medium
     - beta as the sensitivity ratio; body effect on dVread only; each device fitted alone
     - tests/stack_sigma.test (CI's tcltest run); row model_vs_mc (CI): the model within 10 % of 200-sample Monte
       Carlo for the pick and its neighbours either side in the size ratio
   * - DR6 the kit's sf and fs sections swapped
     - high
     - corners snfp (process fs) and fnsp (process sf) in the locked limits
     - project rows corners_tt, corners_ss, corners_ff, corners_snfp, corners_fnsp (CI)
   * - DR7 trip point and detector offset
     - high
     - pfet_01v8_lvt pull-ups and L = 1 nfets in sense and rdet; the offset term in the replica rule
     - read_4sigma_fast and read_4sigma_low with sense and rdet at their 3-sigma trip against the weak cell, every
       corner; read_4sigma_mc (CI)
   * - DR8 the vddc split took drivers out of the energy rows
     - medium
     - every driver of a core net in ctl or rowdec on vdd; vddc feeds the sequencer alone
     - the netlist (netlist/baum.spice); standby and energy measure i(vdd) (CI)
   * - DR9 the sequencer's share of the access
     - medium
     - sae and every core driver in ctl
     - access_fast and access_low print each stage's time through meas/delay.tcl (CI); rows model_fast and
       model_low (CI): the timed model's access, the sum of the four stages measured on the read path's block run at
       each corner, against the macro's access at that corner in both modes
   * - DR10 the CI time budget
     - medium
     - levers measured and kept: trtol in place of short step bounds on the access and energy benches, the access word
       preset by .ic, mode_change first among the project rows, trtol = 3 in place of 1 on pattern_fast and
       address_fast, bypass on both pattern benches (doc/notes/ci-budget.md)
     - within RV15's bound: the CI run of e30af51 took 52.5 minutes and 330 core-minutes (six runs at a time on
       baum, caplow and column beside it), about 58 minutes at the budget's speed, against 80; the earlier
       200 core-minutes and the aim of 30 minutes are not reached, and a 2-core machine would not finish inside
       CI's 120 minutes (README, bench run times; doc/notes/ci-budget.md)
   * - DR11 the enable line's decode stage
     - medium
     - R1: wl_en gates the predecoders two gate delays after rd or wr
     - unit_rowdec's v_rwl0_glitch at seven crossings (doc/notes/crossings.md); address_fast_tt (CI)
   * - DR12 the read-energy split
     - medium
     - C_rbl of 20 fF as a sizing limit; the energy bench prints each phase's charge
     - read_energy (2.36 pJ, CI run of e30af51; 3.07 pJ before the revised sense) and c_rbl (21.7 fF, unit_replica at tt,
       2026-12-27) unmet after seven and four attempts, with their best figures (signoff/pending,
       doc/notes/read-energy.md, doc/notes/column-c-rbl-extracted.md)

The second review of the plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 7 36 35

   * - case
     - severity
     - fix
     - covered by
   * - 1 the write interlock watches a line that a write never fires
     - high
     - the dummy row has a loaded WWL copy fired by wl_en and wr; ctl releases wen_c on its far end (ww_far)
     - write_release_order at fnsp and ff (CI); unit_rowdec's t_r7_ns at seven crossings
   * - 2 the checkerboard passes with address bits ignored
     - high
     - project row address_fast_tt: each word its address and complement
     - address_fast_tt (CI)
   * - 3 the replica can't meet its rule in FAST
     - high
     - a fixed MIM on rrbl in both modes; the LOW tap adds to it
     - replica_rule_fast and replica_rule_low at cap = low (CI, signoff/caplow.toml)
   * - 4 replica margin never tested with slow transistors and low MIM
     - high
     - MIMs sized at the kit's low limit; ss, snfp and fnsp with res and cap low in a configuration of their own
     - read_4sigma_low_caplow and the replica_rule rows (CI, signoff/caplow.toml)
   * - 5 the floating MIM plate goes below ground
     - high
     - rtap precharges the plate to vdd with rrbl in FAST
     - read_4sigma judged on the second of two back-to-back reads (CI); unit_replica's plate_min and drift
   * - 6 the model applies the body effect to threshold mismatch
     - medium
     - A and B in the review's form, with a self-check of its example
     - tests/stack_sigma.test (CI's tcltest run)

The review of the first cut, the plan of the later parts and the register file
------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 7 36 35

   * - finding
     - severity
     - fix
     - covered by
   * - RV1 CI's cost leaves no room for what comes next
     - medium
     - as DR10; its 30 minutes and 150 core-minutes were replaced by RV7's 200 and then by RV15's 80 minutes
     - as DR10: within 80 minutes, not within RV1's or RV7's figures
   * - RV2 a 10 ps step bound made the access and energy runs 7 times dearer
     - low
     - cause found (full steps summing to just short of a breakpoint, doc/notes/tran-last-step.md); 0.2 ns bound with
       trtol; the access word preset by .ic
     - tests/tranbound.test (CI's tcltest run); access figures within 16 ps of the 10 ps runs
       (doc/notes/ci-budget.md); the README's bench table
   * - RV3 the access delays were measured by meas lines, not a Tcl script
     - medium
     - meas/delay.tcl, the access benches' post script
     - tests/delay.test (CI's tcltest run); access rows (CI)
   * - RV4 the read energy is over its limit
     - high
     - three attempts recorded in doc/notes/read-energy.md (rdone ends the read wordlines, the sense redrawn, the dummy
       row's select line from one gate); best 3.05 pJ
     - read_energy unmet (signoff/pending)
   * - RV5 no row holds writability under mismatch
     - high
     - project row write_margin: DC write trip of 16 cells a sample, 20 samples, every corner at 1.25 and 1.62 V; it
       first missed at snfp, 1.25 V (-0.019), and the write driver now has two data fingers a side over a shared
       foot of two wen_c nfets, drawn in the column (doc/notes/write-margin-snfp.md)
     - write_margin (CI): 0.062 at the least with the pfet_01v8 pull-ups of RV18 (CI run of e30af51, schematic); write_release
       met
   * - RV6 the review table called the CI budget covered
     - low
     - DR10 and RV1 stay open until a CI run shows the budget met
     - this table
   * - RV7 the CI budget of 150 core-minutes cannot add up
     - medium
     - 200 core-minutes over all of CI; faults on short benches (read_4sigma, unit_replica, the column's LVS)
     - not reached (411 core-minutes); replaced by RV15's bound, as DR10
   * - RV8 the column's own configuration would never judge the extracted column
     - high
     - the column is the only listed cell of signoff/column.toml; column_rw's deck includes its drivers itself
     - column_rw on the extracted column at every corner, with DRC and LVS (CI)
   * - RV9 cap = low cannot be an `at` condition
     - medium
     - signoff/caplow.toml with three corners of its own
     - read_4sigma_low_caplow, replica_rule_fast, replica_rule_low (CI)
   * - RV10 the weak cell cannot be reached inside the extracted column
     - high
     - netlist/column_sch.spice, a schematic column under another name whose rbl carries the extraction's 10.1 fF of
       wire
     - read_4sigma, read_4sigma_mc, write_release (CI)
   * - RV11 two pending items had no part to close them
     - low
     - C_rbl measured on the extracted column; model_vs_mc goes to the model's part
     - c_rbl in signoff/pending with its state; row model_vs_mc (CI)
   * - RV12 the macro leaks three times as much as a register file
     - medium
     - the fix of hvt pull-ups in the bitcell (doc/notes/standby-hvt.md) was withdrawn by RV18: the pull-ups are
       pfet_01v8 at 0.42/0.30, which leak less than the hvt device at 0.15 under the combined models that sign-off
       loads; the hvt pfets of the WWL and wen_c drivers stay; the write driver's shared foot no longer recharges
       through its data fingers after a write (MPF, doc/notes/standby-write-foot.md)
     - leakage row (CI): 0.096 uA at ff, 70 C, 1.35 V (CI run of e30af51, column extracted), against the register file's
       0.145 uA

The third review (the level latch, the read energy and the next parts)
-----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 7 36 35

   * - finding
     - severity
     - fix
     - covered by
   * - RV13 sae = rd AND rdone is the runt already measured and removed
     - high
     - ctl raises sae on rdone and drops it on rdone delayed by three inverters inside ctl; saeb comes from a NAND2 of
       its own; the precharge returns only when rd, wl_far and sae are low (doc/notes/sense-level-latch.md)
     - rows sae_peak_fast, sae_peak_low, sae_width_fast, sae_width_low and their ff, 1.98 V, 0 C rows on the access
       runs, every corner, both modes; q_still_fast and q_still_low on the pattern runs (CI)
   * - RV14 the revised read-energy budget could not be reached on three lines
     - high
     - the level latch on shared sae, saeb and pre_c lines (attempt 4), then three attempts each measured by the
       charge split of make energy-split (doc/notes/read-energy.md): the dummy row halved and rd cut on rdone were
       measured and not kept, q from the latch's storage node was kept
     - read_energy (CI): 2.36 pJ (CI run of e30af51, column extracted), unmet and on signoff/pending with its best figure
   * - RV15 the next parts' CPU time had no line
     - high
     - the pattern rows at the datasheet's minimum cycle (make min-cycle), the smaller sense; the README's bench table
       gives each part's runs and what paid for them
     - the README's bench table from the CI run of e30af51: 52.5 minutes, about 58 at the budget's speed;
       the pattern benches took 158, 178 and 157 core-minutes in the CI runs of 03f8ac8, d9d8b7f and e30af51,
       against 167 in that of d1b71fb, within the spread between runs
   * - RV16 the Liberty view's setup and hold had no source
     - low
     - setup and hold to come from the routed sequencer's timing at each corner, clock to q from the access runs at
       two or three loads
     - the Liberty part, not built (signoff/pending)
   * - RV17 the access budget no longer matched the design
     - low
     - the architecture's stage table beside the measured stages; the level latch shortens the last stage and the
       first three are no longer than before
     - access_fast, access_low and the datasheet's stage table (CI)
   * - RV18 the bitcell's hvt pull-ups break the specification's device list
     - high
     - pull-ups back to pfet_01v8 in the schematic and the drawn cell, at 0.42/0.30 for leakage under the combined
       models (doc/notes/bitcell-pullups.md)
     - tests/devices.test (CI's tcltest run, with a planted third device type among its inputs); hold_snm,
       write_margin, write_release, read_4sigma and leakage (CI)

Findings of the project's own runs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 7 36 35

   * - finding
     - severity
     - fix
     - covered by
   * - sae = rd AND rdone was a runt at ss, 1.62 V, 0 C
     - high
     - sae from rdone alone (doc/notes/sae-runt-ss.md)
     - access rows print sae's peak and width at every corner (CI)
   * - standby leakage of 4.68 uA (lvt sense pull-ups, L = 0.15 driver pfets)
     - high
     - header pfets on the skewed inverters, L = 0.18 line drivers (doc/notes/standby-leakage.md)
     - leakage row (CI)
   * - bench stimulus lost its edges past 100 ns
     - high
     - stim-time-digits (doc/notes/stim-time-digits.md)
     - tests/stim.test (CI's tcltest run)
   * - benches that set their own vlow ignored the corner's
     - medium
     - doc/notes/bench-vlow-override.md
     - the LOW rows at every corner (CI)
   * - the tcltest runner passed when a test file failed to load
     - medium
     - doc/notes/tcltest-file-errors.md
     - tests/all.tcl (CI)
   * - the replica's floating MIM plate went below ground
     - high
     - as the second review's case 5 (doc/notes/replica-floating-plate.md)
     - as case 5
   * - `>` in an ngspice `let` line is an output redirect
     - medium
     - doc/notes/ngspice-let-redirect.md
     - mode_change (CI)
   * - the drawn column's first periphery broke poly, metal2 and latch-up rules
     - medium
     - doc/notes/column-layout-drc.md
     - DRC of signoff/column.toml (CI)
   * - the drawn column's C_rbl is 23.8 fF, over its 20 fF budget
     - medium
     - three attempts: periphery drawn within the pitch (from 25.6 to 27.8 fF), the sense pfet's gate on li, the drains on
       rbl cut to the rules; best 23.1 fF; the replica's wire and cfix follow the extraction
       (doc/notes/column-c-rbl-extracted.md)
     - c_rbl in signoff/pending; replica_rule rows at cap = low (CI)
   * - the drawn periphery's wiring slows the sense (sae to q 0.59 ns against 0.35 at tt, FAST)
     - medium
     - not made: the sae buffer and latch inverters need sizing for the drawn loads
       (doc/notes/column-periphery-wiring.md)
     - access rows on the extracted column (CI)
   * - the inverted tap drive still reads the 4-sigma cell in LOW
     - medium
     - the fault aimed at the replica rule at cap = low as well (doc/notes/replica-tap-fault-margin.md)
     - fault_tap_inverted_rule (CI); the entries on read_4sigma_low and on the model's replica margin
       model_replica_low are listed misses (the margin falls from 0.72 to 0.54 ns at tt and stays positive)
   * - a DC sweep of many cells lost their stored branches
     - low
     - a slow ramp in place of the sweep (doc/notes/write-margin-dc-sweep.md)
     - write_margin (CI)
   * - read_sigma does not catch a read pull-down gated by qb (sigma/mean of the leakage 0.64 %)
     - medium
     - fault_read_stack aims at read_4sigma_fast, which it fails
     - fault_read_stack (CI)
   * - unit_rowdec shows the dummy RWL 40 ps ahead of rwl15 at tt (180 ps at ss, 1.25 V); that bench leaves the
       replica's two rcells off rrwl and loads rwl15 with a capacitor
     - medium
     - rrwl loaded with 12 read gates more than a row (one nfet_01v8 of 9.36/0.35, first a 17.4 fF capacitor): on
       the short bench with the real rowdec and replica rrwl had led rwl15 by up to 10 ps, and now lags it by 15 ps
       or more; the short bench and unit_rowdec start the dummy cells at 1, as the macro holds them, and unit_rowdec's
       wordlines carry kit gates in place of capacitors twice their load (doc/notes/rowdec-r2-lead.md)
     - project row rule_r2 on read_4sigma's runs, every corner, both modes (CI)
   * - model/stack_sigma.tcl stops at ff, 1.98 V (the fit's Vread outside the swept drain range)
     - low
     - none yet; the device fits (model/stack_devices.tcl) sweep the drain to 0.65 V, and Vread is 0.71 V there
     - open; row model_vs_mc runs at tt only
   * - the dummy row's 16 cells drew 1.9 mA through their 0 sides whenever ww_far was high (write energy 17.4 pJ in
       FAST at tt, model bench)
     - medium
     - the dummy cells' wblb tied to vss, so that after the first write no pass gate has a voltage across it
       (doc/notes/dummy-row-write-current.md)
     - the model bench's e_write figures at every corner (CI); write_release_order and unit_rowdec's t_r7_ns for R7
   * - the sequencer's stock flow timed wr as data and rst_n as a clock enable, and missed removal at ss_n40C_1v28
     - medium
     - wr as a forwarded clock with data checks at its AND, rst_n's paths through the latch's gate false, a 0.75 ns
       maximum transition (doc/notes/seq-flow-closing.md)
     - rows logic_route, logic_slack_slow and logic_slack_fast (CI)
   * - a read whose clock is high for less than the wordline and replica delays is lost if rd ends with the clock
     - high
     - rd is a one-shot cleared by rdone, never by the clock (rtl/baum_seq.sv)
     - row logic_bench, whose reads include clocks high for a tenth of the cycle; fault_seq_rd_early (CI)
   * - unit_column's fixed sae edge came 0.11 ns after the drawn column's sense output at ss, 70 C, and its latch
       captured 0 in FAST (crossing x_ss_hot)
     - low
     - the bench's sae edge from 8.0 to 8.3 ns, inside the read wordline's window (doc/notes/crossings.md)
     - unit_column at x_ss_hot and tt, 2 bits in both modes (`make crossings` configuration, 2026-12-26, outside CI)
   * - the model's standby current at ss in LOW (1.04 uA) was the column's unwritten cells leaving their metastable
       start, not leakage
     - low
     - the model bench stops the clock after the schedule and takes the current over one period 8 periods later, and
       fails if that window has not settled (doc/notes/model-standby-window.md)
     - the model bench's i_standby figures at every corner (CI)
   * - read_4sigma's short bench left the dummy row's cells at 0 or metastable, where the macro holds them at 1
     - medium
     - the bench and unit_rowdec start them at 1 by .ic (doc/notes/rowdec-r2-lead.md)
     - rule_r2 on read_4sigma's runs (CI)
   * - replica_margin's runs stopped on a kit cell that its command bench's cell list did not name, so the model's
       replica margin rows gave no value and the CI run of 6146fc7 failed
     - high
     - sky130_fd_sc_hd__inv_2 in the bench's cell list (doc/notes/replica-margin-cells.md)
     - model_replica_fast and model_replica_low, five runs each (CI run of e30af51)
   * - the stretch row pattern_low_1v2 misses at ss, 1.2 V, 0 C with the revised sense: the read's recovery there
       outlasts the 20 ns cycle, and reads are dropped
     - medium
     - not fixed yet: a shorter recovery (replica precharge and rdet reset, or the sae delay) is the next step
       (doc/notes/pattern-low-1v2-recovery.md)
     - pattern_low_1v2 (CI, 352 of 512 at ss), stretch_pattern_low_1v2 in signoff/pending
   * - the model matched a sequencer whose kit cells lacked junctions; extracted, the LOW access at ss is 11.47 ns,
       13.2 % over the model
     - high
     - kit cells extracted from the kit's layouts (doc/notes/sequencer-kit-junctions.md)
     - devices-6.0; model_fast, model_low (CI)

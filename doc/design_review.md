# BAUM review table

Every finding of the BAUM design review of the plan (DR1 to DR12) and of the second review of the plan (cases 1 to 6),
with the bench, row or run that covers it, or "pending" with the part that will. A row names only what was run; "CI"
means the `signoff run signoff/baum.toml` of `.ci/run`, whose figures the README's table gives. Every figure here is
from the schematic (xschem leaf cells, hand-written SPICE above them, estimated wire loads) unless it says model.

## The design review of the plan

| finding | what was built | covered by | state |
|---|---|---|---|
| DR1 write ends with the bitlines released while WWL is high | R7 in ctl: wen_c = wr OR ww_far, where ww_far is the far end of the dummy row's loaded WWL copy (second review, case 1); its release nfet is wide against weak series pfets, so wen_c falls only once ww_far is near ground | unit_rowdec: t_r7_ns, wen_c's 50 % fall after a real WWL (row 15) fell to 0.1 vdd: 0.23 ns tt, 0.37 ns ss 0 C, 0.17 ns ff 0 C, 0.30 ns fnsp with the first ctl; 0.30 ns tt with the final ctl (signoff sim, schematic, one corner each); pattern rows at every corner (CI) | covered for the ordering; project row write_release (a mismatch-weakened cell at fnsp and ff) pending |
| DR2 read ends with precharge on while RWL is high | R3 in ctl: pre_c_n = rd OR wl_far, wl_far the dummy RWL's far end (rrwl); sae = rdone through two inverters in ctl, high until the precharge restores rrbl (the plan's sae = rd AND rdone was a runt at ss: doc/notes/sae-runt-ss.md); edge-triggered latch in sense (R4); rdone also ends the read wordlines (wl_en = rd AND NOT rdone, OR wr) | unit_rowdec: t_pre_lead_ns, pre_c_n up before the RWL reaches 0.1 vdd (0.28 ns tt, 0.43 ns ss 0 C, 0.20 ns ff 0 C); pattern rows at ff met (CI); read_energy 2.23 pJ, missed (CI); project row access_ff_races, access_fast at ff, 1.98 V, 0 C: 1.61 ns with every q edge found, sae 0.96 ns wide (signoff sim, schematic; CI) | covered for the ordering; read energy unmet (listed) |
| DR3 transmission-gate tap | no switch on rrbl: rtap is a MIM whose plate an nfet grounds in LOW (gate tap = !mode_q at full vdd, from ctl); in FAST the plate is precharged to vdd with rrbl (second review, case 5) | unit_replica: two back-to-back reads in each mode take the same time (drift below 0.01 %), plate stays at or above -8 mV; project row mode_change (FAST write and read, clock stopped, supply down to vlow, mode set on an idle clock, LOW reads): 80 of 80 bits at tt, ss, ff, snfp and fnsp, plate at or above -84 mV (schematic, `signoff sim ... mode_change`, 2026-12-25) | read_4sigma in LOW pending |
| DR4 a keeper on rbl unseen by the replica | no keeper on rbl or rrbl (R6 met without one, if the pattern rows at fnsp and ff hold) | pattern_low at fnsp and ff, 512 bits each (CI); unit_column prints rbl_min0_v (a stored 0 against 15 leaking cells) | read_4sigma at ss and snfp LOW pending |
| DR5 the model misread the reference's beta | model/stack_sigma.tcl: beta as the sensitivity ratio, the pass gate's body effect on dVread only (second review, case 6), each device fitted alone by ngspice DC runs | tests/stack_sigma.test (18 cases, in CI's tcltest run); `tclsh model/stack_sigma.tcl --mc`: model against Monte Carlo (200 samples, tt, 1.3 V) on the pick and four neighbours, within 5 % of each other | covered; the project row for model against Monte Carlo in CI is pending |
| DR6 the kit's sf and fs sections swapped | corners snfp (process fs) and fnsp (process sf) in the locked limits; hold_snm at 0 and 70 C at every corner | hold_snm row (CI); project rows corners_tt, corners_ss, corners_ff, corners_snfp and corners_fnsp (bench corners: nfet and pfet saturation current, W = 1, L = 0.15, at 1.8 V and 27 C against tt; signoff sim, 2026-12-25: pfet over nfet 1.24 at snfp and 0.80 at fnsp, the faster device 0.86 at ss, the slower 1.07 at ff; CI) | covered |
| DR7 trip point and detector offset | sense and rdet: pfet_01v8_lvt pull-ups and long (L = 1) nfets; the offset term in the replica rule (netlist/replica.spice) | unit_replica prints the rule's ratio and need | read_4sigma pending |
| DR8 vddc split took drivers out of the energy rows | every driver of a core net is in ctl or rowdec on vdd; only the sequencer's kit cells are on vddc (netlist/baum.spice: Xseq on vddc, Xcore on vdd) | the netlist read for this table; standby (0.435 uA at ff, 70 C, 1.35 V) and energy measure i(vdd) (CI) | covered |
| DR9 the sequencer's share of the access | sae and every core driver in ctl (custom, on vdd) | access_fast and access_low print t_clk_rd_ns, t_rd_rwl_ns, t_rwl_rdone_ns, t_rdone_sae_ns, t_sae_q_ns beside t_access_ns (CI run of c91fb09: 3.83 ns FAST, 9.95 ns LOW, worst at ss) | covered |
| DR10 CI time | LOW cycle 20 ns; only pins and a few probes saved | README: each bench's time and the whole CI time (58.2 minutes in the CI run of c91fb09, six runs at a time as memory allows) | covered |
| DR11 enable line's decode stage | R1: wl_en gates the 8 predecoder NAND3s (predec), two gate delays after rd or wr (ctl) | unit_rowdec: v_rwl0_glitch, the old row's peak while the address moves with rd (0.17 mV at fnsp, well below 0.1 vdd), t_wl_ns rd to RWL 0.58 ns tt, 0.90 ns ss 0 C, 0.43 ns ff 0 C | covered |
| DR12 the read-energy split | C_rbl <= 20 fF as a limit in the model's sweep; energy bench prints each phase's charge | read_energy row (CI: 2.23 pJ; decode 0.15, bitlines 0.21, sense 0.38, restore 0.97 pC); C_rbl measured 21.7 fF at tt by unit_replica, over its budget | both unmet, listed in signoff/pending |

## The second review of the plan

| case | what was done | covered by | state |
|---|---|---|---|
| 1 the write interlock watches a line that a write never fires | the dummy row has a loaded WWL copy (16 dummy cells' write gates and a row's wire) fired by wl_en and wr through the same predecoder and wldrv gates as a real row; ctl releases wen_c on its far end (ww_far), and keeps rrwl for reads | unit_rowdec t_r7_ns measured on a real WWL (row 15), positive at tt, ss, ff and fnsp | fixed |
| 2 the checkerboard passes with address bits ignored | project row address_fast_tt: each word written with its address and complement ({~a, a, ~a, a}), all 16 written first, then all 16 read | address_fast bench (CI: 256 of 256 bits at tt) | fixed (built) |
| 3 the replica can't meet its rule in FAST | a fixed MIM load on rrbl in both modes (cfix), sized by the rule for FAST; the LOW tap adds to it | unit_replica: rule ratio against need in both modes | fixed |
| 4 replica margin never tested with slow transistors and low MIM | C_rep sized with the MIM at the kit's low limit (netlist/replica.spice); the rule to run read_4sigma in LOW at ss, snfp and fnsp with cap = low is in the replica's description | read_4sigma | not built yet (listed in signoff/pending) |
| 5 the floating MIM plate goes below ground | rtap: two series pfets (gates tap and pre_c_n) precharge the plate to vdd with rrbl in FAST; ports rrbl tap pre_c_n vdd vss | unit_replica: plate at or above -8 mV, second read's time equal to the first (before the fix the plate reached -0.72 V and the two reads differed by 3.5 %; doc/notes/replica-floating-plate.md); judging read_4sigma on the second of two reads waits for that row | fixed in the circuit; read_4sigma not built yet (listed) |
| 6 the model applies the body effect to threshold mismatch | A = -(a/(1 + eta)) b/(a + b), B = -c a/(a + b) with b = 1/Vread - a_lin/(2 Vov,PD); the script's earlier form was the same algebra, now written in the review's form with a self-check of the review's example (A = -1.61, B = -0.77); Monte Carlo on the pick and on sizes either side | `tclsh model/stack_sigma.tcl --mc` (doc/notes/model-body-effect.md) | already handled in the model; the text of the BAUM architecture, section 4, still shows the old formula |

## Findings of this project's own runs

| finding | covered by | state |
|---|---|---|
| R4: sae = rd AND rdone is a runt at ss, 1.62 V, 0 C (the sequencer clears rd about as fast as sae rises), so the latch half-switches; pattern_fast 480 of 512 at ss | sae from rdone alone (ctl); pattern_fast at ss 512 of 512 and access_fast at ss with sae 2.05 ns wide, peak 1.05 vdd (signoff sim, schematic); access_fast and access_low print sae_peak_rel and sae_width_ns at every corner (CI); doc/notes/sae-runt-ss.md | fixed |
| read energy: where the 2.23 pJ goes | a scratch split-supply copy of the energy run: sense cells 0.74, read bitline restore 0.48, rowdec 0.24, ctl 0.14, replica 0.13 pC (doc/notes/read-energy.md) | still open, listed (read_energy) |
| standby leakage 4.68 uA: lvt sense pull-ups and L = 0.15 driver pfets | standby row (CI: 0.435 uA after the fix); doc/notes/standby-leakage.md | fixed |
| bench stimulus lost its edges past 100 ns (4-digit times) | tests/stim.test case stim-3.0; doc/notes/stim-time-digits.md | fixed |
| benches that set their own vlow ignored the corner's | doc/notes/bench-vlow-override.md | fixed |
| the tcltest runner passed when a test file failed to load | tests/all.tcl; doc/notes/tcltest-file-errors.md | fixed |
| a 20 ps step bound ended access and energy runs in "timestep too small" | doc/notes/tran-last-step.md | worked round by the step; cause not found |
| the replica's floating MIM plate went below ground (second review, case 5) | unit_replica; doc/notes/replica-floating-plate.md | fixed |
| mode_change counted against the raw voltage: `>` in an ngspice `let` line is an output redirect | mode_change rerun at tt: 80 of 80 (signoff sim, schematic); doc/notes/ngspice-let-redirect.md | fixed |

The second review asked for its held cases in a file doc/design_review.rst; this project's one review table is this
file, so they are entered here.

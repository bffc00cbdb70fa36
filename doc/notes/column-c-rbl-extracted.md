# Read bitline load of the drawn column

**Seen.** unit_replica on the extracted column (`signoff sim signoff/baum.toml unit_replica --corner tt`, 2026-12-25)
measures C_rbl by charge at 23.8 fF in FAST and 23.5 fF in LOW, against the architecture's 20 fF budget and the
schematic's 21.7 fF; unit_column gives 23.3 and 23.4 fF on the same layout. The replica keeps its margin
(rep_margin_fast_pct +6.4 %, rep_margin_low_pct +8.8 %).

**Cause.** The extracted netlist puts 10.1 fF of wiring on rbl (the sum of every capacitor on rbl in
build/extracted/column.spice, couplings to other nets counted whole) against the schematic's 8.3 fF estimate. About
7.4 fF of it is the array's metal2 bitline with its pads over 16 rows of 2.96 um (an extraction of the array alone),
2.7 fF the periphery's track and lines. MPR's drain also came out larger (0.20 um2 against 0.12 um2), because the
periphery's grid puts 0.47 um of diffusion beside each end contact. The periphery drawn first, wider than the column
with a bus between its nfets and pfets, gave 11.5 to 12.4 fF of wiring and 25.6 to 27.8 fF by charge; drawing it
within the pitch and the bitlines on 0.14 um metal2 brought it to the figures above.

**Fix.** Not made. The array's share is set by the row pitch and the 16 RPG junctions, and what is left in the
periphery is under 3 fF; the budget needs the read stack's pick made again (doc/notes/c-rbl-budget.md) with the
drawn bitline's 7.4 fF in it. Until then c_rbl stays on signoff/pending with the extracted figure.

**Consequence for the replica.** The replica's MIMs were sized for 21.7 fF at cap = low with about 5 % of slack, so
23.8 fF would have put the replica rule below its factor there. rrbl now carries the extraction's 10.1 fF of wire (8.3
before) and cfix grows from 4.9 to 5.3 um a side (netlist/replica.spice gives the sums). The rows replica_rule_fast and
replica_rule_low of signoff/caplow.toml hold it: +3.1 % and +2.8 % at snfp with res and cap low, the least of the three
corners (CI run of e1563a5, column extracted).

**Attempt 2, kept.** Re-measured first on the sense's second drawing (`signoff sim signoff/baum.toml unit_replica
--corner tt`, column extracted, 2026-12-26), C_rbl was 23.6 fF in FAST and 23.4 fF in LOW, with 10.0 fF of wiring
on rbl. Cutting pieces out of a throwaway copy of the layout and extracting it put 7.4 fF of that on the array's
bitline and 2.6 fF on the periphery, of which 0.6 fF was the m1 line from the track to the sense inverter's pfet
gate on line 19. That gate is now joined to MPR's drain by li in the gap between the nfets and the pfets, so the
line is gone and rbl's metal2 track stops at line 16 instead of line 19. The extracted wiring on rbl fell from
10.04 to 9.64 fF, and unit_replica gives 23.4 fF in FAST and 23.1 fF in LOW (rep_margin_fast_pct +22.5 %,
rep_margin_low_pct +23.4 %, against +21.3 % and +22.1 % before). `signoff run signoff/column.toml -j 2` passed
(DRC in KLayout and Magic, LVS, column_rw 32 of 32 bits at all five corners and both supplies). The column's
bounding box is unchanged at 4.845 by 70.535 um.

**Attempt 3, kept.** The drains on rbl were cut to what the rules need. RPG's drain keeps 0.04 um of diffusion
beyond its contact instead of 0.06 (the 0.06 enclosure is needed on one pair of sides only, and the contact has 0.3
um of diffusion above and below it), which takes each of the 16 junctions from 0.222 to 0.207 um2 (perimeter 2.13 to
2.09 um). MPR's contact now sits beside its gate, with li down to its m1 line on the grid, so its drain shrinks from
0.197 to 0.111 um2 (perimeter 1.78 to 1.37 um). The wiring moved from 9.64 to 9.67 fF (the extra li), and
unit_replica gives 23.1 fF in FAST and 22.9 fF in LOW (rep_margin_fast_pct +24.0 %, rep_margin_low_pct +25.0 %).
`signoff run signoff/column.toml -j 2` passed again, column_rw at 32 of 32 bits at every corner and supply, and the
bounding box is unchanged.

**Not attempted.** A trial extraction of a throwaway copy with the array's rbl on metal3 (0.3 um wide, a via2 on each
row's pad, not checked for DRC) gave 10.40 fF of wiring against 10.04 fF. Metal3's fringe to substrate per edge is
no smaller than metal2's, its minimum width is twice as large, and the crossings of the m1 wordlines and rails gain
little from the extra height. Sharing RPG's drain between the two cells of a mirrored pair was not tried because
the pair's drains sit 2.18 um apart, on either side of the shared vss rail with both pairs of wordline tracks between
them, so one drain for both would need the read port redrawn with its gate across a vertical strip.

**Where it stands.** Over attempts 2 and 3 C_rbl went from 23.6 to 23.1 fF in FAST and from 23.4 to 22.9 fF in LOW,
still above the 20 fF budget. What is left of the wiring is almost all the array's bitline, whose 7.4 fF comes from
the crossings of the m1 tracks and the coupling to the vss strap and wbl beside it. rrbl's 10.1 fF wire load and
cfix in the replica were left as they were, which only makes the replica more conservative. The replica rule rows
give +6.0 % in FAST and +5.8 % in LOW at snfp with res and cap low after attempt 3 (`signoff sim signoff/caplow.toml
unit_replica --corner snfp_caplow`, 2026-12-26), where C_rbl is 25.0 and 24.5 fF.

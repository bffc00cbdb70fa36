# Column layout with the level-latch sense

The periphery below the array was redrawn for the revised sense (the skewed inverter on its header, the level latch
clocked by the shared sae and saeb, and the q driver). It stays on the line grid of the earlier drawing (0.4 um pitch,
line 0 at y = -1.5 um), with nfet strips left of the gap and pfet strips right of it, and it now runs from line -2
to line 34. From the array's edge down:

| lines | nfet side | pfet side |
|---|---|---|
| -2 to 4 | MNS (1.0 um gate) from line 0 | MPR (rbl's precharge), then MPH and MPS of the skewed inverter |
| 6 to 18 | MNQ, the clocked inverters' nfets, MNL | MPQ, the clocked inverters' pfets, MPL |
| 20 to 34 | MNI, then the write driver's six 0.84 um fingers | MPI and MPW from line 20, MPWB from line 32 |

rbl stays at the array's edge. MPR's drain, MNS's gate and MPS's gate are joined in li down the gap, and an m1 line
takes the li to rbl's metal2 track, which ends at line -2, 0.86 um below row 0 (it ran 7.9 um into the periphery
before). wbl and wblb run past the sense to the write driver on their own metal2 tracks.

The latch is one strip a side with the devices in the same order, so that x, y, sn and q face their own net across
the gap and need one track each. In that order the clocked inverters cross their clocks, because the nfet on sae
faces the pfet on saeb. The pfets' gates therefore sit right under the clock lines (saeb on line 11, sae on line 13),
and the nfets' gates reach them over two short metal2 tracks at x = 1.08 and 0.28 um. We chose this over the order
with the clocks on one line each, which crosses sn and y instead and would have run sn 2.4 um further.

pre_c_n, pre_c, saeb, sae and wen_c are metal3 lines 0.3 um wide from x = 0 to the column's width (lines -1, 1, 11,
13 and 23), each with a via2 onto its net's metal2 pad. Sixteen columns placed side by side join them, and their pins
sit at the column's left edge. d, q, vdd and vss keep their pins on metal2. One substrate tap at the left edge and one
well tap, both on line 16, keep every device within the latch-up distance, with row 0's tap above.

## Results

The previous drawing is the column of commit 1473b79, extracted the same way (Magic, capacitance only). All wiring
figures are the sum of every capacitor on the net, couplings counted whole.

| figure | previous drawing | this drawing |
|---|---|---|
| bounding box | 4.85 x 70.94 um | 4.85 x 63.04 um |
| column area | 344.07 um2 | 305.72 um2 |
| periphery below row 0 | 23.33 um | 15.43 um |
| rbl wiring | 9.73 fF | 8.85 fF |
| of which the array's bitline | 7.46 fF | 7.46 fF |
| wbl, wblb wiring | 11.42, 10.43 fF | 12.90, 11.43 fF |
| d, q wiring | 1.69, 0.90 fF | 2.31, 0.80 fF |
| pre_c_n, wen_c wiring | 1.55, 1.13 fF | 1.19, 2.22 fF |

Wiring of the revised sense's nets, per column: sae 1.84 fF, saeb 1.90 fF, pre_c 1.14 fF, sn 1.39 fF, x 2.51 fF,
y 1.38 fF, the series nodes hv, xa, xb, fa and fb under 0.05 fF each. The shared lines' figures include the column's
share of metal3 (4.85 um). The nine sense nets of the previous latch summed 20.7 fF.

rbl's wiring in the periphery fell from about 2.3 to 1.4 fF. By the extraction's area and perimeter coefficients,
about 0.4 fF of the 1.4 fF is the li in the gap, 0.35 fF the MNS and MPS gate poly outside the channel, 0.15 fF the
m1 line and 0.1 fF the metal2 track. The extraction also puts 0.09, 0.08 and 0.07 fF of coupling to pre_c_n, pre_c
and sn on rbl. A first version took rbl's m1 line from MPR's drain contact across the gap and gave 9.05 fF. The line
now starts at the top of the li, and MPR's contact gets no line of its own (8.85 fF).

The write bitlines carry more than before, because they now pass the sense. netlist/column_sch.spice, which the
mismatch benches use, still loads each of them with an 8.3 fF estimate.

C_rbl by charge on the extracted column, at tt (`signoff sim signoff/baum.toml unit_replica --corner tt`,
2026-12-26): 22.03 fF in FAST and 21.77 fF in LOW, against 23.15 and 22.92 fF on the previous drawing. unit_column
at tt gives 21.89 and 22.05 fF. The figures at the caplow corners and the replica's new MIM sizes are in the note on
the replica's MIM loads. C_rbl is still above the architecture's 20 fF. What is left is almost all the array's
bitline and the 16 RPG drains, which this change leaves alone.

unit_column on the extracted column at tt (`signoff sim signoff/baum.toml unit_column --corner tt`, 2026-12-26):

| figure | FAST | LOW |
|---|---|---|
| t_write_ns | 0.226 | 0.713 |
| t_flip_ns | 0.156 | 0.433 |
| t_pre_ns | 0.792 | 1.490 |
| t_rwl_trip_ns | 0.596 | 1.215 |
| t_sn_ns | 0.046 | 0.081 |
| t_cq_ns | 0.368 | 0.856 |
| bits_ok | 2 | 2 |

The previous drawing with the master-slave latch gave t_cq_ns 0.583 and 1.456 ns at the same corner.

The energy bench on this branch, with the column extracted and every other block on its schematic (`signoff sim
signoff/baum.toml energy --corner tt`, vlow = 1.3 V, 2026-12-26), gives e_read_pj 2.35 pJ against the 2 pJ limit. Its
charge split is 0.198 pC decode, 0.216 pC bitlines, 0.460 pC sense and 0.934 pC restore (1.811 pC in all). The
figure includes the revised sense and ctl of the schematic, not only this drawing. The last CI run on the previous
design gave 3.07 pJ.

## Checks

`signoff run -j 2 signoff/column.toml` (2026-12-26) ended SIGNOFF PASS. DRC (the kit's KLayout deck on one thread,
and Magic) found no violation, and LVS matched 154 devices and 41 ports. column_rw read 32 of 32 bits at tt, ss, ff,
snfp and fnsp, at 1.25 V and at 1.98 V. fault_column_layout was caught by LVS. The run was made again after the
replica's new MIM size, since column_rw's short bench includes the replica, and it passed the same way. Three columns abutted in a scratch
cell (not committed) were clean in Magic's full rules and in the KLayout deck, so the metal3 lines, the wells and the
tap at the left edge join their neighbours without a fault.

No design failure was met on the way. The first drawing passed DRC and LVS, and the one change after it (rbl's m1
line) was made to cut wiring.

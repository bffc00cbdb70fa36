# Read bitline load of the drawn column

**Seen.** unit_replica on the extracted column (`signoff sim signoff/baum.toml unit_replica --corner tt`, 2026-12-25)
measures C_rbl by charge at 25.6 fF in FAST and 25.3 fF in LOW, against the architecture's 20 fF budget and the
schematic's 21.7 fF. The replica's margin drops with it: rep_margin_fast_pct is -0.4 % (rep_ratio 1.56 against the
rule's 1.57), rep_margin_low_pct +1.8 %. unit_column gives 24.8 fF (FAST) and 24.9 fF (LOW) on the same layout.

**Cause.** The extracted netlist puts 11.5 fF of wiring on rbl (the sum of every capacitor on rbl in
build/extracted/column.spice, couplings to other nets counted whole) against the 8.3 fF estimate. About 7.8 fF of
it is the array's metal2 bitline with its pads over 16 rows of 2.96 um (an extraction of the array alone), the rest
the periphery's track and lines; MPR's drain also came out larger (0.20 um2 against 0.12 um2) because the periphery's
grid puts 0.47 um of diffusion beside each end contact. Moving MPR and the skewed inverter next to rbl's track (no rbl
line crossing the bus) took the wiring from 12.4 to 11.5 fF and the charge figure from 27.8 to 25.6 fF.

**Fix.** Not made. The array's share is set by the row pitch and the 16 RPG junctions; the periphery's share needs the
pitch-matched periphery (rbl's devices right under the array, no bus). The replica's load must follow the extracted
C_rbl; until then c_rbl stays on signoff/pending with the extracted figure.

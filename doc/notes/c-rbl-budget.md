# Read bitline load over its budget

**Seen:** unit_replica (`signoff sim signoff/baum.toml unit_replica --corner tt`, schematic) measures the column's read
bitline at 21.7 fF by charge, against the architecture's 20 fF budget (design review DR12).

**Cause:** the model's pick of the read stack widened the pass gate from 0.6 to 0.78 um, so each of the 16 drain
junctions on rbl grew; the model's own estimate of C_rbl (19.8 fF) used a smaller junction than the netlist gives.

**Fix:** not made yet. The sweep's C_rbl estimate must take the junction as netlisted, and the pick be made again
within the budget; until then the row stands on signoff/pending (c_rbl).

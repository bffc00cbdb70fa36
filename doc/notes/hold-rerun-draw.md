# Hold bench: a sample's deck rerun by hand draws another cell

Seen: the hold bench's lowest sample (fnsp, 0 C, sample 18) printed snm_mv = 347.2 under `signoff sim`; its run folder's
`run.sp`, rerun with plain `ngspice -b run.sp` in that folder, printed 444.7.

Cause: signoff runs ngspice with `SPICE_USERINIT_DIR` pointing at `build/signoff/<run>/spice/`, whose `.spiceinit` sets
`ngbehavior=hsa` (and num_threads=1). Without it the kit's mismatch expressions draw other values from the same
`.option seed`, so the rerun simulates a different cell. Nothing in the bench or in meas/snm.tcl was wrong.

Fix: to reproduce or debug a sample by hand, rerun its deck with that start-up file:
`SPICE_USERINIT_DIR=build/signoff/baum.sim.hold/spice ngspice -b run.sp` (this gave 347.2 again). The same rerun, with a
third sweep added that repeats the first after both `alter`s, gave a curve equal to the first one to the last digit: the
`alter`s between the sweeps keep the instance's mismatch draw, so both curves of the butterfly come from one cell.

# replica_margin gave no value: a kit cell missing from its bench's cell list

**Seen:** in the CI run of 6146fc7 (2026-12-26) and again in a clean clone of it on 2026-12-27, all five runs of the
bench replica_margin stopped in ngspice with "unknown subckt: xbprc pre_c_n 0 0 vdrv vdrv pre_c
sky130_fd_sc_hd__inv_2", so the rows model_replica_fast and model_replica_low gave no value and the baum configuration
ended SIGNOFF FAIL. The fault fault_tap_inverted_model then had no clean pass to compare with.

**Cause:** commit 1473b79 drove unit_replica's pre_c through a sky130_fd_sc_hd__inv_2, as ctl drives it. A deck bench
gets the kit cells that its deck names, but replica_margin is a command bench (benches/replica_margin.tcl rewrites
unit_replica.sp), and signoff hands a command bench only the cells in its `cell` list, which named buf_2, buf_4 and
inv_1 but not inv_2. unit_replica itself, a deck bench in the caplow configuration, ran.

**Fix:** sky130_fd_sc_hd__inv_2 added to the cell list of replica_margin in signoff/baum.toml. The replica_margin runs
of the following CI run are the check.

* pattern_low: the whole BAUM macro in LOW mode (T = 20 ns) writes a checkerboard to all 16 words, reads all 16,
* writes the inverse, reads all 16 (64 accesses after reset and the mode clock). The q pins and the supply are written
* to q.txt; the post script meas/readback.tcl samples every read before the next clock edge and prints bits_ok of 512.
* Supplies: vdd (core), vddc (sequencer) and vdrv (bench drivers and loads), all at the corner's {vlow}.
.include ../netlist/baum.spice
.include pins.spice
.include stim/pattern_low.spice
Vdd  vdd  0 {vlow}
Vddc vddc 0 {vlow}
Vdrv vdrv 0 {vlow}
.save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* The step bounds ngspice's largest time step; the edges are held to its truncation-error control, and the read-back
* samples settled levels (a 100 ns piece run with 0.05 ns and with 0.2 ns gave the same q levels to 1 nV).
* bypass = 1 skips a device's evaluation while its terminals stand still; it read every bit at every corner and both
* supplies (doc/notes/ci-budget.md).
.options bypass=1
.tran 0.2n 1340n
.include q_wrdata.spice
.end

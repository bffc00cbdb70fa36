* access_fast: read access of the whole BAUM macro in FAST mode (T = 10 ns), clock pin to data pin, on the farthest
* word (15): written 0 and read, written all ones and read (every q rises), written 0 and read (every q falls).
* Pins driven and loaded as the BAUM architecture's section 5 says. The post script meas/delay.tcl measures the
* reads from access.txt.
.include ../netlist/baum.spice
.include pins.spice
.include stim/access_fast.spice
Vdd  vdd  0 {vdd}
Vddc vddc 0 {vdd}
Vdrv vdrv 0 {vdd}
.save v(vdd) v(clk) v(xdut.rd) v(xdut.rdone) v(xdut.xcore.rwl15) v(xdut.xcore.sae)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* The step bounds ngspice's largest time step (10 ps). With 20 ps the run ended in "timestep too small" at its
* last time point (tt, 1.62 V, doc/notes/tran-last-step.md).
.tran 0.01n 100n
.include access_wrdata.spice
.end

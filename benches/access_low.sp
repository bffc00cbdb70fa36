* access_low: read access of the whole BAUM macro in LOW mode (T = 20 ns), clock pin to data pin, on the farthest
* word (15): preset to 0 by .ic (stim file) and read, written all ones and read (every q rises), written 0 and read
* (every q falls).
* Pins driven and loaded as the BAUM architecture's section 5 says. The post script meas/delay.tcl measures the
* reads from access.txt.
.include ../netlist/baum.spice
.include pins.spice
.include stim/access_low.spice
Vdd  vdd  0 {vlow}
Vddc vddc 0 {vlow}
Vdrv vdrv 0 {vlow}
.save v(vdd) v(clk) v(xdut.rd) v(xdut.rdone) v(xdut.xcore.rwl15) v(xdut.xcore.sae) v(xdut.xcore.xc0.xsa.y)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* trtol = 0.5 (ngspice's default is 7) lets truncation-error control place the steps on the read's edges, in place of
* a small step bound; LOW's slower edges need half of access_fast's trtol for the same accuracy. The bound stays at
* 0.2 ns, with which no run of full steps ends a hair short of a clock edge or the stop time
* (doc/notes/tran-last-step.md, doc/notes/ci-budget.md).
.options trtol=0.5
.tran 0.2n 180n
.include access_wrdata.spice
.end

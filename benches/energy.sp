* energy: read energy of a 16-bit word of the whole BAUM macro in LOW mode, sequencer excluded
.include ../netlist/baum.spice
.include pins.spice
* word 0 (all zeros) is read, then word 15 (all ones), the measured is read, then two idle clocks
.include stim/energy.spice
Vdd  vdd  0 {vlow}
Vddc vddc 0 {vlow}
Vdrv vdrv 0 {vlow}
.save v(vdd) i(Vdd) v(clk) v(xdut.rdone) v(xdut.xcore.rwl15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* trtol = 1 (ngspice's default is 7) places the steps on the read's edges in place of a small step bound. The bound
* stays at 0.2 ns, with which no run of full steps ends a hair short of a clock edge or the stop time.
.options trtol=1
.tran 0.2n 180n
.control
run
let per = 20n
let vs = v(vdd)[0]
let vh = vs / 2
* the measured read is cycle 5: its clock rises at 5.5 T
let t0 = 5.5 * per - 0.5n
let t1 = 6.5 * per - 0.5n
let l0 = 7.0 * per
let l1 = 8.5 * per
meas tran twl when v(xdut.xcore.rwl15)=$&vh rise=1 td=$&t0
meas tran tdone when v(xdut.rdone)=$&vh rise=1 td=$&t0
let tq = twl
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran tq$b when v(q$b)=$&vh rise=1 td=$&t0
  if tq$b > tq
    let tq = tq$b
  end
end
* e_read_pj: vlow times the read cycle's charge less a cycle's leakage
* phases: decode (to rwl15's far end), bitlines (to rdone), sense (to the last q), restore (the rest)
meas tran ileak avg i(Vdd) from=$&l0 to=$&l1
meas tran qall integ i(Vdd) from=$&t0 to=$&t1
meas tran qdec integ i(Vdd) from=$&t0 to=$&twl
meas tran qbl integ i(Vdd) from=$&twl to=$&tdone
meas tran qsense integ i(Vdd) from=$&tdone to=$&tq
meas tran qrest integ i(Vdd) from=$&tq to=$&t1
let q_leak_pc = -ileak * (t1 - t0) * 1e12
let q_read_pc = -qall * 1e12
let q_decode_pc = -qdec * 1e12
let q_bitlines_pc = -qbl * 1e12
let q_sense_pc = -qsense * 1e12
let q_restore_pc = -qrest * 1e12
let e_read_pj = vs * (q_read_pc - q_leak_pc)
print e_read_pj q_read_pc q_leak_pc q_decode_pc q_bitlines_pc q_sense_pc q_restore_pc
.endc
.end

* energy: read energy of a 16-bit word of the whole BAUM macro, sequencer excluded (its kit cells are on vddc).
* LOW mode (T = 20 ns) from the corner's {vlow}: word 0 holds all zeros and word 15 all ones; word 0 is read (every q
* to 0), then word 15 (every bitline discharges and every q rises: the measured read), then two idle clocks.
* e_read_pj is vlow times the vdd charge over the read's cycle (from 0.5 ns before its clock edge), less the leakage
* charge of a cycle (mean i(vdd) over the idle cycles). The charge of each phase of the read is printed beside it:
* decode (clock to the far-end RWL of row 15), bitlines (RWL to rdone), sense (rdone to the last q) and restore (the
* rest of the cycle: wordline off, precharge).
.include ../netlist/baum.spice
.include pins.spice
.include stim/energy.spice
Vdd  vdd  0 {vlow}
Vddc vddc 0 {vlow}
Vdrv vdrv 0 {vlow}
.save v(vdd) i(Vdd) v(clk) v(xdut.rdone) v(xdut.xcore.rwl15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* trtol = 1 (ngspice's default is 7) lets truncation-error control place the steps on the read's edges, in place of a
* small step bound; the bound stays at 0.2 ns, with which no run of full steps ends a hair short of a clock edge or
* the stop time (doc/notes/tran-last-step.md, doc/notes/ci-budget.md).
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

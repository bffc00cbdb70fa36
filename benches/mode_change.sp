* mode_change: the whole BAUM macro across a change of supply range (design review DR3; BAUM architecture, section 2:
* the supply moves only with the clock stopped, and mode is set on an idle clock before the first access).
* FAST at T = 10 ns from the corner's {vdd}: reset, the idle clock that sets FAST, write word 15 = 0xA5C3 and word
* 0 = 0x5A3C, read 15, read 0. Clock stopped from 60 ns; the supplies fall from {vdd} to {vlow} between 80 and 180 ns.
* LOW at T = 20 ns from 260 ns: the idle clock that sets LOW (the replica's MIM plate, precharged to vdd in FAST, is
* grounded), read 15, read 0, an idle clock. Every read toggles all 16 q pins.
* bits_ok (of 80) counts the q bits right at five samples: each read just before the next clock edge (54.5, 64.5,
* 309.5 and 329.5 ns), and q held through the supply change (255 ns, the last word read, 0x5A3C).
.include ../netlist/baum.spice
.include pins.spice
.include stim/mode_change.spice
Vdd  vdd  0 pwl(0 {vdd} 80n {vdd} 180n {vlow})
Vddc vddc 0 pwl(0 {vdd} 80n {vdd} 180n {vlow})
Vdrv vdrv 0 pwl(0 {vdd} 80n {vdd} 180n {vlow})
.save v(vdd) v(clk) v(xdut.xcore.xrep.xtap.plate) v(xdut.mode_q)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* trtol = 1 (ngspice's default is 7): at the default, one 0.2 ns step crossed rdone's and sae's rise in a tt run, and
* the latch of column 1 missed a 1 that its bitline had read (word 4, 504 of 512 bits); with trtol = 1 it reads right
* (doc/notes/pattern-latch-step.md). The step bound stays at 0.2 ns.
.options trtol=1
.tran 0.2n 345n
.control
run
* sample time (ns) and the word expected on q0-15 there
let ts = vector(5)
let wexp = vector(5)
let ts[0] = 54.5e-9
let wexp[0] = 42435
let ts[1] = 64.5e-9
let wexp[1] = 23100
let ts[2] = 255e-9
let wexp[2] = 23100
let ts[3] = 309.5e-9
let wexp[3] = 42435
let ts[4] = 329.5e-9
let wexp[4] = 23100
let bits_ok = 0
let k = 0
while k < 5
  let tk = ts[k]
  meas tran vs find v(vdd) at=$&tk
  let w = wexp[k]
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran vq find v(q$b) at=$&tk
    let want = floor(w / 2) * 2 ne w
    let got = vq gt (vs / 2)
    if want eq got
      let bits_ok = bits_ok + 1
    end
    let w = floor(w / 2)
  end
  let k = k + 1
end
meas tran plate_min_v min v(xdut.xcore.xrep.xtap.plate) from=0 to=345n
print bits_ok plate_min_v
.endc
.end

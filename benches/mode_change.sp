* mode_change: the whole BAUM macro from FAST to LOW across a change of supply
.include ../netlist/baum.spice
.include pins.spice
.include stim/mode_change.spice
* FAST to 60 ns, then the clock stops and the supplies fall from 80 to 180 ns; LOW from 260 ns (DR3)
Vdd  vdd  0 pwl(0 {vdd} 80n {vdd} 180n {vlow})
Vddc vddc 0 pwl(0 {vdd} 80n {vdd} 180n {vlow})
Vdrv vdrv 0 pwl(0 {vdd} 80n {vdd} 180n {vlow})
.save v(vdd) v(clk) v(xdut.xcore.xrep.xtap.plate) v(xdut.mode_q)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* trtol = 1 (ngspice's default is 7): at the default one 0.2 ns step crossed rdone's and sae's rise in a pattern
* run, and a latch missed the 1 that its bitline had read.
.options trtol=1
* itl1 = 1000 (ngspice's default is 100): at tt the operating point with the sequencer's extracted kit cells needs
* more Newton iterations than that, and the gmin and source stepping that follow both fail.
.options itl1=1000
.tran 0.2n 345n
.control
run
* bits_ok of 80 (word 15 = 0xA5C3, word 0 = 0x5A3C): each read just before the next clock edge, and q held through the supply change at 255 ns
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

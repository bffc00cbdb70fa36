* standby: leakage of the whole BAUM macro with the clock stopped in LOW mode, sequencer excluded
.include ../netlist/baum.spice
.include pins.spice
.include stim/standby.spice
Vdd  vdd  0 {vlow}
Vddc vddc 0 {vlow}
Vdrv vdrv 0 {vlow}
.save v(vdd) i(Vdd)
.tran 0.2n 1200n
.control
run
let per = 20n
* leakage of each fill (zeros, ones, checkerboard) over the last two of three stopped cycles; i_leak_ua is the worst
* fill f: writes in cycles 2 + 19 f to 17 + 19 f, the clock stopped in cycles 18 + 19 f to 20 + 19 f
let a0 = 19 * per
let b0 = 21 * per
let a1 = 38 * per
let b1 = 40 * per
let a2 = 57 * per
let b2 = 59 * per
meas tran izeros avg i(Vdd) from=$&a0 to=$&b0
meas tran iones avg i(Vdd) from=$&a1 to=$&b1
meas tran icheck avg i(Vdd) from=$&a2 to=$&b2
let i_zeros_ua = -izeros * 1e6
let i_ones_ua = -iones * 1e6
let i_checker_ua = -icheck * 1e6
let i_leak_ua = max(max(i_zeros_ua, i_ones_ua), i_checker_ua)
print i_zeros_ua i_ones_ua i_checker_ua i_leak_ua
.endc
.end

* Measures of the access benches (access_fast, access_low), included by both decks; the deck gives the period as
* `.csparam per=...`. t_access_ns is the latest of the 32 q edges of the reads of cycles 5 (every q rises) and 7 (every
* q falls), each from its clock's 50 % point to the q pin's 50 % point. The stages of the rising read are printed
* beside it, and sae's peak and width. Every measure must find its edge: a missing edge leaves a vector undefined and voids the run.
.control
run
let vh = v(vdd)[0] / 2
* the reads of cycles 5 (q rises) and 7 (q falls); their clocks rise at (c + 1/2) T
let w5 = 5.3 * per
let w7 = 7.3 * per
meas tran tc5 when v(clk)=$&vh rise=1 td=$&w5
meas tran tc7 when v(clk)=$&vh rise=1 td=$&w7
let tacc = vector(32)
let k = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran tr$b when v(q$b)=$&vh rise=1 td=$&w5
  meas tran tf$b when v(q$b)=$&vh fall=1 td=$&w7
  let tacc[k] = tr$b - tc5
  let tacc[k + 1] = tf$b - tc7
  let k = k + 2
end
let t_access_ns = vecmax(tacc) * 1e9
meas tran trd when v(xdut.rd)=$&vh rise=1 td=$&w5
meas tran twl when v(xdut.xcore.rwl15)=$&vh rise=1 td=$&w5
meas tran tdone when v(xdut.rdone)=$&vh rise=1 td=$&w5
meas tran tsae when v(xdut.xcore.sae)=$&vh rise=1 td=$&w5
let tqlast = tr0
foreach b 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if tr$b > tqlast
    let tqlast = tr$b
  end
end
let t_clk_rd_ns = (trd - tc5) * 1e9
let t_rd_rwl_ns = (twl - trd) * 1e9
let t_rwl_rdone_ns = (tdone - twl) * 1e9
let t_rdone_sae_ns = (tsae - tdone) * 1e9
let t_sae_q_ns = (tqlast - tsae) * 1e9
* sae's pulse in both reads (rule R4): its peak over the read's cycle, as a fraction of vdd, and its width at 50 % of
* vdd; the lower of the two reads is printed.
let e5 = w5 + per
let e7 = w7 + per
meas tran sp5 max v(xdut.xcore.sae) from=$&w5 to=$&e5
meas tran sp7 max v(xdut.xcore.sae) from=$&w7 to=$&e7
meas tran sr5 when v(xdut.xcore.sae)=$&vh rise=1 td=$&w5
meas tran sf5 when v(xdut.xcore.sae)=$&vh fall=1 td=$&w5
meas tran sr7 when v(xdut.xcore.sae)=$&vh rise=1 td=$&w7
meas tran sf7 when v(xdut.xcore.sae)=$&vh fall=1 td=$&w7
let sae_peak_rel = sp5 / v(vdd)[0]
if sp7 < sp5
  let sae_peak_rel = sp7 / v(vdd)[0]
end
let sae_width_ns = (sf5 - sr5) * 1e9
if sf7 - sr7 < sf5 - sr5
  let sae_width_ns = (sf7 - sr7) * 1e9
end
print t_access_ns t_clk_rd_ns t_rd_rwl_ns t_rwl_rdone_ns t_rdone_sae_ns t_sae_q_ns sae_peak_rel sae_width_ns
.endc

* corners: saturation current of an nfet_01v8 and a pfet_01v8 at the corner against tt
Vdn dn 0 {vdd}
Vgn gn 0 {vdd}
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Vsp sp 0 {vdd}
Vgp gp 0 0
Vdp dp 0 0
XMP dp gp sp sp sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
.control
* this bench's own figures at tt, 1.8 V, 27 C (signoff sim signoff/baum.toml corners --corner tt, schematic, 2026-12-25)
let idn_tt = 501.05
let idp_tt = 200.75
* |VGS| = |VDS| = vdd; the rows run at 1.8 V and 27 C, so that only the process moves (DR6)
op
let idn_ua = -i(Vdn) * 1e6
let idp_ua = i(Vdp) * 1e6
let idn_rel = idn_ua / idn_tt
let idp_rel = idp_ua / idp_tt
let p_over_n = idp_rel / idn_rel
let fastest_rel = idn_rel
if idp_rel > idn_rel
  let fastest_rel = idp_rel
end
let slowest_rel = idn_rel
if idp_rel < idn_rel
  let slowest_rel = idp_rel
end
print idn_ua idp_ua idn_rel idp_rel p_over_n fastest_rel slowest_rel
.endc
.end

* corners: saturation current of a standard nfet_01v8 and pfet_01v8 (W = 1 um, L = 0.15 um, |VGS| = |VDS| = vdd) at
* the corner, each against its value at tt (design review DR6: the kit's section "sf" makes the NMOS fast and the PMOS
* slow, so the corner snfp must take "fs" and fnsp "sf"; this bench shows which device each corner makes slow or fast).
* The rows run it at 1.8 V and 27 C at every corner, so that only the process moves.
* idn_tt and idp_tt are this bench's own figures at tt, 1.8 V, 27 C (signoff sim signoff/baum.toml corners --corner tt,
* schematic, 2026-12-25); the tt row holds the bench to them.
Vdn dn 0 {vdd}
Vgn gn 0 {vdd}
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
Vsp sp 0 {vdd}
Vgp gp 0 0
Vdp dp 0 0
XMP dp gp sp sp sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
.control
let idn_tt = 501.05
let idp_tt = 200.75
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

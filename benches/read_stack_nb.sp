* read_stack_nb: read current of a lone read stack of kit devices at given sizes (DC)
.param wpg=0.78 lpg=0.35 wpd=0.56 lpd=1.0

* the bitcell's instance parameters (nrd=0 nrs=0 sa=0 sb=0 sd=0, junctions as xschem writes them), because the
* kit's default nrd = nrs = 0.14/w adds series resistance to a lone device
.subckt read_stack_nb rbl rwl q vss wpg=0.78 lpg=0.35 wpd=0.56 lpd=1.0
XRPG rbl rwl rx vss sky130_fd_pr__nfet_01v8 W={wpg} L={lpg} nf=1 ad={wpg*0.29} as={wpg*0.29} pd={2*(wpg+0.29)} ps={2*(wpg+0.29)}
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
XRPD rx q vss vss sky130_fd_pr__nfet_01v8 W={wpd} L={lpd} nf=1 ad={wpd*0.29} as={wpd*0.29} pd={2*(wpd+0.29)} ps={2*(wpd+0.29)}
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
.ends

Vq   q   0 {vlow}
Vrwl rwl 0 {vlow}
Vrbl rbl 0 {vlow}
Xs rbl rwl q 0 read_stack_nb wpg={wpg} lpg={lpg} wpd={wpd} lpd={lpd}

.control
op
let iread_ua = -i(Vrbl)*1e6
print iread_ua
.endc
.end

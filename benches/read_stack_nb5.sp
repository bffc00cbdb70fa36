* read_stack_nb5: read current of one read stack alone, RPG 0.78/0.5 um and RPD 0.44/0.7 um, q and rwl high,
* rbl at vlow (DC). The sweep's pick under the body-effect fault (architecture, section 4 as written: b scaled by
* (1 + eta)), kept to show the two picks apart by Monte Carlo (doc/notes/model-body-effect.md).
* Kit devices instantiated directly (not the bitcell), with the bitcell's instance parameters (nrd=0 nrs=0
* sa=0 sb=0 sd=0, junctions as xschem writes them), so the model's sizes can be checked by Monte Carlo:
* signoff sim signoff/baum.toml read_stack_nb5 --corner tt --samples 200 --at vlow=1.3 (run by
* tclsh model/stack_sigma.tcl --mc). vlow comes from signoff (the corner's params or --at); the deck sets none.
Vq   q   0 {vlow}
Vrwl rwl 0 {vlow}
Vrbl rbl 0 {vlow}
XRPG rbl rwl rx 0 sky130_fd_pr__nfet_01v8 W=0.78 L=0.5 nf=1 ad='0.78*0.29' as='0.78*0.29' pd='2*(0.78+0.29)' ps='2*(0.78+0.29)'
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
XRPD rx q 0 0 sky130_fd_pr__nfet_01v8 W=0.44 L=0.7 nf=1 ad='0.44*0.29' as='0.44*0.29' pd='2*(0.44+0.29)' ps='2*(0.44+0.29)'
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
.control
op
let iread_ua = -i(Vrbl)*1e6
print iread_ua
.endc
.end

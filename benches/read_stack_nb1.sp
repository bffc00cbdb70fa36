* read_stack_nb1: read current of one read stack alone, RPG 0.78/0.35 um and RPD 0.56/1.0 um, q and rwl high,
* rbl at vlow (DC). The sweep's pick at 20 uA, tt 1.3 V (model/stack_sigma.tcl --sweep).
* Kit devices instantiated directly (not the bitcell), with the bitcell's instance parameters (nrd=0 nrs=0
* sa=0 sb=0 sd=0, junctions as xschem writes them), so the model's sizes can be checked by Monte Carlo:
* signoff sim signoff/baum.toml read_stack_nb1 --corner tt --samples 200 --at vlow=1.3 (run by
* tclsh model/stack_sigma.tcl --mc). vlow comes from signoff (the corner's params or --at); the deck sets none.
Vq   q   0 {vlow}
Vrwl rwl 0 {vlow}
Vrbl rbl 0 {vlow}
XRPG rbl rwl rx 0 sky130_fd_pr__nfet_01v8 W=0.78 L=0.35 nf=1 ad='0.78*0.29' as='0.78*0.29' pd='2*(0.78+0.29)' ps='2*(0.78+0.29)'
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
XRPD rx q 0 0 sky130_fd_pr__nfet_01v8 W=0.56 L=1.0 nf=1 ad='0.56*0.29' as='0.56*0.29' pd='2*(0.56+0.29)' ps='2*(0.56+0.29)'
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
.control
op
let iread_ua = -i(Vrbl)*1e6
print iread_ua
.endc
.end

* hold: butterfly of one bitcell in hold, for the hold static noise margin
.csparam vsup={vdd}

Vdd  vdd  0 {vdd}
Vwbl wbl  0 {vdd}
Vwbb wblb 0 {vdd}
Vrbl rbl  0 {vdd}
Vwwl wwl  0 0
Vrwl rwl  0 0
Vf   f    0 0
* q forced through 1 mOhm (a few nV at the cell's microamps), qb sensed through 1 TOhm (about 1 pA), swapped by alter
Rq   f q  1m
Rqb  f qb 1T
* one instance, so that both curves carry the same mismatch draw
Xc wbl wblb rbl wwl rwl q qb vdd 0 bitcell

.control
* 1 mV steps: at fnsp 0 C, sample 18 (the lowest at the first run), 0.1 mV and 10 mV steps gave the same snm_mv to 0.1 mV
* q forced, then qb forced
dc vf 0 $&vsup 1m
alter rq = 1T
alter rqb = 1m
dc vf 0 $&vsup 1m
let qb_of_q = dc1.v(qb)
let q_of_qb = v(q)
* both curves on one grid, for meas/snm.tcl
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt qb_of_q q_of_qb
.endc
.end

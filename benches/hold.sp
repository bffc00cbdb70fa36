* hold: butterfly of one bitcell in hold (wwl = rwl = 0, bitlines at vdd), for the hold static noise margin
*
* One bitcell instance, so that both curves carry the same mismatch draw. The force source vf reaches q and qb through
* two bench resistors: the one of 1 mOhm forces its node, the one of 1 TOhm leaves the other node to the cell
* (it loads it with at most vdd / 1 TOhm, about 1 pA, against the microamps of a minimum inverter).
*   sweep 1: rq = 1 mOhm, rqb = 1 TOhm: q forced from 0 to vdd, qb read  -> qb_of_q (the right inverter's curve)
*   sweep 2: the two resistors swapped by alter: qb forced, q read     -> q_of_qb (the left inverter's curve)
* Both sweeps use the same grid, so both curves go to one file, butterfly.txt in the run folder, for meas/snm.tcl:
*   header "v-sweep qb_of_q q_of_qb", then one row a sweep point: forced voltage (V), qb with q forced to it (V),
*   q with qb forced to it (V). The figure (snm_mv) is printed by meas/snm.tcl alone; this deck prints none.
* signoff supplies the models, .temp, .param vdd and the mismatch seed.
.csparam vsup={vdd}

Vdd  vdd  0 {vdd}
Vwbl wbl  0 {vdd}
Vwbb wblb 0 {vdd}
Vrbl rbl  0 {vdd}
Vwwl wwl  0 0
Vrwl rwl  0 0
Vf   f    0 0
* forcing resistor (1 mOhm: a few nV of drop at the cell's microamps) and sensing resistor (1 TOhm), swapped by alter
Rq   f q  1m
Rqb  f qb 1T
Xc wbl wblb rbl wwl rwl q qb vdd 0 bitcell

.control
* 1 mV steps: at fnsp 0 C, sample 18 (the lowest at the first run), 0.1 mV and 10 mV steps gave the same snm_mv to 0.1 mV
dc vf 0 $&vsup 1m
alter rq = 1T
alter rqb = 1m
dc vf 0 $&vsup 1m
let qb_of_q = dc1.v(qb)
let q_of_qb = v(q)
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt qb_of_q q_of_qb
.endc
.end

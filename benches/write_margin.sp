* write_margin: write trip of 16 bitcells, each its own mismatch draw, at the supply {vdd}
.param sup={vdd}
Vdd vdd 0 'sup'
Vwwl wwl 0 'sup'
Vhi hi 0 'sup'
* The bitline falls from the supply in 200 ns, slow enough to be DC, so that each cell stays on its stored branch
* until it flips. A rise from 0 V would follow the written branch and find the far end of the hysteresis instead.
Vbl bl 0 PWL(0 'sup' 1n 'sup' 201n 0)
* eight cells written 0 through wbl (PGL against PUL), eight written 1 through wblb (PGR against PUR)
xa0 bl hi rbl0 wwl 0 qa0 qba0 vdd 0 bitcell
xa1 bl hi rbl1 wwl 0 qa1 qba1 vdd 0 bitcell
xa2 bl hi rbl2 wwl 0 qa2 qba2 vdd 0 bitcell
xa3 bl hi rbl3 wwl 0 qa3 qba3 vdd 0 bitcell
xa4 bl hi rbl4 wwl 0 qa4 qba4 vdd 0 bitcell
xa5 bl hi rbl5 wwl 0 qa5 qba5 vdd 0 bitcell
xa6 bl hi rbl6 wwl 0 qa6 qba6 vdd 0 bitcell
xa7 bl hi rbl7 wwl 0 qa7 qba7 vdd 0 bitcell
xb0 hi bl rbl0 wwl 0 qb0 qbb0 vdd 0 bitcell
xb1 hi bl rbl1 wwl 0 qb1 qbb1 vdd 0 bitcell
xb2 hi bl rbl2 wwl 0 qb2 qbb2 vdd 0 bitcell
xb3 hi bl rbl3 wwl 0 qb3 qbb3 vdd 0 bitcell
xb4 hi bl rbl4 wwl 0 qb4 qbb4 vdd 0 bitcell
xb5 hi bl rbl5 wwl 0 qb5 qbb5 vdd 0 bitcell
xb6 hi bl rbl6 wwl 0 qb6 qbb6 vdd 0 bitcell
xb7 hi bl rbl7 wwl 0 qb7 qbb7 vdd 0 bitcell
* read bitlines at the supply: the read stack is off (rwl low) and takes no part
vrbl0 rbl0 0 'sup'
vrbl1 rbl1 0 'sup'
vrbl2 rbl2 0 'sup'
vrbl3 rbl3 0 'sup'
vrbl4 rbl4 0 'sup'
vrbl5 rbl5 0 'sup'
vrbl6 rbl6 0 'sup'
vrbl7 rbl7 0 'sup'
* write driver's low level: wbl held against a cell whose q is forced to the supply, its pass gate at full strength
Vdlo dlo 0 0
Vqf qf 0 'sup'
xdrv dlo hi dwbl dwblb vdd 0 wdrv
vdwblb dwblb 0 'sup'
xf dwbl dwblb rblf wwl 0 qf qbf vdd 0 bitcell
vrblf rblf 0 'sup'
.ic
+ v(qa0)='sup' v(qba0)=0 v(qb0)=0 v(qbb0)='sup'
+ v(qa1)='sup' v(qba1)=0 v(qb1)=0 v(qbb1)='sup'
+ v(qa2)='sup' v(qba2)=0 v(qb2)=0 v(qbb2)='sup'
+ v(qa3)='sup' v(qba3)=0 v(qb3)=0 v(qbb3)='sup'
+ v(qa4)='sup' v(qba4)=0 v(qb4)=0 v(qbb4)='sup'
+ v(qa5)='sup' v(qba5)=0 v(qb5)=0 v(qbb5)='sup'
+ v(qa6)='sup' v(qba6)=0 v(qb6)=0 v(qbb6)='sup'
+ v(qa7)='sup' v(qba7)=0 v(qb7)=0 v(qbb7)='sup'
.control
set num_threads=1
tran 0.1n 202n 0 0.5n
set wr_singlescale
set wr_vecnames
* flip points for meas/flip.tcl
wrdata flip.txt v(bl) v(vdd) v(dwbl) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qbb0) v(qbb1) v(qbb2) v(qbb3) v(qbb4) v(qbb5) v(qbb6) v(qbb7)
.endc
.end

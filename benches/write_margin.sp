* write_margin: write trip of 16 bitcells, each its own mismatch draw, at the supply {vdd}
* With wwl at the supply, one write bitline is lowered from the supply to 0 V while the other stays at the supply;
* each cell starts holding the opposite value and flips where its stored node falls through half the supply. Eight
* cells store 1 and are written 0 through wbl (pass gate PGL against pull-up PUL), eight store 0 and are written 1
* through wblb (PGR against PUR). The bitline falls so that each cell stays on its stored branch until it flips (a
* rise from 0 V would follow the written branch and find the far end of the hysteresis instead).
* The fall is a 200 ns ramp, slow enough to be DC (about 6 mV a nanosecond, against flips of well under a nanosecond),
* in place of a DC sweep: ngspice solves each flip's sweep point again from scratch, which loses the other cells'
* branches and took 12 s a run with one sweep a cell.
* Figures: wtp_v (the lowest flip point of the 16 cells, bitline volts), wtp_rel (the same over the supply), drive_low_v
* (the write driver's low level against a cell at full strength) and wtp_margin_rel ((wtp_v - drive_low_v) over the
* supply). A cell that never flips leaves its measure empty, which voids the run.
.param sup={vdd}
.csparam sup_c=sup
Vdd vdd 0 'sup'
Vwwl wwl 0 'sup'
Vhi hi 0 'sup'
Vbl bl 0 PWL(0 'sup' 1n 'sup' 201n 0)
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
* The write driver's own low level: wdrv with d low and wen_c at the supply, holding wbl against one more cell whose
* node q is forced to the supply, so that its pass gate draws the most it can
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
let sv = sup_c
let h = 0.5*sv
* every cell must start on its stored branch
let bad = 0 + (v(qa0)[0] lt 0.9*sv) + (v(qbb0)[0] lt 0.9*sv) + (v(qa1)[0] lt 0.9*sv) + (v(qbb1)[0] lt 0.9*sv) + (v(qa2)[0] lt 0.9*sv) + (v(qbb2)[0] lt 0.9*sv) + (v(qa3)[0] lt 0.9*sv) + (v(qbb3)[0] lt 0.9*sv) + (v(qa4)[0] lt 0.9*sv) + (v(qbb4)[0] lt 0.9*sv) + (v(qa5)[0] lt 0.9*sv) + (v(qbb5)[0] lt 0.9*sv) + (v(qa6)[0] lt 0.9*sv) + (v(qbb6)[0] lt 0.9*sv) + (v(qa7)[0] lt 0.9*sv) + (v(qbb7)[0] lt 0.9*sv)
meas tran fa0 find v(bl) when v(qa0)=$&h fall=1
meas tran fb0 find v(bl) when v(qbb0)=$&h fall=1
meas tran fa1 find v(bl) when v(qa1)=$&h fall=1
meas tran fb1 find v(bl) when v(qbb1)=$&h fall=1
meas tran fa2 find v(bl) when v(qa2)=$&h fall=1
meas tran fb2 find v(bl) when v(qbb2)=$&h fall=1
meas tran fa3 find v(bl) when v(qa3)=$&h fall=1
meas tran fb3 find v(bl) when v(qbb3)=$&h fall=1
meas tran fa4 find v(bl) when v(qa4)=$&h fall=1
meas tran fb4 find v(bl) when v(qbb4)=$&h fall=1
meas tran fa5 find v(bl) when v(qa5)=$&h fall=1
meas tran fb5 find v(bl) when v(qbb5)=$&h fall=1
meas tran fa6 find v(bl) when v(qa6)=$&h fall=1
meas tran fb6 find v(bl) when v(qbb6)=$&h fall=1
meas tran fa7 find v(bl) when v(qa7)=$&h fall=1
meas tran fb7 find v(bl) when v(qbb7)=$&h fall=1
* least of the 16 flip points
let w = fa0
let w = 0.5*(w + fa1 - abs(w - fa1))
let w = 0.5*(w + fa2 - abs(w - fa2))
let w = 0.5*(w + fa3 - abs(w - fa3))
let w = 0.5*(w + fa4 - abs(w - fa4))
let w = 0.5*(w + fa5 - abs(w - fa5))
let w = 0.5*(w + fa6 - abs(w - fa6))
let w = 0.5*(w + fa7 - abs(w - fa7))
let w = 0.5*(w + fb0 - abs(w - fb0))
let w = 0.5*(w + fb1 - abs(w - fb1))
let w = 0.5*(w + fb2 - abs(w - fb2))
let w = 0.5*(w + fb3 - abs(w - fb3))
let w = 0.5*(w + fb4 - abs(w - fb4))
let w = 0.5*(w + fb5 - abs(w - fb5))
let w = 0.5*(w + fb6 - abs(w - fb6))
let w = 0.5*(w + fb7 - abs(w - fb7))
let rel = w/sv
meas tran drive_low_v find v(dwbl) at=1n
let mrel = (w - drive_low_v)/sv
if bad = 0
  echo "wtp_v = $&w"
  echo "wtp_rel = $&rel"
  echo "drive_low_v = $&drive_low_v"
  echo "wtp_margin_rel = $&mrel"
else
  echo "error: $&bad cells did not start on their stored branch"
end
.endc
.end

* read_stack: read current of one bitcell's read stack, q high, rwl and rbl at the LOW supply (DC)
* The 6T core is held by .ic-free forcing: q is driven to vlow and qb to 0 through the cell's own ports.
Vs   vdd 0 {vlow}
Vq   q   0 {vlow}
Vqb  qb  0 0
Vrwl rwl 0 {vlow}
Vrbl rbl 0 {vlow}
Vw   wbl 0 {vlow}
Vwb  wblb 0 {vlow}
Vwwl wwl 0 0
Xc wbl wblb rbl wwl rwl q qb vdd 0 bitcell
.control
op
let iread_ua = -i(Vrbl)*1e6
print iread_ua
.endc
.end

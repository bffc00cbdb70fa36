* read_stack: read current of one bitcell's read stack, q high, rwl and rbl at the LOW supply (DC)
Vs   vdd 0 {vlow}
* the 6T core forced through the cell's own ports, q high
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

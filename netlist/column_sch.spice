* BAUM column for the mismatch benches: the column's own leaf cells under another name, so that the devices of one
* cell stay reachable by name (m.xcol.xb15.xmrpg.msky130_fd_pr__nfet_01v8) once the drawn column's extracted netlist
* renumbers its own. Hand-written, but for the 16 cell lines, which a one-line shell loop typed out; rows, ports and
* probes as in the column.
* rbl_wire is the read bitline's wire capacitance: 8.85 fF, the sum of every capacitor on rbl in the drawn column's
* extraction (signoff extract signoff/column.toml column, couplings counted whole), so that rbl here carries what rbl
* carries there.
.subckt column_sch rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 pre_c_n pre_c wen_c sae saeb d q vdd vss
+ rbl_wire=8.85f
xb0 wbl wblb rbl wwl0 rwl0 q0 qb0 vdd vss bitcell
xb1 wbl wblb rbl wwl1 rwl1 q1 qb1 vdd vss bitcell
xb2 wbl wblb rbl wwl2 rwl2 q2 qb2 vdd vss bitcell
xb3 wbl wblb rbl wwl3 rwl3 q3 qb3 vdd vss bitcell
xb4 wbl wblb rbl wwl4 rwl4 q4 qb4 vdd vss bitcell
xb5 wbl wblb rbl wwl5 rwl5 q5 qb5 vdd vss bitcell
xb6 wbl wblb rbl wwl6 rwl6 q6 qb6 vdd vss bitcell
xb7 wbl wblb rbl wwl7 rwl7 q7 qb7 vdd vss bitcell
xb8 wbl wblb rbl wwl8 rwl8 q8 qb8 vdd vss bitcell
xb9 wbl wblb rbl wwl9 rwl9 q9 qb9 vdd vss bitcell
xb10 wbl wblb rbl wwl10 rwl10 q10 qb10 vdd vss bitcell
xb11 wbl wblb rbl wwl11 rwl11 q11 qb11 vdd vss bitcell
xb12 wbl wblb rbl wwl12 rwl12 q12 qb12 vdd vss bitcell
xb13 wbl wblb rbl wwl13 rwl13 q13 qb13 vdd vss bitcell
xb14 wbl wblb rbl wwl14 rwl14 q14 qb14 vdd vss bitcell
xb15 wbl wblb rbl wwl15 rwl15 q15 qb15 vdd vss bitcell
xpre rbl wbl wblb pre_c_n wen_c vdd blpre
xwd d wen_c wbl wblb vdd vss wdrv
xsa rbl sae saeb pre_c q vdd vss sense
cwrbl rbl vss {rbl_wire}
cwwbl wbl vss 8.3f
cwwblb wblb vss 8.3f
.ends column_sch

* BAUM column under its own name, so that a mismatch bench reaches one cell's devices by name
.subckt column_sch rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 pre_c_n pre_c wen_c sae saeb d q vdd vss
+ rbl_wire=8.85f
* cells typed out by a shell loop that is not kept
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
* rbl_wire: every capacitor on rbl in the drawn column's extraction, couplings counted whole
cwrbl rbl vss {rbl_wire}
* write bitlines: their wire in the same extraction
cwwbl wbl vss 12.9f
cwwblb wblb vss 11.4f
.ends column_sch

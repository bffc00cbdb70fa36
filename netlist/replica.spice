* BAUM replica column: two always-discharging cells on a column-like rrbl time rdone
.subckt replica rrwl tap pre_c_n rdone vdd vss
* Nr = 2 replica cells: repeated instances (no m=), each its own mismatch draw; more cells lower the rule's factor by a
* few % while C_rep grows with Nr
xr0 rrbl rrwl vdd vss rcell
xr1 rrbl rrwl vdd vss rcell
* 16 bitcell loads, as the column's 16 cells on rbl: rwl and wwl at vss, write bitlines at vdd; q tied to vss and qb to
* vdd, so their read pull-downs are off and no leakage helps rrbl down (the late side)
xl0 vdd vdd rrbl vss vss vss vdd vdd vss bitcell
xl1 vdd vdd rrbl vss vss vss vdd vdd vss bitcell
xl2 vdd vdd rrbl vss vss vss vdd vdd vss bitcell
xl3 vdd vdd rrbl vss vss vss vdd vdd vss bitcell
xl4 vdd vdd rrbl vss vss vss vdd vdd vss bitcell
xl5 vdd vdd rrbl vss vss vss vdd vdd vss bitcell
xl6 vdd vdd rrbl vss vss vss vdd vdd vss bitcell
xl7 vdd vdd rrbl vss vss vss vdd vdd vss bitcell
xl8 vdd vdd rrbl vss vss vss vdd vdd vss bitcell
xl9 vdd vdd rrbl vss vss vss vdd vdd vss bitcell
xl10 vdd vdd rrbl vss vss vss vdd vdd vss bitcell
xl11 vdd vdd rrbl vss vss vss vdd vdd vss bitcell
xl12 vdd vdd rrbl vss vss vss vdd vdd vss bitcell
xl13 vdd vdd rrbl vss vss vss vdd vdd vss bitcell
xl14 vdd vdd rrbl vss vss vss vdd vdd vss bitcell
xl15 vdd vdd rrbl vss vss vss vdd vdd vss bitcell
* precharge: 4 copies of the column's blpre (its rbl device; the write-bitline devices are off, wen_c at vdd, and
* shorted). rrbl carries 4 to 6 times C_rbl; with 2 copies it took 5.9 ns from a full discharge to 0.9 vdd in LOW at
* ss (unit_replica, first cut), against the column's 1.5 ns budget; 4 copies are a compromise between that time and
* the drain junctions (about 0.5 fF each, part of C_dev) and pre_c_n's load (about 1.6 fF each)
xp0 rrbl vdd vdd pre_c_n vdd vdd blpre
xp1 rrbl vdd vdd pre_c_n vdd vdd blpre
xp2 rrbl vdd vdd pre_c_n vdd vdd blpre
xp3 rrbl vdd vdd pre_c_n vdd vdd blpre
* fixed load, both modes: 5.15 x 5.15 um, 48.2 fF with res and cap low, so that C_rep / Nr clears the replica rule's
* factor in FAST (1.593 C_rbl at 1.62 V) by 5.8 % at snfp_caplow, the least corner; top plate on rrbl, bottom plate
* (metal 3) on vss
xcfix rrbl vss sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
* LOW-mode tap: MIM to a plate grounded in LOW, precharged to vdd with rrbl in FAST; its CT (2.4 x 2.4 um, 10.7 fF
* with res and cap low) leaves LOW 5.9 % over the factor 1.752 C_rbl at 1.25 V there
xtap rrbl tap pre_c_n vdd vss rtap
* detector: the sense's skewed inverter, then a buffer
xdet rrbl pre_c_n rdone vdd vss rdet
* wire load: rbl's wire in the drawn column's extraction, every capacitor on rbl summed
cwrrbl rrbl vss 8.85f
.ends replica

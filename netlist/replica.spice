* BAUM replica column: times the read. rrwl (the dummy row's wordline, whose edge is about a real RWL's far end)
* turns on Nr = 2 replica cells (rcell: the bitcell's read stack with q tied high) that discharge the replica bitline
* rrbl; rdet (the sense's skewed inverter copied, then a buffer) raises rdone when rrbl falls through the same trip as
* the column's sense. rrbl carries the column's rbl loads (16 bitcells, precharge, detector, wire) plus a fixed MIM
* load in both modes and the LOW tap (rtap), so that the Nr cells reach the trip later than the weakest column cell.
* Ports: rrwl tap pre_c_n rdone vdd vss (BAUM architecture, section 3). tap is high (full vdd) in LOW, low in FAST.
* Probes: rrbl, the tap's plate xtap.plate, the detector's inverter output xdet.dn.
*
* ---- Replica rule (BAUM architecture, section 3), per mode at its lowest supply:
*   C_rep / Nr >= (1 + m)(1 + 4 s / sqrt(Nr)) C_rbl / (1 - 4 s - 4 sqrt(2) sigma_trip / dV)
*   m = 0.1 (latch setup), sigma_trip = 15 mV (one skewed inverter's trip), trip taken at 0.6 vdd (the top of the
*   sense's 0.53-0.61 vdd), dV = 0.4 vdd. s for the read stack of the model's pick (RPG 0.78/0.35, RPD 0.56/1.0;
*   Monte Carlo 1.92 % at tt 1.3 V, 200 samples, schematic), taken with room for the slow corners: 3 % FAST, 3.5 % LOW.
*   FAST, 1.62 V: dV = 0.648 V: 4 sqrt(2) 15 mV / dV = 0.131; denominator 1 - 0.12 - 0.131 = 0.749;
*                 Nr = 2: numerator 1.1 (1 + 0.12 / 1.414) = 1.193; C_rep / Nr >= 1.593 C_rbl (the bench's
*                 rep_need_fast at 1.8 V, whose dV is larger: 1.566)
*   LOW, 1.25 V:  dV = 0.500 V: 0.170; denominator 1 - 0.14 - 0.170 = 0.690;
*                 Nr = 2: numerator 1.1 (1 + 0.14 / 1.414) = 1.209; C_rep / Nr >= 1.752 C_rbl (bench at 1.3 V: 1.735)
*   Nr = 2: more cells lower the factor by a few % while C_rep grows with Nr.
* ---- The capacitors, sized at the kit's low MIM limit (second review, case 4). The kit's MIM model is
*   C = ca (W + dw)(L + dw): ca = 2.00 fF/um2, dw = 0.15 um typical; cap = low: ca = 1.78, dw = 0.055;
*   cap = high: ca = 2.23, dw = 0.245; mismatch 0.47 % um / sqrt(area), negligible here.
*   Measured on the schematic column (unit_replica, tt, cfix 4.6 x 4.6 and CT 2.2 x 2.2, typical MIM 45.1 and 11.0 fF):
*   rrbl's own load without the MIMs is 27.5 fF in FAST (the floating tap and its plate junction included) and 24.7 fF
*   in LOW, with the 8.3 fF wire estimate; the drawn column's rbl carries 10.1 fF of wire (its extraction), which
*   rrbl copies below, so 29.3 and 26.5 fF. C_rbl of the drawn column, by charge: 23.8 fF (unit_replica, tt, extracted).
*   cfix, in both modes (case 3: FAST has no tap): 5.3 x 5.3 um: 51.0 fF low, 59.4 typical, 68.6 high.
*     FAST at cap = low: C_rep = 29.3 + 51.0 = 80.3 fF = 1.69 (2 C_rbl), rule 1.593 at 1.62 V: +5.9 %.
*   rtap's CT, LOW only: 2.4 x 2.4 um: 10.7 fF low, 13.0 typical, 15.5 high.
*     LOW at cap = low: C_rep = 26.5 + 51.0 + 10.7 = 88.2 fF = 1.85 (2 C_rbl), rule 1.752 at 1.25 V: +5.8 %.
*   MIM area 28.1 + 5.8 = 34 um2. The first cut's stack (RPG 0.6/0.15, RPD 0.42/0.5, s about 5.4 %) needed 41 um2.
* ---- Still to be shown (project row read_4sigma, not built yet): one cell 4 s weak in the farthest row, fixed-seed
*   mismatch samples over sense, rdet and the replica cells, must read right in LOW at ss, snfp and fnsp with cap = low
*   (the signoff corners ss, snfp and fnsp carry cap = high, which only makes rdone later), and in FAST likewise.
*
.subckt replica rrwl tap pre_c_n rdone vdd vss
* Nr = 2 replica cells: repeated instances (no m=), each its own mismatch draw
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
* fixed load, both modes: kit MIM, 5.3 x 5.3 um (sizing above); top plate on rrbl, bottom plate (metal 3) on vss
xcfix rrbl vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
* LOW-mode tap: MIM to a plate grounded in LOW, precharged to vdd with rrbl in FAST
xtap rrbl tap pre_c_n vdd vss rtap
* detector: the sense's skewed inverter, then a buffer
xdet rrbl pre_c_n rdone vdd vss rdet
* wire load, as the drawn column's rbl (its extraction: 10.1 fF on rbl, couplings counted whole)
cwrrbl rrbl vss 10.1f
.ends replica

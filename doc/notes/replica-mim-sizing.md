# Replica MIM loads

The replica times the read. rrwl (the dummy row's wordline, whose edge is about a real RWL's far end) turns on Nr = 2
replica cells, each the bitcell's read stack with q tied high, and they discharge rrbl. rdet, a copy of the sense's
skewed inverter followed by a buffer, raises rdone when rrbl falls through the same trip as the column's sense. rrbl
carries the loads of a column's rbl (16 bitcells, four precharge copies, the detector and a copy of rbl's wire), a
fixed MIM capacitor cfix in both modes and, in LOW only, rtap's MIM capacitor CT. The two cells then reach the trip
later than the weakest cell of any column.

## The rule

The replica is late enough in a mode when, at its lowest supply,

    C_rep / Nr >= (1 + m)(1 + 4 s / sqrt(Nr)) C_rbl / (1 - 4 s - 4 sqrt(2) sigma_trip / dV)

| term | value | where it comes from |
|---|---|---|
| m | 0.1 | latch setup |
| sigma_trip | 15 mV | one skewed inverter's trip |
| trip | 0.6 vdd | the top of the sense's 0.53 to 0.61 vdd |
| dV | 0.4 vdd | swing from the precharge to the trip |
| s, FAST | 3 % | Monte Carlo 1.92 % at tt, 1.3 V (200 samples, schematic), with room for the slow corners |
| s, LOW | 3.5 % | as FAST, with more room, since s grows at the lower supply |

In FAST at 1.62 V, dV is 0.648 V and 4 sqrt(2) sigma_trip / dV is 0.131, so the denominator is 1 - 0.12 - 0.131 =
0.749. With Nr = 2 the numerator is 1.1 (1 + 0.12 / 1.414) = 1.193, and C_rep / Nr must be at least 1.593 C_rbl. In
LOW at 1.25 V, dV is 0.500 V, the trip term 0.170, the denominator 0.690 and the numerator 1.209, so the factor is
1.752. unit_replica computes the factor at the supply it runs at (1.566 at 1.8 V, 1.735 at 1.3 V) and prints the
margin over it as rep_margin_fast_pct and rep_margin_low_pct. More replica cells lower the factor by a few %, while
C_rep grows with Nr.

## The MIM model

The kit's cap_mim_m3_1 gives C = camimc wc lc + 2 cpmimc (wc + lc), with wc = W + m3_dw + tol_m3 (lc likewise) and
m3_dw = -0.025 um. tol_m3 follows the res setting of the corner, camimc and cpmimc the cap setting.

| corner setting | camimc (fF/um2) | cpmimc (fF/um) | tol_m3 (um) | cfix 5.15 x 5.15 (fF) | CT 2.4 x 2.4 (fF) |
|---|---|---|---|---|---|
| typical | 2.000 | 0.19 | 0 | 56.4 | 13.1 |
| res low, cap low | 1.778 | 0.03 | +0.0455 | 48.2 | 10.7 |
| res high, cap low | 1.778 | 0.03 | -0.065 | 46.1 | 9.8 |
| res high, cap high | 2.231 | 0.35 | -0.0455 | 64.7 | 15.4 |

The mismatch term of the model is 2.8 % over the square root of the area in um2, about 0.5 % for cfix, which is small
against the margins below. The loads are sized at cap = low (BAUM design review, second round, case 4), which only
the corners of signoff/caplow.toml reach; the locked corners ss, snfp and fnsp carry cap = high, which makes rdone
later.

## Sizes for the level-latch column

The column redrawn for the level-latch sense carries less on rbl: 8.85 fF of wire in its extraction against 10.1 fF,
and C_rbl by charge at snfp with res and cap low 23.84 fF in FAST and 23.47 fF in LOW against 25.0 and 24.5 fF. rrbl's
wire copy (cwrrbl) follows the extraction to 8.85 fF. With cfix still 5.3 um a side, unit_replica at snfp_caplow gave
+9.70 % in FAST and +9.33 % in LOW. cfix was cut to 5.15 um a side, which brings both margins back to what the
former sizing left there (+6.0 % and +5.8 % after the third attempt on C_rbl). CT stays 2.4 um a side, because the two modes came out equal with it. The MIM
area falls from 34.0 to 32.3 um2.

unit_replica on the drawn column, extracted, with cfix 5.15 x 5.15 um, CT 2.4 x 2.4 um and cwrrbl 8.85 fF
(`signoff sim signoff/caplow.toml unit_replica --corner CORNER` and `signoff sim signoff/baum.toml unit_replica
--corner tt`, 2026-12-26):

| corner | C_rbl FAST (fF) | C_rep FAST (fF) | margin FAST | C_rbl LOW (fF) | C_rep LOW (fF) | margin LOW |
|---|---|---|---|---|---|---|
| snfp_caplow | 23.84 | 80.39 | +5.83 % | 23.47 | 87.03 | +5.88 % |
| ss_caplow | 23.07 | 80.02 | +8.86 % | 23.09 | 87.92 | +8.69 % |
| fnsp_caplow | 20.94 | 76.02 | +13.93 % | 20.56 | 83.06 | +15.34 % |
| tt | 22.03 | 85.34 | +23.70 % | 21.77 | 94.74 | +25.39 % |

The least corner is snfp with res and cap low, as before. The caplow corners take res low, so they hold tol_m3 at
+0.0455 um. With res high and cap low, cfix and CT would come out 2.0 and 0.9 fF lower. From the loads measured at
snfp_caplow, that would leave about +3.2 % in FAST and +2.3 % in LOW (computed from the model, not simulated). The
former sizing was in the same place (about +3.4 % and +2.3 % from its own loads).

The smaller cfix brings rdone earlier, so the reads of a 4-sigma weak cell were run again, on the schematic column
column_sch with rbl_wire at 8.85 fF (2026-12-26). In LOW with res and cap low (`signoff sim signoff/caplow.toml
read_4sigma --corner CORNER`), bits_ok was 2 of 2 at snfp_caplow, ss_caplow and fnsp_caplow, with margin_ns 1.32, 1.99
and 1.52 ns. In FAST at ff (`signoff sim signoff/baum.toml read_4sigma --corner ff --samples 0 --at fast=1`),
bits_ok was 2 of 2 with margin_ns 0.43 ns, and rule_r2's lag was 15.5 ps. The other corners and LOW at the locked
corners were not run here.

# The sense's trip: DC point against unit_column's v_trip

**Seen:** unit_column's v_trip, the level of rbl where sn crosses it during a read, is 0.36 V in LOW and 0.50 V in FAST
at tt (about 0.28 of the supply; `signoff sim signoff/baum.toml unit_column --corner tt`, column extracted,
2026-12-26). The sense's schematic gives the skewed inverter's trip as 0.53 to 0.61 of the supply.

**Cause:** the two are different figures. A DC sweep of rbl on the sense cell alone (schematic, tt, 27 C, header on,
precharge off, sae low; plain ngspice on a scratch deck with signoff's tt header, 2026-12-26) puts the point where sn
equals rbl at 0.748 V of 1.25 V (0.598 of the supply) and at 0.980 V of 1.8 V (0.544). In a read, rbl falls faster
than sn can rise into the latch's input load, so sn meets rbl lower down.

**Fix:** none needed. The schematic's figure is the DC trip; v_trip is a transient figure and reads lower.

# The model's standby current was taken before the core had settled

**Seen:** the model bench took I_STANDBY_UA from the core current on the idle clock after the last read (7.5 to 8.9
periods). At ss in LOW mode that gave 1.04 uA, against 0.05 to 0.09 uA in LOW at the other corners (CI run of
3d24b53). A copy of that corner's slice deck from the CI run of d781b2c, run on to 600 ns, fell to 2 nA in the column.

**Cause:** the slice deck presets only the read word's cell of column 0, as the access benches do, so the other 15
cells of the column start at the operating point's metastable balance, with q and qb both at 0.56 V. At ss, 0 C,
1.25 V they stay near it long after the schedule, and each draws crowbar current through both inverters. A run of the
slice deck in LOW at ss with the clock stopped after the last read and every node saved (plain ngspice on the bench's
own deck, 2026-12-26) shows row 14 resolved by 240 ns and rows 0 to 13 at about 285 ns. The core current rises from
1.0 uA at the end of the schedule (160 ns) to a mean of 77 uA over 270 to 280 ns, and it is 0.01 uA from 300 ns on.
The idle-clock window lay before all of this. The same deck in FAST at ss shows no such hump after the schedule.

The longer runs showed a second hazard. While the core is quiet, the supply currents ring from one time step to the
next (trapezoidal integration). In FAST at ss, i(vdd) and 16 times i(vcol) ring together by about 4.5 uA. A mean whose
ends are interpolated inside a step keeps part of that ringing, so over 5 ns windows it swung between -0.14 and
+0.16 uA around a current of 0.01 uA.

**Fix:** the slice deck stops the clock after the last read (the access schedule's closing idle cycle becomes a
stopped one) and runs 8 periods and one more past the schedule, to 171 ns in FAST and 341 ns in LOW. The standby
current is the mean over that last period, taken over the run's own time points only, so that the ringing cancels in
each step's trapezoid. The window fails if its two halves differ by more than a fifth of its mean. That catches a
window inside the crowbar hump, though not one on the slow rise before it (1.03 and 1.08 uA over 160 to 170 and 170 to
180 ns).

The current still falls slowly after the window. The node that moves most then is a stack node of the row decoder
(xwd.s1), which drifts down by leakage. At ss in LOW the current is 9.3 nA over 320 to 340 ns and 4.4 nA at 870 ns, and
in FAST 17 nA over 160 to 170 ns and 6.8 nA at 500 ns. Both lie far below the whole macro's leakage row, which stays
the figure to use for standby.

The longer slice runs cost about 15 s of CPU time a corner, some 4 % of the bench's 5.7 to 7.3 minutes. The ss slice
decks of the bench's runs before and after, run alternately twice by plain ngspice on one core (2026-12-26), took 13 s
more in FAST (111 and 119 s before, 125 and 131 s after) and 2.5 s more in LOW (119 and 122 s before, 123 and 122 s
after), where the stopped clock saves the idle cycle's steps.

Presetting all 16 cells of column 0 would remove the wait, but the slice would then no longer start as the macro's
access decks do, which leave 240 cells metastable as well, so the slice keeps their start.

**Result:** `signoff sim -j 1 signoff/baum.toml model --corner ss` and `--corner tt`, before and after, 2026-12-26
(model, column extracted). The stages do not change.

| corner | figure | before | after |
|---|---|---|---|
| ss | i_standby_fast_ua | 0.114 | 0.0167 |
| ss | i_standby_low_ua | 1.037 | 0.00925 |
| ss | e_read_fast_pj, e_write_fast_pj | 4.712, 1.895 | 4.714, 1.897 |
| ss | e_read_low_pj, e_write_low_pj | 2.784, 1.164 | 2.809, 1.190 |
| ss | fast_err_pct, low_err_pct | 0.106, 0.420 | 0.106, 0.420 |
| tt | i_standby_fast_ua | 0.107 | 0.0196 |
| tt | i_standby_low_ua | 0.0534 | 0.00991 |
| tt | e_read_fast_pj, e_write_fast_pj | 5.833, 2.787 | 5.834, 2.789 |
| tt | e_read_low_pj, e_write_low_pj | 2.993, 1.184 | 2.995, 1.185 |
| tt | fast_err_pct, low_err_pct | 0.275, 0.129 | 0.275, 0.129 |

The same bench after the change at ff, snfp and fnsp (2026-12-26) gives i_standby_fast_ua 0.0837, 0.0170 and 0.0311,
i_standby_low_ua 0.0410, 0.00937 and 0.0179, and fast_err_pct and low_err_pct at most 0.79 %, so every window passed
its check.

# Crossings of the ranges

Each block's shortest bench was run once at seven crossings of the specification's ranges that the locked corners
leave out (`make crossings`, configuration benches/crossings.toml, 2026-12-25, on the drawn column extracted and the
replica as committed; rows and figures in build/crossings/). Supplies are 1.62 V FAST and 1.25 V LOW unless named.
hold runs 30 mismatch samples at 1.25 V and both temperatures at the crossing's process; read_4sigma_mc runs 8.

| crossing | process, temp, res and cap | column (bits FAST, LOW) | replica rule FAST, LOW (%) | R3, R7 (ns) | old row's glitch (mV) | read_4sigma FAST, LOW | write_release | hold (mV) |
|---|---|---|---|---|---|---|---|---|
| x_ss_cold_caplow | ss, 0 C, low | 2, 2 | 5.5, 4.9 | 0.42, 0.43 | 0.13 | 2, 2 | 2 | 455.4 |
| x_ss_hot | ss, 70 C, high | 2, 2 (sae moved, below) | 28.4, 30.7 | 0.41, 0.39 | 0.12 | 2, 2 | 2 | 455.4 |
| x_ff_hot_low | ff, 70 C, low | 2, 2 | 7.8, 8.4 | 0.30, 0.27 | 0.14 | 2, 2 | 2 | 457.8 |
| x_ff_hot_low_caphigh | ff, 70 C, high | 2, 2 | 32.0, 36.1 | 0.30, 0.27 | 0.14 | 2, 2 | 2 | 457.8 |
| x_ff_cold_high | ff, 0 C, low, 1.98 and 1.35 V | 2, 2 | 12.3, 12.0 | 0.19, 0.20 | 0.17 | 2, 2 | 2 | 457.8 |
| x_snfp_hot | fs, 70 C, high | 2, 2 | 24.3, 26.3 | 0.34, 0.30 | 0.11 | 2, 2 | 2 | 424.3 |
| x_fnsp_cold | sf, 0 C, high | 2, 2 | 36.0, 40.3 | 0.38, 0.40 | 0.15 | 2, 2 | 2 | 333.7 |

read_4sigma_mc read its one bit right in every sample at every crossing, and write_release_order (wen_c's release after
wwl15 fell to 0.1 of the supply) lies between 0.20 and 0.43 ns.

**The one miss, and its fix.** At x_ss_hot unit_column first gave no value: in FAST its q did not rise. That bench
times sae from a fixed source, not from the replica, and at ss, 70 C on the drawn column the sense's output crossed
0.114 ns before the fixed sae edge at 8.0 ns, too little for the latch's master, so it captured 0 (LOW read right
there). The macro times sae from the replica: access_fast at ss, 70 C, 1.62 V reads every q edge right (4.36 ns,
`signoff sim signoff/baum.toml access_fast --corner ss --at vdd=1.62 --at temp=70`, extracted column, 2026-12-25).
The bench's fixed edge was early for the slowest bitline, so it now rises at 8.3 ns (16.8 ns for the second read),
still inside the read wordline's window, which closes at 8.5 ns. Run again on 2026-12-26 (`signoff sim -j 1
benches/crossings.toml unit_column --corner x_ss_hot` and `signoff sim -j 1 signoff/baum.toml unit_column --corner
tt`, extracted column): bits_ok 2 in both modes at both, t_cq_ns 0.91 and 2.02 ns at x_ss_hot, 0.58 and 1.46 ns at tt.

The first pass of the same crossings, on the schematic column before the replica's cfix grew, was met throughout.

# Standby leakage against a register file

**Seen:** a register file of the kit's hd flip-flops (16 x 16), run through the standby bench's schedule at ff, 70 C,
1.35 V, draws 0.145 uA in its worst fill. BAUM drew 0.435 uA there (CI run of c91fb09, schematic). Single devices at
that corner leak 1.06 nA (pfet_01v8, 0.42/0.15), 0.005 nA (pfet_01v8_hvt, same size) and 0.005 nA (nfet_01v8), so the
bitcell's two standard-VT pull-ups made nearly all of its 1.08 nA.

**Fix 1:** the bitcell's pull-ups are pfet_01v8_hvt (same size). The standby bench then gives 0.1494 uA (zeros 0.149,
ones 0.092, checkerboard 0.131), and hold_snm's lowest sample is 333.7 mV at fnsp, 0 C, 1.25 V (30 samples at every
corner and both temperatures; 347.2 mV before). Runs: `signoff sim signoff/baum.toml standby --corner ff --at
vlow=1.35` and `signoff sim signoff/baum.toml hold --corner C --at vdd=1.25 --at temp=T --samples 30`, schematic,
2026-12-25.

**Where the rest goes:** a scratch copy of that standby run with a supply for each block (not committed) gave, in the
zeros fill and the ones fill, in nA: rowdec 30.7 and 30.7, 16 blpre 67.7 and 29.1, 16 wdrv -4.7 and 17.0, 16 sense 12.1
and 12.1, 256 bitcells 2.9 and 2.9, replica 1.4, ctl 0.7. A DC operating point of one column in the same state gives
blpre 0.03 nA, so the blpre figure is not leakage through its own devices: the bench's window starts 20 ns after the
last write, and the bitlines are still topping up the stack nodes that the write left low (the write driver's series
node, the read stacks' middle nodes), through off devices, which is data-dependent. rowdec's 30.7 nA is the off pfets
of the 34 line drivers (RWL and WWL of 16 rows and the dummy row).

**Fix 2:** the write path's line drivers (the WWL inverter pfet of wldrv and the wen_c driver of ctl) are off the read
path and off in standby, so they are pfet_01v8_hvt at L = 0.15 (standard at L = 0.18 before), with the same drive at
ss. The RWL drivers stay standard, because they set the read access. The standby bench then gives 0.1393 uA (zeros
0.139, ones 0.090, checkerboard 0.129), below the register file's 0.145 uA. unit_rowdec at ss, 0 C, 1.25 V: wr to WWL
2.47 ns (2.34 before), R7 release 1.01 ns after the WWL fell (1.10 before). Same runs and dates as above.

**Withdrawn for the bitcell (third review, RV18).** The specification builds the array in nfet_01v8 and pfet_01v8
only, so the bitcell's pull-ups are pfet_01v8 again, at 0.42/0.30, where the combined models that sign-off loads give
less off current than the hvt device at 0.15 (doc/notes/bitcell-pullups.md). The hvt pfets of the WWL and wen_c
drivers stay.

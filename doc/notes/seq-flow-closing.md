# The sequencer in the stock flow: three misses on the way to a clean route

The bench seq_flow runs rtl/baum_seq.sv through the stock OpenROAD flow (sky130hd) to routing and times the routed
design at ss_100C_1v60 and ff_n40C_1v95 (10 ns) and at ss_n40C_1v28 (20 ns). Its first runs here (2026-12-26, by hand
with `bash benches/seq_flow.sh` in a scratch folder) missed three times before it came out clean.

## Pins against the grid

**Seen:** with the flow's default core margin of 1 um the detailed router still had 12 met3 spacing errors after 20
iterations (the run was stopped there), every one between VDD and a pin on the right edge (d1, d2, d6, d14, wr and
others). The pins on that side are on met3, and the grid's VDD shapes on met3 at the core's edge came too close to them.

**Fix:** CORE_MARGIN = 4 (flow/config.mk). The die grows from 56.7 to 62.7 um square, and the route has no errors.

## The write pulse timed as data

**Seen:** after the clock tree the flow could not repair a setup miss of 0.10 ns on the port wr, and a clock-gating hold
miss of 0.78 ns at the NAND that drives the latch's gate. Its hold repair then put three delay cells (dlygate4sd3, about
1 ns each at ss) on rst_n. The first came from the latch's output, which opens at the fall of clk and reached wr through
the AND as if wr were data with an output delay. The second treated rst_n as a clock enable of the NAND(rst_n, clk) that
opens the latch. Neither is a real path. wr can only move with clk, and a reset opens the latch with D at 0 in either
phase of clk.

**Fix:** wr leaves as a forwarded clock (a generated clock on the port, with no output delay), and the rst_n paths
through that NAND's inputs are false. The timer infers no gating check on the AND that makes wr, because that gate
reaches no register, so the latch's output is held by two data checks at the AND: settled before the next rise of clk,
and not changing until clk has fallen there. Both are moved to the right edges by multicycle lines (the timer pairs data
checks within one cycle). With those, the check at the fall is the worst hold path in all three timing runs (0.47 ns at
ss_100C_1v60, 1.36 at ss_n40C_1v28, 0.12 at ff_n40C_1v95).

## Reset's removal at the LOW corner

**Seen:** with the margin and the forwarded clock in place the route was clean, but the timing at ss_n40C_1v28 and 20 ns
gave a removal miss of 0.55 ns on the data flops. rst_n drove its 23 loads through one buf_2, and the flow, which
repairs slews against ss_100C_1v60's limit of 1.5 ns, left a slew of 2.57 ns at 1.28 V. The flops' removal time grows
with that slew, to 3.86 ns.

**Fix:** set_max_transition 0.75 in the SDC. The flow now drives rst_n's loads from a buf_4 and a buf_2 (0.97 ns slew at
1.28 V), behind a delay cell (dlygate4sd3) that its hold repair puts on rst_n for the removal check at the corners it
sees, since reset's release may come 0.2 ns after clk. At ss_n40C_1v28 that cell takes 3.42 ns and the removal time is
3.03 ns, and the removal slack there is 1.45 ns. The flow cannot repair that corner itself, because it reads every slow
Liberty file into one corner, so the bound is set against the corner it does see.

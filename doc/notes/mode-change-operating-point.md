# mode_change found no operating point at tt with the extracted sequencer

**Seen:** in a clean-clone CI run of 682dfb6 (2026-12-27), the first with the sequencer's kit cells extracted, the
mode_change run at tt stopped before its transient: Newton's 100 iterations, dynamic and true gmin stepping, source
stepping and ngspice's transient operating point all failed ("trouble with node xdrv_clk.a_27_47#"). The row gave no
value and the baum configuration ended SIGNOFF FAIL. At ss the same deck had reached its operating point only through
source stepping, and the other benches of the whole macro reach theirs by dynamic gmin stepping.

**Cause:** the extracted cells add a junction diode to every drain and source of the sequencer, and the deck's
operating point, with 256 bitcells and every latch free to settle either way, lies just outside what the default
iteration limit reaches at tt. Nothing in the circuit is floating or shorted.

**Fix:** `.options itl1=1000` in benches/mode_change.sp. Newton then converges directly at tt, ff, snfp and fnsp (a
copy of the tt deck under signoff's ngspice settings reached its operating point in 47 s), and at ss through source
stepping as before. The five runs read 80 of 80 bits (`signoff sim -j 5 signoff/baum.toml mode_change`,
2026-12-27). A copy of the tt deck with `gminsteps=50` in place also converged; it was not kept, because it changes
the stepping that every corner goes through.

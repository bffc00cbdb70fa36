# The 1.2 V stretch row: reads dropped at ss, 0 C, where the read's recovery outlasts the 20 ns cycle

**Seen:** the stretch row pattern_low_1v2 read 448 of 512 bits at ss, 1.2 V, 0 C in the CI run of 6146fc7 (clean
clone, 2026-12-27, column extracted), and again in those of 03f8ac8 and d9d8b7f. The other four corners read 512, and
every corner read 512 at 1.2 V in the CI run of d1b71fb, before the revised sense. The wrong bits are whole words: the reads of words 7 and 13 in both halves
of the checkerboard, where q still held the word read before.

**Shown:** the run's deck, rerun with its start-up file (`SPICE_USERINIT_DIR` at signoff's `.spiceinit`, as
doc/notes/hold-rerun-draw.md says) to 660 ns with rd, rdone, sae, pre_c_n and the wordlines of rows 6 and 7 saved
(not committed, 2026-12-27). Times in ns, from clk at half the supply:

| read | clk | rdone rises | pre_c_n falls (precharge back) | rdone falls | next clk |
|---|---|---|---|---|---|
| word 0 | 371.12 | 381.72 | 387.62 | 391.52 | 391.12 |
| word 3 | 431.12 | 442.12 | 448.17 | 452.12 | 451.12 |
| word 6 | 491.12 | 503.12 | 509.02 | 512.92 | 511.12 |
| word 7 | 511.12 | no read | | | 531.12 |

A read needs about 20.4 ns here: rdone stays high about 10 ns (5.9 ns from its rise until the precharge comes back,
which waits for the sae pulse and the dummy row's fall, and 3.9 ns more until the replica bitline is restored through
the LOW tap's load and rdet clears). rdone holds the sequencer's rd flop clear, so each read's rd starts when rdone
falls, 0.4 to 1.8 ns after the clock edge, and the lag grows by about 0.2 ns a read until an edge finds rd's flop still
cleared and the read is dropped. A plain rerun without the start-up file (other model handling, so another circuit)
read the same words right: the lag stays within a nanosecond or two of a dropped read at this corner.

**Cause:** the recovery of the revised read, not its access. The precharge now waits for sae to fall (rule R4), and sae
is held for at least twice the latch's capture time; at 1.25 V this still leaves the LOW cycle of 17 ns measured by
`make min-cycle` under the bench's 20 ns (datasheet, minimum cycle), but at 1.2 V, below LOW's range, the cycle at ss,
0 C is about 20.4 ns.

**State:** a stretch row, listed in signoff/pending with its figure; no change has been tried. The levers are a
shorter recovery (the replica's precharge and rdet's reset, or a shorter sae delay line, where sae_width_low's least
ratio of 2.65 leaves about a fifth) or a longer LOW cycle in the pattern bench, which would weaken the locked rows'
test at 1.25 V.

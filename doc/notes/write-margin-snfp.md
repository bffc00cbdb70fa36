# Write margin at snfp, 1.25 V

**Failure.** The write_margin row asks that every cell flip with its write bitline above the level at which the write
driver holds that bitline against a cell at full strength (its node q held at the supply, so that its pass gate draws
the most it can). At snfp, 1.25 V, 6 of the 20 samples miss: the lowest flip point of their 16 cells lies up to 0.019
of the supply below the driver's level of the same sample. Every other corner and supply holds 0.06 of the supply or
more (`signoff sim -j 2 signoff/baum.toml write_margin`, schematic, 2026-12-25).

**Shown.** At snfp, 1.25 V the nominal cell flips at 0.24 V and the 320 cells of the run between 0.10 and 0.22 V as
their lowest a sample, with a spread of about 0.05 V a cell (the pass gate's 55 mV sigma_VTH). The driver's level
against the full-strength cell spreads from 0.07 to 0.20 V with the same mismatch.

**Cause.** Slow NMOS and fast PMOS at the lowest supply: the write pass gate is weak against the pull-up, and the
driver's two series nfets sink the cell's current with a drop of about a tenth of the supply. The bound is harsh: as q
falls the cell draws less than at full strength, and the write_release bench writes a cell 3 sigma weak in both pass
gates and strong in both pull-ups with the real driver and reads it back in LOW at snfp, ss, fnsp and ff.

**Open.** No change to the design was made. The row stands unmet in signoff/pending for the lead: either a driver
with more drive (or a write assist, planned for later) or a bound drawn from the driver and cell together.

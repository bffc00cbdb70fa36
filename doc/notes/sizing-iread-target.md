# Read-stack sweep: the default Iread target moved once the bitcell took the pick

**Fault.** `make sizing` no longer drew the committed plot. Run without `--iread`, the sweep took 19 uA as its
constant nominal Iread and picked RPG 0.74/0.35, RPD 0.53/1.0 (model 2.04 %), while the bitcell and the datasheet's
plot hold the pick at 20 uA, RPG 0.78/0.35, RPD 0.56/1.0 (model 1.95 %; tt, 1.3 V, 2026-12-26).

**Cause.** Without `--iread`, the target is the access budget's ss current scaled by the present bitcell's own tt
to ss current ratio, rounded up to a whole microampere. That ratio changed when the bitcell took the pick, so the
target fell from 20 to 19 uA, and the sweep drifts with every new stack.

**Fix.** The Makefile gives the sweep the current the bitcell was sized for (`IREAD_UA = 20`, used by `make sizing`
and `make curves-sigma`). Splitting the model into its files changed neither the pick nor any figure at 20 uA.
Without `--iread` the sweep still derives and prints its own target.

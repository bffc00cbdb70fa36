# mode_change counted the wrong bits: `>` in a `let` line is an output redirect

**Seen:** the first tt run of the mode_change bench (signoff sim, schematic, 2026-12-25) printed a bits_ok below 80,
and a file named `vs` appeared in its run folder.

**Cause:** the check was written `let got = vq > vs / 2`. In an ngspice control line, `>` outside a condition is the
shell-like output redirect: the line became `let got = vq` with its output sent to the file `vs`, so every bit was
judged against the raw voltage and not against half the supply. `>` and `<` inside `if` and `while` conditions are
parsed as comparisons, which is why the other benches' loops were not hit.

**Fix:** the comparison operator `gt`: `let got = vq gt (vs / 2)`. The tt rerun counted 80 of 80. The other benches
were read for `>` or `<` in `let` lines; none has one.

# Column layout: rule faults of the first drawing

**Seen.** The first run of `layout/column.tcl` gave 56 errors in Magic's full rules (`drc style drc(full)`), and the
periphery later gave latch-up faults in signoff's drc check (`signoff run signoff/column.toml --only drc`).

**Causes and fixes.**

| fault | cause | fix |
|---|---|---|
| poly.2 between rows | the pull-ups' poly end caps of two rows mirrored about their shared vdd rail were 0.07 um apart | the row grew from 2.89 to 2.96 um, so the caps are 0.21 um apart |
| poly.4 in the read stack | RPD's gate was 0.05 um from the step where the diffusion narrows from RPG's 0.78 to RPD's 0.56 um, and RPG needs 0.25 um of its own width beyond its gate (poly.7) | RPD and everything right of it moved 0.025 um, the row grew from 4.82 to 4.845 um |
| met2.5 at the column's far end | the strap vias sit on the row edges, and the strap's metal2 ended there | the straps are drawn 0.16 um across both row edges, as the rails are |
| LU.2, LU.3 in the periphery | with taps only at the periphery's ends, diffusion halfway down (and, once the periphery was redrawn, the top pfets) lay more than 15 um from a tap | substrate taps halfway down and at the bottom, well taps at the top, halfway down and at the bottom |

The poly.2 fault shows only in the mirrored column, never in a lone bitcell, and the latch-up rules only in signoff's
Magic run of the whole column, so we check the column, not the leaf cells.

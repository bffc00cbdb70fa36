# Hold noise margin: the method and its test answers

The hold static noise margin is the side of the largest square nested in each lobe of the cell's butterfly, and the
smaller of the two lobes is the cell's margin. The hold bench writes the butterfly as two curves on one sweep grid,
qb with q forced to v (the right inverter) and q with qb forced to v (the left inverter). In the plane (q, qb) they are

- A = (v, qb_of_q(v)),
- B = (q_of_qb(v), v).

## Method

We use Seevinck's method, turned by 45 degrees. A square nested in a lobe with sides parallel to the axes touches A
and B at two opposite corners, and those lie on one line of slope 1, q - qb = c. Along an inverter's falling curve c
rises strictly on A and falls strictly on B, so each such line meets each curve once, at qA(c) and qB(c). The square
between the two has the side

    s(c) = qA(c) - qB(c)

which is its diagonal in the turned frame over sqrt(2). s changes sign where the curves cross, at the metastable point
between the lobes and at the two stable points. s > 0 on the lobe of the state q = 0 (lower c) and s < 0 on that of
q = 1. Between data points the curves are straight, so s(c) is piecewise linear with its corners at the c of the data
points of either curve, and the largest |s| in a lobe is taken exactly at one of them.

A lobe whose largest square is below 1 mV is no lobe. It is the nanovolt sliver that a simulated butterfly shows
beyond a stable point. A butterfly without exactly one lobe of each sign is refused, because the curves then do not
cross three times (a failed cell, or data that are no butterfly). So are a curve that does not fall (c not
monotonic), a sweep that does not rise, and a missing, empty or garbled file.

## Known answers for the tests

The test butterflies come from ideal piecewise-linear inverters. f(a, b) is vdd for v <= a, 0 for v >= b, and a
straight line between, with gain g = vdd / (b - a). The cases sample f on a grid that holds both knees, so the file is
the polyline exactly. Curve A is qb = f(a1, b1)(q) and curve B is q = f(a2, b2)(qb).

With g1 g2 > 1 the side s(c) rises along the lines q - qb = c while either curve is still on a rail, and falls once
both are on their slopes. The largest square of the q = 0 lobe therefore sits at the later knee, c* = max(a1 - vdd,
-b2), which gives

- s_q0 = a1 - g2 (a1 + b2 - vdd) / (1 + g2) when a1 + b2 >= vdd,
- s_q0 = (g1 b1 - b2) / (1 + g1) when a1 + b2 < vdd.

The q = 1 lobe is the q = 0 lobe of the butterfly turned by 180 degrees, (a1, b1, a2, b2) -> vdd minus (b1, a1, b2,
a2).

| case | butterfly | expected |
|---|---|---|
| snm_sym | vdd 1, A = B = f(0.4, 0.6), step 0.1, so a1 + b2 = 1 | 400 mV in both lobes (not twice 200, nor the diagonal, 566) |
| snm_q0_weak | vdd 1, A = f(0.3, 0.5), B = f(0.4, 0.6), step 0.1 | q0 (2.5 - 0.6) / 6 = 316.67, q1 0.5 - 0.5 / 6 = 416.67 |
| snm_q1_weak | vdd 1, A = f(0.5, 0.7), B = f(0.4, 0.6), the same butterfly turned | q0 416.67, q1 316.67 |
| snm_1v25_fine | snm_q0_weak scaled to vdd 1.25, step 0.0625 | q0 395.83, q1 520.83 (points on the straight parts change nothing) |
| snm_slivers | snm_sym with the rails 1 and 2 uV short at the sweep's ends, so s changes sign beyond each stable point | still 400 mV |
| snm_one_lobe | A = f(0.4, 0.6), B the weak line q = 0.7 - 0.2 qb that never reaches 0 | one crossing, a failed cell |
| snm_low_gain | A = B = the line 0.55 - 0.1 v, gain 0.1, as a cell below retention | one crossing at 0.5 V, s = 9 c / 11, lobes in the order '-+' of no butterfly |
| snm_rising | qb = q, no inverter | refused |

The files snm_garbled (a letter O in a number), snm_nan, snm_short_row (two columns), snm_swapped_header (columns
named the other way round), snm_empty and snm_two_points must be refused as well.

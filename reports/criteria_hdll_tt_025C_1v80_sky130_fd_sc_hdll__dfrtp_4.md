# sky130_fd_sc_hdll__dfrtp_4 at tt_025C_1v80: criteria against the shipped tables

Written by `slipwindow run --scope full` (slipwindow/compare.py) from the measure output and the kit's Liberty. Each row is one curve of the measure stage at a slew pair of the kit's own index, where every criterion is measured; the Weste-Harris figures of the pairs that the refinement added are in the figure record and in findings.csv. A criterion is listed as optimistic where the shipped setup or hold is below the measured one. "missed" is a figure whose condition no sample met (Measurement method, Criteria).

| pin | side state | case | CLK (ns) | pin (ns) | shipped (ps) | Weste-Harris (ps) | push-out (ps) | pass-fail (ps) | shipped optimistic under |
|---|---|---|---|---|---|---|---|---|---|
| D | - | setup rise | 0.01 | 0.01 | 69.1 | 45.5 | 43.5 | 32.5 | none |
| D | - | setup rise | 0.01 | 0.5 | 166.9 | 122.0 | 121.0 | 106.0 | none |
| D | - | setup rise | 0.01 | 1.5 | 248.7 | 160.0 | 163.0 | 140.0 | none |
| D | - | setup rise | 0.5 | 0.01 | 1.9 | 25.5 | 13.0 | 8.5 | weste-harris, pushout, pass-fail |
| D | - | setup rise | 0.5 | 0.5 | 92.3 | 91.5 | 78.0 | 71.0 | none |
| D | - | setup rise | 0.5 | 1.5 | 161.9 | 119.5 | 107.0 | 96.0 | none |
| D | - | setup rise | 1.5 | 0.01 | -28.7 | 54.0 | 36.0 | 32.5 | weste-harris, pushout, pass-fail |
| D | - | setup rise | 1.5 | 0.5 | 56.9 | 115.5 | 95.5 | 91.0 | weste-harris, pushout, pass-fail |
| D | - | setup rise | 1.5 | 1.5 | 120.4 | 134.0 | 120.0 | 113.0 | weste-harris |
| D | - | setup fall | 0.01 | 0.01 | 116.7 | 97.0 | 86.5 | 79.0 | none |
| D | - | setup fall | 0.01 | 0.5 | 287.8 | 268.0 | 257.5 | 249.5 | none |
| D | - | setup fall | 0.01 | 1.5 | 572.2 | 519.5 | 508.0 | 498.0 | none |
| D | - | setup fall | 0.5 | 0.01 | 23.8 | 37.0 | 27.0 | 20.5 | weste-harris, pushout |
| D | - | setup fall | 0.5 | 0.5 | 191.2 | 206.0 | 195.5 | 188.5 | weste-harris, pushout |
| D | - | setup fall | 0.5 | 1.5 | 468.3 | 456.5 | 443.5 | 435.0 | none |
| D | - | setup fall | 1.5 | 0.01 | -55.5 | 16.0 | 7.0 | 0.5 | weste-harris, pushout, pass-fail |
| D | - | setup fall | 1.5 | 0.5 | 110.6 | 183.5 | 174.0 | 167.0 | weste-harris, pushout, pass-fail |
| D | - | setup fall | 1.5 | 1.5 | 382.9 | 431.5 | 419.5 | 410.5 | weste-harris, pushout, pass-fail |
| D | - | hold rise | 0.01 | 0.01 | -35.8 | -22.0 | -25.0 | -27.0 | weste-harris, pushout, pass-fail |
| D | - | hold rise | 0.01 | 0.5 | -125.1 | -86.0 | -92.5 | -96.0 | weste-harris, pushout, pass-fail |
| D | - | hold rise | 0.01 | 1.5 | -186.1 | -101.0 | -115.5 | -122.5 | weste-harris, pushout, pass-fail |
| D | - | hold rise | 0.5 | 0.01 | 21.7 | -2.0 | -5.0 | -6.5 | none |
| D | - | hold rise | 0.5 | 0.5 | -63.9 | -59.5 | -64.0 | -66.5 | weste-harris |
| D | - | hold rise | 0.5 | 1.5 | -120.1 | -74.5 | -83.0 | -86.5 | weste-harris, pushout, pass-fail |
| D | - | hold rise | 1.5 | 0.01 | 47.3 | -31.0 | -33.0 | -34.5 | none |
| D | - | hold rise | 1.5 | 0.5 | -34.6 | -87.0 | -89.5 | -91.0 | none |
| D | - | hold rise | 1.5 | 1.5 | -90.8 | -102.5 | -107.0 | -109.5 | none |
| D | - | hold fall | 0.01 | 0.01 | -39.5 | -40.5 | -42.5 | -62.5 | none |
| D | - | hold fall | 0.01 | 0.5 | -204.4 | -201.5 | -203.5 | -231.0 | weste-harris, pushout |
| D | - | hold fall | 0.01 | 1.5 | -442.5 | -420.0 | -414.0 | -467.5 | weste-harris, pushout |
| D | - | hold fall | 0.5 | 0.01 | 52.2 | 60.5 | 16.5 | -2.0 | weste-harris |
| D | - | hold fall | 0.5 | 0.5 | -110.3 | -99.5 | -145.0 | -167.5 | weste-harris |
| D | - | hold fall | 0.5 | 1.5 | -353.2 | -334.5 | -369.5 | -405.0 | weste-harris |
| D | - | hold fall | 1.5 | 0.01 | 129.1 | missed | 38.0 | 21.0 | none |
| D | - | hold fall | 1.5 | 0.5 | -32.2 | 94.0 | -123.5 | -144.0 | weste-harris |
| D | - | hold fall | 1.5 | 1.5 | -276.3 | -291.5 | -347.5 | -379.5 | none |

## Grids of pin D

| table | CLK index (ns) | D index (ns) |
|---|---|---|
| hold_rising fall_constraint | 0.01, 0.5, 1.5 | 0.01, 0.5, 1.5 |
| hold_rising rise_constraint | 0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 |
| setup_rising fall_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 | 0.01, 0.255, 0.5, 1, 1.5 |
| setup_rising rise_constraint | 0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 |

Left out: D hold_rising fall_constraint: round 1: no figure at CLK 1.5 ns, D 0.01 ns: the job: not met up to 306.0 ps, where tCQ is 362.49 ps.

Each table is refined on its own figures. Each round measures the grid, the centre of every cell and the midpoint of every side; a side midpoint further than 0.5 of the bound (5 % or 3 ps) from the straight line between its side's ends splits its interval, and a centre further than that from the bilinear value splits its cell in the axis whose sides lie furthest off.

| table | round | grid | centres | side midpoints | missed | worst error (ps) | its bound (ps) | CLK split at (ns) | D split at (ns) |
|---|---|---|---|---|---|---|---|---|---|
| hold_rising fall_constraint | 1 | 3 x 3 | 0 | 0 | 0 | - | - | - | - |
| hold_rising rise_constraint | 1 | 3 x 3 | 4 | 12 | 16 | 11.75 | 3.00 | 0.255, 1 | 0.255, 1 |
| hold_rising rise_constraint | 2 | 5 x 5 | 16 | 40 | 21 | 6.25 | 3.00 | 0.1325 | 0.1325, 0.3775, 0.75 |
| hold_rising rise_constraint | 3 | 6 x 8 | 35 | 82 | 21 | 3.75 | 3.25 | 0.07125, 0.75 | 0.07125 |
| hold_rising rise_constraint | 4 | 8 x 9 | 56 | 127 | 1 | 1.50 | 3.00 | 0.040625 | - |
| hold_rising rise_constraint | 5 | 9 x 9 | 64 | 144 | 0 | 1.50 | 3.95 | - | - |
| setup_rising fall_constraint | 1 | 3 x 3 | 4 | 12 | 10 | 12.00 | 3.00 | 0.255, 1 | 0.255, 1 |
| setup_rising fall_constraint | 2 | 5 x 5 | 16 | 40 | 6 | 6.50 | 3.47 | 0.1325, 0.3775, 0.75 | - |
| setup_rising fall_constraint | 3 | 8 x 5 | 28 | 67 | 2 | 2.75 | 4.02 | 0.07125 | - |
| setup_rising fall_constraint | 4 | 9 x 5 | 32 | 76 | 0 | 2.12 | 5.20 | - | - |
| setup_rising rise_constraint | 1 | 3 x 3 | 4 | 12 | 14 | 11.50 | 3.50 | 0.255, 1 | 0.255, 1 |
| setup_rising rise_constraint | 2 | 5 x 5 | 16 | 40 | 18 | 6.00 | 3.00 | 0.1325 | 0.1325, 0.75 |
| setup_rising rise_constraint | 3 | 6 x 7 | 30 | 71 | 11 | 4.25 | 3.00 | 0.07125 | 0.07125 |
| setup_rising rise_constraint | 4 | 7 x 8 | 42 | 97 | 5 | 2.00 | 3.00 | 0.040625, 0.75 | - |
| setup_rising rise_constraint | 5 | 9 x 8 | 56 | 127 | 0 | 1.75 | 4.22 | - | - |

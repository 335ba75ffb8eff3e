# sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80: criteria against the shipped tables

Written by `slipwindow run --scope full` (slipwindow/compare.py) from the measure output and the kit's Liberty. Each row is one curve of the measure stage at a slew pair of the kit's own index, where every criterion is measured; the Weste-Harris figures of the pairs that the refinement added are in the figure record and in findings.csv. A criterion is listed as optimistic where the shipped setup or hold is below the measured one. "missed" is a figure whose condition no sample met (Measurement method, Criteria).

| pin | side state | case | CLK (ns) | pin (ns) | shipped (ps) | Weste-Harris (ps) | push-out (ps) | pass-fail (ps) | shipped optimistic under |
|---|---|---|---|---|---|---|---|---|---|
| D | - | setup rise | 0.01 | 0.01 | 60.6 | 41.0 | 38.0 | 29.5 | none |
| D | - | setup rise | 0.01 | 0.5 | 175.9 | 125.5 | 123.5 | 109.0 | none |
| D | - | setup rise | 0.01 | 1.5 | 253.3 | 147.5 | 151.5 | 127.5 | none |
| D | - | setup rise | 0.5 | 0.01 | -13.3 | 24.5 | 10.5 | 7.0 | weste-harris, pushout, pass-fail |
| D | - | setup rise | 0.5 | 0.5 | 89.9 | 93.0 | 78.5 | 73.0 | weste-harris |
| D | - | setup rise | 0.5 | 1.5 | 153.8 | 103.0 | 93.0 | 83.5 | none |
| D | - | setup rise | 1.5 | 0.01 | -46.6 | 61.0 | 44.0 | 42.0 | weste-harris, pushout, pass-fail |
| D | - | setup rise | 1.5 | 0.5 | 50.4 | 117.0 | 107.0 | 104.0 | weste-harris, pushout, pass-fail |
| D | - | setup rise | 1.5 | 1.5 | 108.2 | 126.0 | 117.0 | 112.5 | weste-harris, pushout, pass-fail |
| D | - | setup fall | 0.01 | 0.01 | 107.0 | 90.5 | 81.5 | 73.5 | none |
| D | - | setup fall | 0.01 | 0.5 | 321.2 | 296.0 | 286.5 | 277.5 | none |
| D | - | setup fall | 0.01 | 1.5 | 628.0 | 560.0 | 550.0 | 540.5 | none |
| D | - | setup fall | 0.5 | 0.01 | -4.7 | 24.0 | 15.5 | 9.0 | weste-harris, pushout, pass-fail |
| D | - | setup fall | 0.5 | 0.5 | 203.4 | 227.0 | 217.0 | 210.0 | weste-harris, pushout, pass-fail |
| D | - | setup fall | 0.5 | 1.5 | 502.9 | 496.5 | 484.5 | 475.5 | none |
| D | - | setup fall | 1.5 | 0.01 | -90.6 | 12.5 | 5.5 | -1.5 | weste-harris, pushout, pass-fail |
| D | - | setup fall | 1.5 | 0.5 | 112.7 | 213.0 | 204.5 | 196.5 | weste-harris, pushout, pass-fail |
| D | - | setup fall | 1.5 | 1.5 | 408.5 | 483.0 | 472.0 | 462.0 | weste-harris, pushout, pass-fail |
| D | - | hold rise | 0.01 | 0.01 | -32.2 | -19.5 | -22.5 | -24.5 | weste-harris, pushout, pass-fail |
| D | - | hold rise | 0.01 | 0.5 | -135.3 | -86.0 | -94.0 | -99.0 | weste-harris, pushout, pass-fail |
| D | - | hold rise | 0.01 | 1.5 | -188.2 | -84.0 | -100.0 | -109.0 | weste-harris, pushout, pass-fail |
| D | - | hold rise | 0.5 | 0.01 | 34.3 | -3.0 | -5.5 | -7.0 | none |
| D | - | hold rise | 0.5 | 0.5 | -62.7 | -63.0 | -67.0 | -69.5 | none |
| D | - | hold rise | 0.5 | 1.5 | -113.2 | -63.0 | -72.0 | -75.5 | weste-harris, pushout, pass-fail |
| D | - | hold rise | 1.5 | 0.01 | 60.4 | -44.0 | -45.0 | -46.0 | none |
| D | - | hold rise | 1.5 | 0.5 | -33.0 | -102.5 | -104.0 | -105.5 | none |
| D | - | hold rise | 1.5 | 1.5 | -83.4 | -105.0 | -108.5 | -110.5 | none |
| D | - | hold fall | 0.01 | 0.01 | -35.8 | -36.5 | -40.0 | -57.5 | none |
| D | - | hold fall | 0.01 | 0.5 | -234.2 | -224.0 | -228.0 | -256.5 | weste-harris, pushout |
| D | - | hold fall | 0.01 | 1.5 | -484.8 | -458.0 | -449.5 | -505.5 | weste-harris, pushout |
| D | - | hold fall | 0.5 | 0.01 | 75.8 | 139.0 | 25.5 | 10.0 | weste-harris |
| D | - | hold fall | 0.5 | 0.5 | -122.5 | -101.0 | -165.5 | -186.5 | weste-harris |
| D | - | hold fall | 0.5 | 1.5 | -384.1 | -382.5 | -409.0 | -442.0 | weste-harris |
| D | - | hold fall | 1.5 | 0.01 | 154.4 | missed | 35.5 | 21.5 | none |
| D | - | hold fall | 1.5 | 0.5 | -39.1 | -65.5 | -153.0 | -172.5 | none |
| D | - | hold fall | 1.5 | 1.5 | -300.7 | -346.0 | -398.5 | -427.5 | none |

## Grids of pin D

| table | CLK index (ns) | D index (ns) |
|---|---|---|
| hold_rising fall_constraint | 0.01, 0.5, 1.5 | 0.01, 0.5, 1.5 |
| hold_rising rise_constraint | 0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 |
| setup_rising fall_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
| setup_rising rise_constraint | 0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.07125, 0.1325, 0.19375, 0.255, 0.5, 0.75, 1, 1.5 |

Left out: D hold_rising fall_constraint: round 1: no figure at CLK 1.5 ns, D 0.01 ns: the job: not met up to 308.0 ps, where tCQ is 340.60 ps.

Each table is refined on its own figures. Each round measures the grid, the centre of every cell and the midpoint of every side; a side midpoint further than 0.5 of the bound (5 % or 3 ps) from the straight line between its side's ends splits its interval, and a centre further than that from the bilinear value splits its cell in the axis whose sides lie furthest off.

| table | round | grid | centres | side midpoints | missed | worst error (ps) | its bound (ps) | CLK split at (ns) | D split at (ns) |
|---|---|---|---|---|---|---|---|---|---|
| hold_rising fall_constraint | 1 | 3 x 3 | 0 | 0 | 0 | - | - | - | - |
| hold_rising rise_constraint | 1 | 3 x 3 | 4 | 12 | 16 | 14.50 | 3.00 | 0.255, 1 | 0.255, 1 |
| hold_rising rise_constraint | 2 | 5 x 5 | 16 | 40 | 23 | 8.00 | 3.00 | 0.1325 | 0.1325, 0.3775, 0.75 |
| hold_rising rise_constraint | 3 | 6 x 8 | 35 | 82 | 25 | 4.50 | 3.00 | 0.07125, 0.75 | 0.07125 |
| hold_rising rise_constraint | 4 | 8 x 9 | 56 | 127 | 4 | 2.00 | 3.03 | 0.040625 | - |
| hold_rising rise_constraint | 5 | 9 x 9 | 64 | 144 | 0 | 1.25 | 3.00 | - | - |
| setup_rising fall_constraint | 1 | 3 x 3 | 4 | 12 | 12 | 15.25 | 3.00 | 0.255, 1 | 0.255, 1 |
| setup_rising fall_constraint | 2 | 5 x 5 | 16 | 40 | 7 | 7.75 | 3.00 | 0.1325, 0.3775, 0.75 | 0.1325 |
| setup_rising fall_constraint | 3 | 8 x 6 | 35 | 82 | 4 | 4.00 | 3.53 | 0.07125, 1.25 | - |
| setup_rising fall_constraint | 4 | 10 x 6 | 45 | 104 | 0 | 1.87 | 3.82 | - | - |
| setup_rising rise_constraint | 1 | 3 x 3 | 4 | 12 | 15 | 14.75 | 3.68 | 0.255, 1 | 0.255, 1 |
| setup_rising rise_constraint | 2 | 5 x 5 | 16 | 40 | 20 | 7.50 | 3.00 | 0.1325, 0.75 | 0.1325, 0.75 |
| setup_rising rise_constraint | 3 | 7 x 7 | 36 | 84 | 24 | 4.00 | 3.00 | 0.07125, 1.25 | 0.07125, 0.19375 |
| setup_rising rise_constraint | 4 | 9 x 9 | 64 | 144 | 7 | 2.25 | 3.00 | 0.040625 | - |
| setup_rising rise_constraint | 5 | 10 x 9 | 72 | 161 | 0 | 2.00 | 4.33 | - | - |

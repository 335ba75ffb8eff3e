# sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80: criteria against the shipped tables

Written by `slipwindow run --scope full` (slipwindow/compare.py) from the measure output and the kit's Liberty. Each row is one curve of the measure stage at a slew pair of the kit's own index, where every criterion is measured; the Weste-Harris figures of the pairs that the refinement added are in the figure record and in findings.csv. A criterion is listed as optimistic where the shipped setup or hold is below the measured one. "missed" is a figure whose condition no sample met (Measurement method, Criteria).

| pin | side state | case | CLK (ns) | pin (ns) | shipped (ps) | Weste-Harris (ps) | push-out (ps) | pass-fail (ps) | shipped optimistic under |
|---|---|---|---|---|---|---|---|---|---|
| D | - | setup rise | 0.01 | 0.01 | 50.8 | 38.5 | 36.0 | 29.5 | none |
| D | - | setup rise | 0.01 | 0.5 | 165.0 | 122.0 | 120.5 | 109.5 | none |
| D | - | setup rise | 0.01 | 1.5 | 243.5 | 142.0 | 146.5 | 127.0 | none |
| D | - | setup rise | 0.5 | 0.01 | -18.1 | 18.0 | 9.5 | 7.0 | weste-harris, pushout, pass-fail |
| D | - | setup rise | 0.5 | 0.5 | 83.8 | 85.0 | 76.5 | 72.5 | weste-harris |
| D | - | setup rise | 0.5 | 1.5 | 147.7 | 96.5 | 89.0 | 82.5 | none |
| D | - | setup rise | 1.5 | 0.01 | -45.4 | 50.0 | 43.5 | 42.0 | weste-harris, pushout, pass-fail |
| D | - | setup rise | 1.5 | 0.5 | 50.4 | 112.5 | 105.5 | 103.5 | weste-harris, pushout, pass-fail |
| D | - | setup rise | 1.5 | 1.5 | 110.6 | 121.5 | 114.5 | 111.5 | weste-harris, pushout, pass-fail |
| D | - | setup fall | 0.01 | 0.01 | 103.3 | 88.0 | 83.0 | 71.5 | none |
| D | - | setup fall | 0.01 | 0.5 | 318.8 | 292.0 | 287.0 | 275.0 | none |
| D | - | setup fall | 0.01 | 1.5 | 620.7 | 552.0 | 547.5 | 535.0 | none |
| D | - | setup fall | 0.5 | 0.01 | -10.8 | 20.5 | 15.5 | 6.5 | weste-harris, pushout, pass-fail |
| D | - | setup fall | 0.5 | 0.5 | 199.8 | 222.5 | 216.5 | 206.0 | weste-harris, pushout, pass-fail |
| D | - | setup fall | 0.5 | 1.5 | 498.0 | 489.0 | 481.5 | 469.5 | none |
| D | - | setup fall | 1.5 | 0.01 | -96.7 | 8.5 | 5.5 | -5.0 | weste-harris, pushout, pass-fail |
| D | - | setup fall | 1.5 | 0.5 | 109.0 | 208.0 | 204.0 | 192.5 | weste-harris, pushout, pass-fail |
| D | - | setup fall | 1.5 | 1.5 | 403.6 | 475.0 | 469.5 | 455.5 | weste-harris, pushout, pass-fail |
| D | - | hold rise | 0.01 | 0.01 | -28.5 | -19.0 | -20.5 | -23.5 | weste-harris, pushout, pass-fail |
| D | - | hold rise | 0.01 | 0.5 | -131.7 | -83.5 | -88.0 | -96.0 | weste-harris, pushout, pass-fail |
| D | - | hold rise | 0.01 | 1.5 | -185.8 | -79.5 | -88.5 | -104.5 | weste-harris, pushout, pass-fail |
| D | - | hold rise | 0.5 | 0.01 | 35.6 | -1.5 | -3.0 | -5.5 | none |
| D | - | hold rise | 0.5 | 0.5 | -60.3 | -60.5 | -63.5 | -67.0 | none |
| D | - | hold rise | 0.5 | 1.5 | -114.4 | -59.5 | -65.5 | -71.5 | weste-harris, pushout, pass-fail |
| D | - | hold rise | 1.5 | 0.01 | 57.9 | -42.0 | -42.5 | -44.5 | none |
| D | - | hold rise | 1.5 | 0.5 | -35.4 | -100.0 | -101.0 | -103.5 | none |
| D | - | hold rise | 1.5 | 1.5 | -89.6 | -101.5 | -103.5 | -107.5 | none |
| D | - | hold fall | 0.01 | 0.01 | -46.8 | -32.5 | -38.0 | -54.5 | weste-harris, pushout |
| D | - | hold fall | 0.01 | 0.5 | -251.3 | -222.0 | -226.5 | -252.0 | weste-harris, pushout |
| D | - | hold fall | 0.01 | 1.5 | -517.8 | -459.5 | -449.0 | -497.0 | weste-harris, pushout, pass-fail |
| D | - | hold fall | 0.5 | 0.01 | 63.6 | 99.0 | 26.0 | 13.0 | weste-harris |
| D | - | hold fall | 0.5 | 0.5 | -140.8 | -104.5 | -166.0 | -182.5 | weste-harris |
| D | - | hold fall | 0.5 | 1.5 | -414.7 | -370.0 | -411.5 | -435.5 | weste-harris, pushout |
| D | - | hold fall | 1.5 | 0.01 | 140.9 | missed | 34.5 | 24.5 | none |
| D | - | hold fall | 1.5 | 0.5 | -59.8 | missed | -155.5 | -168.5 | none |
| D | - | hold fall | 1.5 | 1.5 | -334.9 | -166.0 | -404.5 | -421.5 | weste-harris |

## Grids of pin D

| table | CLK index (ns) | D index (ns) |
|---|---|---|
| hold_rising fall_constraint | 0.01, 0.5, 1.5 | 0.01, 0.5, 1.5 |
| hold_rising rise_constraint | 0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 |
| setup_rising fall_constraint | 0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
| setup_rising rise_constraint | 0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 |

Left out: D hold_rising fall_constraint: round 1: no figure at CLK 1.5 ns, D 0.01 ns: the job: not met up to 308.0 ps, where tCQ is 286.43 ps; round 1: no figure at CLK 1.5 ns, D 0.5 ns: the job: not met up to 716.5 ps, where tCQ is 286.43 ps.

Each table is refined on its own figures. Each round measures the grid, the centre of every cell and the midpoint of every side; a side midpoint further than 0.5 of the bound (5 % or 3 ps) from the straight line between its side's ends splits its interval, and a centre further than that from the bilinear value splits its cell in the axis whose sides lie furthest off.

| table | round | grid | centres | side midpoints | missed | worst error (ps) | its bound (ps) | CLK split at (ns) | D split at (ns) |
|---|---|---|---|---|---|---|---|---|---|
| hold_rising fall_constraint | 1 | 3 x 3 | 0 | 0 | 0 | - | - | - | - |
| hold_rising rise_constraint | 1 | 3 x 3 | 4 | 12 | 16 | 14.50 | 3.00 | 0.255, 1 | 0.255, 1 |
| hold_rising rise_constraint | 2 | 5 x 5 | 16 | 40 | 23 | 8.25 | 3.00 | 0.1325 | 0.1325, 0.3775, 0.75 |
| hold_rising rise_constraint | 3 | 6 x 8 | 35 | 82 | 23 | 4.75 | 3.15 | 0.07125 | 0.07125 |
| hold_rising rise_constraint | 4 | 7 x 9 | 48 | 110 | 5 | 1.75 | 3.00 | 0.040625, 0.75 | - |
| hold_rising rise_constraint | 5 | 9 x 9 | 64 | 144 | 0 | 1.50 | 3.25 | - | - |
| setup_rising fall_constraint | 1 | 3 x 3 | 4 | 12 | 12 | 15.25 | 3.00 | 0.255, 1 | 0.255, 1 |
| setup_rising fall_constraint | 2 | 5 x 5 | 16 | 40 | 7 | 8.00 | 3.00 | 0.1325, 0.75 | 0.1325 |
| setup_rising fall_constraint | 3 | 7 x 6 | 30 | 71 | 4 | 4.25 | 3.38 | 0.07125, 0.3775 | - |
| setup_rising fall_constraint | 4 | 9 x 6 | 40 | 93 | 1 | 2.63 | 5.15 | 0.040625 | - |
| setup_rising fall_constraint | 5 | 10 x 6 | 45 | 104 | 0 | 1.50 | 3.00 | - | - |
| setup_rising rise_constraint | 1 | 3 x 3 | 4 | 12 | 15 | 14.50 | 3.30 | 0.255, 1 | 0.255, 1 |
| setup_rising rise_constraint | 2 | 5 x 5 | 16 | 40 | 20 | 7.50 | 3.00 | 0.1325, 0.75 | 0.1325, 0.75 |
| setup_rising rise_constraint | 3 | 7 x 7 | 36 | 84 | 23 | 4.25 | 3.03 | 0.07125 | 0.07125 |
| setup_rising rise_constraint | 4 | 8 x 8 | 49 | 112 | 3 | 2.00 | 3.00 | 0.040625 | - |
| setup_rising rise_constraint | 5 | 9 x 8 | 56 | 127 | 0 | 2.25 | 5.05 | - | - |

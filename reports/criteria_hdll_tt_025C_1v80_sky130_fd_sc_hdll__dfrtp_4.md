# sky130_fd_sc_hdll__dfrtp_4 at tt_025C_1v80: criteria against the shipped tables

Written by `slipwindow run --scope full` from the measure output and the kit's Liberty. Each row is one curve of the measure stage; the shipped value is the kit's table at the same index (interpolated where the index is not on the kit's grid, marked *). A criterion is listed as optimistic where the shipped setup or hold is below the measured one. "missed" is a figure whose condition no sample met (Measurement method, Criteria); "-" a criterion not measured at a pair that the refinement added, where only the Weste-Harris figures feed the tables.

| pin | case | CLK (ns) | D (ns) | shipped (ps) | Weste-Harris (ps) | push-out (ps) | pass-fail (ps) | shipped optimistic under |
|---|---|---|---|---|---|---|---|---|
| D | setup rise | 0.01 | 0.01 | 69.1 | 45.5 | 43.5 | 32.5 | none |
| D | setup rise | 0.01 | 0.1325 | 93.6* | 74.5 | - | - | none |
| D | setup rise | 0.01 | 0.255 | 118.0* | 95.0 | - | - | none |
| D | setup rise | 0.01 | 0.5 | 166.9 | 122.0 | 121.0 | 106.0 | none |
| D | setup rise | 0.01 | 1 | 207.8* | 149.5 | - | - | none |
| D | setup rise | 0.01 | 1.5 | 248.7 | 160.0 | 163.0 | 140.0 | none |
| D | setup rise | 0.07125 | 0.01 | 60.7* | 33.5 | - | - | none |
| D | setup rise | 0.07125 | 0.1325 | 84.9* | 62.5 | - | - | none |
| D | setup rise | 0.07125 | 0.255 | 109.2* | 82.0 | - | - | none |
| D | setup rise | 0.07125 | 0.5 | 157.6* | 107.5 | - | - | none |
| D | setup rise | 0.07125 | 1 | 197.7* | 134.0 | - | - | none |
| D | setup rise | 0.07125 | 1.5 | 237.9* | 144.0 | - | - | none |
| D | setup rise | 0.1325 | 0.01 | 52.3* | 30.0 | - | - | none |
| D | setup rise | 0.1325 | 0.1325 | 76.3* | 58.0 | - | - | none |
| D | setup rise | 0.1325 | 0.255 | 100.3* | 76.0 | - | - | none |
| D | setup rise | 0.1325 | 0.5 | 148.3* | 100.0 | - | - | none |
| D | setup rise | 0.1325 | 1 | 187.7* | 124.5 | - | - | none |
| D | setup rise | 0.1325 | 1.5 | 227.0* | 133.5 | - | - | none |
| D | setup rise | 0.255 | 0.01 | 35.5* | 26.5 | - | - | none |
| D | setup rise | 0.255 | 0.1325 | 59.0* | 54.0 | - | - | none |
| D | setup rise | 0.255 | 0.255 | 82.6* | 71.5 | - | - | none |
| D | setup rise | 0.255 | 0.5 | 129.6* | 94.0 | - | - | none |
| D | setup rise | 0.255 | 1 | 167.5* | 116.5 | - | - | none |
| D | setup rise | 0.255 | 1.5 | 205.3* | 124.0 | - | - | none |
| D | setup rise | 0.5 | 0.01 | 1.9 | 25.5 | 13.0 | 8.5 | weste-harris, pushout, pass-fail |
| D | setup rise | 0.5 | 0.1325 | 24.5* | 52.5 | - | - | weste-harris |
| D | setup rise | 0.5 | 0.255 | 47.1* | 70.0 | - | - | weste-harris |
| D | setup rise | 0.5 | 0.5 | 92.3 | 91.5 | 78.0 | 71.0 | none |
| D | setup rise | 0.5 | 1 | 127.1* | 113.5 | - | - | none |
| D | setup rise | 0.5 | 1.5 | 161.9 | 119.5 | 107.0 | 96.0 | none |
| D | setup rise | 1 | 0.01 | -13.4* | 36.0 | - | - | weste-harris |
| D | setup rise | 1 | 0.1325 | 8.6* | 62.0 | - | - | weste-harris |
| D | setup rise | 1 | 0.255 | 30.6* | 79.0 | - | - | weste-harris |
| D | setup rise | 1 | 0.5 | 74.6* | 99.5 | - | - | weste-harris |
| D | setup rise | 1 | 1 | 107.9* | 119.5 | - | - | weste-harris |
| D | setup rise | 1 | 1.5 | 141.2* | 124.0 | - | - | none |
| D | setup rise | 1.5 | 0.01 | -28.7 | 54.0 | 36.0 | 32.5 | weste-harris, pushout, pass-fail |
| D | setup rise | 1.5 | 0.1325 | -7.3* | 79.5 | - | - | weste-harris |
| D | setup rise | 1.5 | 0.255 | 14.1* | 95.5 | - | - | weste-harris |
| D | setup rise | 1.5 | 0.5 | 56.9 | 115.5 | 95.5 | 91.0 | weste-harris, pushout, pass-fail |
| D | setup rise | 1.5 | 1 | 88.7* | 134.0 | - | - | weste-harris |
| D | setup rise | 1.5 | 1.5 | 120.4 | 134.0 | 120.0 | 113.0 | weste-harris |
| D | setup fall | 0.01 | 0.01 | 116.7 | 97.0 | 86.5 | 79.0 | none |
| D | setup fall | 0.01 | 0.1325 | 159.5* | 139.5 | - | - | none |
| D | setup fall | 0.01 | 0.255 | 202.3* | 184.5 | - | - | none |
| D | setup fall | 0.01 | 0.5 | 287.8 | 268.0 | 257.5 | 249.5 | none |
| D | setup fall | 0.01 | 1 | 430.0* | 406.0 | - | - | none |
| D | setup fall | 0.01 | 1.5 | 572.2 | 519.5 | 508.0 | 498.0 | none |
| D | setup fall | 0.1325 | 0.01 | 93.5* | 69.5 | - | - | none |
| D | setup fall | 0.1325 | 0.1325 | 136.0* | 112.0 | - | - | none |
| D | setup fall | 0.1325 | 0.255 | 178.6* | 157.5 | - | - | none |
| D | setup fall | 0.1325 | 0.5 | 263.6* | 241.0 | - | - | none |
| D | setup fall | 0.1325 | 1 | 404.9* | 377.5 | - | - | none |
| D | setup fall | 0.1325 | 1.5 | 546.2* | 491.0 | - | - | none |
| D | setup fall | 0.255 | 0.01 | 70.3* | 55.0 | - | - | none |
| D | setup fall | 0.255 | 0.1325 | 112.6* | 97.5 | - | - | none |
| D | setup fall | 0.255 | 0.255 | 154.9* | 142.5 | - | - | none |
| D | setup fall | 0.255 | 0.5 | 239.5* | 225.5 | - | - | none |
| D | setup fall | 0.255 | 1 | 379.9* | 362.0 | - | - | none |
| D | setup fall | 0.255 | 1.5 | 520.3* | 476.0 | - | - | none |
| D | setup fall | 0.5 | 0.01 | 23.8 | 37.0 | 27.0 | 20.5 | weste-harris, pushout |
| D | setup fall | 0.5 | 0.1325 | 65.7* | 79.5 | - | - | weste-harris |
| D | setup fall | 0.5 | 0.255 | 107.5* | 124.5 | - | - | weste-harris |
| D | setup fall | 0.5 | 0.5 | 191.2 | 206.0 | 195.5 | 188.5 | weste-harris, pushout |
| D | setup fall | 0.5 | 1 | 329.8* | 342.5 | - | - | weste-harris |
| D | setup fall | 0.5 | 1.5 | 468.3 | 456.5 | 443.5 | 435.0 | none |
| D | setup fall | 0.75 | 0.01 | 4.0* | 26.5 | - | - | weste-harris |
| D | setup fall | 0.75 | 0.1325 | 45.8* | 69.5 | - | - | weste-harris |
| D | setup fall | 0.75 | 0.255 | 87.5* | 114.0 | - | - | weste-harris |
| D | setup fall | 0.75 | 0.5 | 171.1* | 194.5 | - | - | weste-harris |
| D | setup fall | 0.75 | 1 | 309.0* | 330.5 | - | - | weste-harris |
| D | setup fall | 0.75 | 1.5 | 446.9* | 444.5 | - | - | none |
| D | setup fall | 1 | 0.01 | -15.8* | 20.0 | - | - | weste-harris |
| D | setup fall | 1 | 0.1325 | 25.8* | 64.0 | - | - | weste-harris |
| D | setup fall | 1 | 0.255 | 67.5* | 108.0 | - | - | weste-harris |
| D | setup fall | 1 | 0.5 | 150.9* | 188.0 | - | - | weste-harris |
| D | setup fall | 1 | 1 | 288.3* | 323.0 | - | - | weste-harris |
| D | setup fall | 1 | 1.5 | 425.6* | 437.0 | - | - | weste-harris |
| D | setup fall | 1.5 | 0.01 | -55.5 | 16.0 | 7.0 | 0.5 | weste-harris, pushout, pass-fail |
| D | setup fall | 1.5 | 0.1325 | -14.0* | 60.5 | - | - | weste-harris |
| D | setup fall | 1.5 | 0.255 | 27.6* | 104.5 | - | - | weste-harris |
| D | setup fall | 1.5 | 0.5 | 110.6 | 183.5 | 174.0 | 167.0 | weste-harris, pushout, pass-fail |
| D | setup fall | 1.5 | 1 | 246.8* | 318.0 | - | - | weste-harris |
| D | setup fall | 1.5 | 1.5 | 382.9 | 431.5 | 419.5 | 410.5 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.01 | 0.01 | -35.8 | -22.0 | -25.0 | -27.0 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.01 | 0.1325 | -58.2* | -50.0 | - | - | weste-harris |
| D | hold rise | 0.01 | 0.255 | -80.5* | -66.5 | - | - | weste-harris |
| D | hold rise | 0.01 | 0.5 | -125.1 | -86.0 | -92.5 | -96.0 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.01 | 1 | -155.6* | -101.0 | - | - | weste-harris |
| D | hold rise | 0.01 | 1.5 | -186.1 | -101.0 | -115.5 | -122.5 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.1325 | 0.01 | -21.5* | -7.0 | - | - | weste-harris |
| D | hold rise | 0.1325 | 0.1325 | -43.5* | -34.0 | - | - | weste-harris |
| D | hold rise | 0.1325 | 0.255 | -65.6* | -49.0 | - | - | weste-harris |
| D | hold rise | 0.1325 | 0.5 | -109.8* | -66.5 | - | - | weste-harris |
| D | hold rise | 0.1325 | 1 | -139.7* | -81.5 | - | - | weste-harris |
| D | hold rise | 0.1325 | 1.5 | -169.6* | -81.0 | - | - | weste-harris |
| D | hold rise | 0.255 | 0.01 | -7.1* | -3.0 | - | - | weste-harris |
| D | hold rise | 0.255 | 0.1325 | -28.9* | -29.5 | - | - | none |
| D | hold rise | 0.255 | 0.255 | -50.8* | -44.0 | - | - | weste-harris |
| D | hold rise | 0.255 | 0.5 | -94.5* | -61.5 | - | - | weste-harris |
| D | hold rise | 0.255 | 1 | -123.8* | -76.0 | - | - | weste-harris |
| D | hold rise | 0.255 | 1.5 | -153.1* | -76.0 | - | - | weste-harris |
| D | hold rise | 0.5 | 0.01 | 21.7 | -2.0 | -5.0 | -6.5 | none |
| D | hold rise | 0.5 | 0.1325 | 0.3* | -27.5 | - | - | none |
| D | hold rise | 0.5 | 0.255 | -21.1* | -42.5 | - | - | none |
| D | hold rise | 0.5 | 0.5 | -63.9 | -59.5 | -64.0 | -66.5 | weste-harris |
| D | hold rise | 0.5 | 1 | -92.0* | -73.5 | - | - | weste-harris |
| D | hold rise | 0.5 | 1.5 | -120.1 | -74.5 | -83.0 | -86.5 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.75 | 0.01 | 28.1* | -6.0 | - | - | none |
| D | hold rise | 0.75 | 0.1325 | 6.9* | -31.0 | - | - | none |
| D | hold rise | 0.75 | 0.255 | -14.3* | -46.0 | - | - | none |
| D | hold rise | 0.75 | 0.5 | -56.6* | -63.0 | - | - | none |
| D | hold rise | 0.75 | 1 | -84.7* | -77.0 | - | - | weste-harris |
| D | hold rise | 0.75 | 1.5 | -112.7* | -78.0 | - | - | weste-harris |
| D | hold rise | 1 | 0.01 | 34.5* | -13.0 | - | - | none |
| D | hold rise | 1 | 0.1325 | 13.6* | -37.5 | - | - | none |
| D | hold rise | 1 | 0.255 | -7.4* | -52.0 | - | - | none |
| D | hold rise | 1 | 0.5 | -49.3* | -69.0 | - | - | none |
| D | hold rise | 1 | 1 | -77.3* | -83.5 | - | - | none |
| D | hold rise | 1 | 1.5 | -105.4* | -84.5 | - | - | weste-harris |
| D | hold rise | 1.5 | 0.01 | 47.3 | -31.0 | -33.0 | -34.5 | none |
| D | hold rise | 1.5 | 0.1325 | 26.8* | -55.0 | - | - | none |
| D | hold rise | 1.5 | 0.255 | 6.3* | -70.0 | - | - | none |
| D | hold rise | 1.5 | 0.5 | -34.6 | -87.0 | -89.5 | -91.0 | none |
| D | hold rise | 1.5 | 1 | -62.7* | -101.0 | - | - | none |
| D | hold rise | 1.5 | 1.5 | -90.8 | -102.5 | -107.0 | -109.5 | none |
| D | hold fall | 0.01 | 0.01 | -39.5 | -40.5 | -42.5 | -62.5 | none |
| D | hold fall | 0.01 | 0.1325 | -80.7* | -83.0 | - | - | none |
| D | hold fall | 0.01 | 0.255 | -122.0* | -127.5 | - | - | none |
| D | hold fall | 0.01 | 0.5 | -204.4 | -201.5 | -203.5 | -231.0 | weste-harris, pushout |
| D | hold fall | 0.01 | 1 | -323.5* | -321.0 | - | - | weste-harris |
| D | hold fall | 0.01 | 1.5 | -442.5 | -420.0 | -414.0 | -467.5 | weste-harris, pushout |
| D | hold fall | 0.07125 | 0.01 | -28.0* | -22.5 | - | - | weste-harris |
| D | hold fall | 0.07125 | 0.1325 | -69.2* | -65.5 | - | - | weste-harris |
| D | hold fall | 0.07125 | 0.255 | -110.4* | -110.0 | - | - | weste-harris |
| D | hold fall | 0.07125 | 0.5 | -192.7* | -185.5 | - | - | weste-harris |
| D | hold fall | 0.07125 | 1 | -312.0* | -306.5 | - | - | weste-harris |
| D | hold fall | 0.07125 | 1.5 | -431.3* | -407.5 | - | - | weste-harris |
| D | hold fall | 0.1325 | 0.01 | -16.6* | -6.5 | - | - | weste-harris |
| D | hold fall | 0.1325 | 0.1325 | -57.7* | -49.5 | - | - | weste-harris |
| D | hold fall | 0.1325 | 0.255 | -98.7* | -94.5 | - | - | weste-harris |
| D | hold fall | 0.1325 | 0.5 | -180.9* | -169.5 | - | - | weste-harris |
| D | hold fall | 0.1325 | 1 | -300.5* | -292.0 | - | - | weste-harris |
| D | hold fall | 0.1325 | 1.5 | -420.2* | -395.0 | - | - | weste-harris |
| D | hold fall | 0.255 | 0.01 | 6.3* | 20.5 | - | - | weste-harris |
| D | hold fall | 0.255 | 0.1325 | -34.6* | -24.0 | - | - | weste-harris |
| D | hold fall | 0.255 | 0.255 | -75.5* | -68.5 | - | - | weste-harris |
| D | hold fall | 0.255 | 0.5 | -157.4* | -142.5 | - | - | weste-harris |
| D | hold fall | 0.255 | 1 | -277.6* | -266.5 | - | - | weste-harris |
| D | hold fall | 0.255 | 1.5 | -397.9* | -371.5 | - | - | weste-harris |
| D | hold fall | 0.5 | 0.01 | 52.2 | 60.0 | 16.5 | -2.0 | weste-harris |
| D | hold fall | 0.5 | 0.1325 | 11.6* | 15.0 | - | - | weste-harris |
| D | hold fall | 0.5 | 0.255 | -29.1* | -27.0 | - | - | weste-harris |
| D | hold fall | 0.5 | 0.5 | -110.3 | -99.5 | -145.0 | -167.5 | weste-harris |
| D | hold fall | 0.5 | 1 | -231.8* | -222.5 | - | - | weste-harris |
| D | hold fall | 0.5 | 1.5 | -353.2 | -333.5 | -369.5 | -405.0 | weste-harris |
| D | hold fall | 1 | 0.01 | 90.6* | missed | - | - | none |
| D | hold fall | 1 | 0.1325 | 50.2* | 140.0 | - | - | weste-harris |
| D | hold fall | 1 | 0.255 | 9.7* | 83.0 | - | - | weste-harris |
| D | hold fall | 1 | 0.5 | -71.2* | -10.5 | - | - | weste-harris |
| D | hold fall | 1 | 1 | -193.0* | -160.0 | - | - | weste-harris |
| D | hold fall | 1 | 1.5 | -314.8* | -290.5 | - | - | weste-harris |
| D | hold fall | 1.5 | 0.01 | 129.1 | missed | 38.0 | 21.0 | none |
| D | hold fall | 1.5 | 0.1325 | 88.8* | missed | - | - | none |
| D | hold fall | 1.5 | 0.255 | 48.5* | missed | - | - | none |
| D | hold fall | 1.5 | 0.5 | -32.2 | 100.5 | -123.5 | -144.0 | weste-harris |
| D | hold fall | 1.5 | 1 | -154.2* | -99.5 | - | - | weste-harris |
| D | hold fall | 1.5 | 1.5 | -276.3 | -291.0 | -347.5 | -379.5 | none |

## Grids of pin D


| Q edge | CLK index (ns) | D index (ns) |
|---|---|---|
| fall | 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
| rise | 0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |

Left out: D hold_rising fall_constraint: round 1: no figure at CLK 1.5 ns, D 0.01 ns: not met up to 306.0 ps, where tCQ is 362.49 ps.

Each round measures the grid and the centre of every cell. A centre further than 0.8 of the bound (5 % or 3 ps) from the bilinear value of a written table misses; each missing cell is split at its centre in the axis whose side midpoints need it (errors as a share of the bound).

| Q edge | round | CLK (ns) | D (ns) | table | figure (ps) | bilinear (ps) | error (ps) | bound (ps) | miss |
|---|---|---|---|---|---|---|---|---|---|
| fall | 1 | 0.255 | 0.255 | hold_rising rise_constraint | -44.0 | -42.37 | 1.63 | 3.00 | no |
| fall | 1 | 0.255 | 0.255 | setup_rising fall_constraint | 142.5 | 152.00 | 9.50 | 7.12 | yes |
| fall | 1 | 0.255 | 1 | hold_rising rise_constraint | -76.0 | -80.25 | 4.25 | 3.80 | yes |
| fall | 1 | 0.255 | 1 | setup_rising fall_constraint | 362.0 | 362.50 | 0.50 | 18.10 | no |
| fall | 1 | 1 | 0.255 | hold_rising rise_constraint | -52.0 | -44.88 | 7.13 | 3.00 | yes |
| fall | 1 | 1 | 0.255 | setup_rising fall_constraint | 108.0 | 110.62 | 2.62 | 5.40 | no |
| fall | 1 | 1 | 1 | hold_rising rise_constraint | -83.5 | -80.88 | 2.62 | 4.18 | no |
| fall | 1 | 1 | 1 | setup_rising fall_constraint | 323.0 | 319.38 | 3.62 | 16.15 | no |
| fall | 2 | 0.1325 | 0.1325 | hold_rising rise_constraint | -34.0 | -33.88 | 0.12 | 3.00 | no |
| fall | 2 | 0.1325 | 0.1325 | setup_rising fall_constraint | 112.0 | 119.75 | 7.75 | 5.60 | yes |
| fall | 2 | 0.1325 | 0.3775 | hold_rising rise_constraint | -59.5 | -64.50 | 5.00 | 3.00 | yes |
| fall | 2 | 0.1325 | 0.3775 | setup_rising fall_constraint | 200.5 | 205.12 | 4.62 | 10.03 | no |
| fall | 2 | 0.1325 | 0.75 | hold_rising rise_constraint | -76.5 | -81.12 | 4.62 | 3.82 | yes |
| fall | 2 | 0.1325 | 0.75 | setup_rising fall_constraint | 313.5 | 315.37 | 1.87 | 15.68 | no |
| fall | 2 | 0.1325 | 1.25 | hold_rising rise_constraint | -82.5 | -88.50 | 6.00 | 4.12 | yes |
| fall | 2 | 0.1325 | 1.25 | setup_rising fall_constraint | 436.5 | 440.88 | 4.37 | 21.82 | no |
| fall | 2 | 0.3775 | 0.1325 | hold_rising rise_constraint | -27.5 | -22.88 | 4.62 | 3.00 | yes |
| fall | 2 | 0.3775 | 0.1325 | setup_rising fall_constraint | 87.0 | 89.75 | 2.75 | 4.35 | no |
| fall | 2 | 0.3775 | 0.3775 | hold_rising rise_constraint | -52.5 | -51.88 | 0.62 | 3.00 | no |
| fall | 2 | 0.3775 | 0.3775 | setup_rising fall_constraint | 175.0 | 174.62 | 0.37 | 8.75 | no |
| fall | 2 | 0.3775 | 0.75 | hold_rising rise_constraint | -69.0 | -67.62 | 1.37 | 3.45 | no |
| fall | 2 | 0.3775 | 0.75 | setup_rising fall_constraint | 286.5 | 284.00 | 2.50 | 14.32 | no |
| fall | 2 | 0.3775 | 1.25 | hold_rising rise_constraint | -75.0 | -75.00 | 0.00 | 3.75 | no |
| fall | 2 | 0.3775 | 1.25 | setup_rising fall_constraint | 410.0 | 409.25 | 0.75 | 20.50 | no |
| fall | 2 | 0.75 | 0.1325 | hold_rising rise_constraint | -31.0 | -27.38 | 3.62 | 3.00 | yes |
| fall | 2 | 0.75 | 0.1325 | setup_rising fall_constraint | 69.5 | 72.38 | 2.88 | 3.47 | yes |
| fall | 2 | 0.75 | 0.3775 | hold_rising rise_constraint | -56.0 | -55.75 | 0.25 | 3.00 | no |
| fall | 2 | 0.75 | 0.3775 | setup_rising fall_constraint | 155.5 | 156.62 | 1.12 | 7.78 | no |
| fall | 2 | 0.75 | 0.75 | hold_rising rise_constraint | -72.0 | -71.38 | 0.62 | 3.60 | no |
| fall | 2 | 0.75 | 0.75 | setup_rising fall_constraint | 266.5 | 264.88 | 1.63 | 13.33 | no |
| fall | 2 | 0.75 | 1.25 | hold_rising rise_constraint | -78.5 | -79.00 | 0.50 | 3.93 | no |
| fall | 2 | 0.75 | 1.25 | setup_rising fall_constraint | 389.5 | 389.75 | 0.25 | 19.48 | no |
| fall | 2 | 1.25 | 0.1325 | hold_rising rise_constraint | -45.5 | -41.50 | 4.00 | 3.00 | yes |
| fall | 2 | 1.25 | 0.1325 | setup_rising fall_constraint | 61.0 | 62.13 | 1.13 | 3.05 | no |
| fall | 2 | 1.25 | 0.3775 | hold_rising rise_constraint | -70.0 | -69.50 | 0.50 | 3.50 | no |
| fall | 2 | 1.25 | 0.3775 | setup_rising fall_constraint | 146.0 | 146.00 | 0.00 | 7.30 | no |
| fall | 2 | 1.25 | 0.75 | hold_rising rise_constraint | -86.5 | -85.12 | 1.38 | 4.33 | no |
| fall | 2 | 1.25 | 0.75 | setup_rising fall_constraint | 255.5 | 253.12 | 2.38 | 12.78 | no |
| fall | 2 | 1.25 | 1.25 | hold_rising rise_constraint | -93.5 | -92.88 | 0.62 | 4.67 | no |
| fall | 2 | 1.25 | 1.25 | setup_rising fall_constraint | 378.0 | 377.38 | 0.62 | 18.90 | no |
| fall | 3 | 0.07125 | 0.07125 | hold_rising rise_constraint | -27.0 | -28.25 | 1.25 | 3.00 | no |
| fall | 3 | 0.07125 | 0.07125 | setup_rising fall_constraint | 101.0 | 104.50 | 3.50 | 5.05 | no |
| fall | 3 | 0.07125 | 0.19375 | hold_rising rise_constraint | -47.5 | -49.88 | 2.38 | 3.00 | no |
| fall | 3 | 0.07125 | 0.19375 | setup_rising fall_constraint | 145.5 | 148.38 | 2.88 | 7.27 | no |
| fall | 3 | 0.07125 | 0.3775 | hold_rising rise_constraint | -65.0 | -67.00 | 2.00 | 3.25 | no |
| fall | 3 | 0.07125 | 0.3775 | setup_rising fall_constraint | 211.5 | 212.75 | 1.25 | 10.57 | no |
| fall | 3 | 0.07125 | 0.75 | hold_rising rise_constraint | -83.0 | -83.75 | 0.75 | 4.15 | no |
| fall | 3 | 0.07125 | 0.75 | setup_rising fall_constraint | 324.5 | 323.12 | 1.38 | 16.23 | no |
| fall | 3 | 0.07125 | 1.25 | hold_rising rise_constraint | -89.0 | -91.13 | 2.13 | 4.45 | no |
| fall | 3 | 0.07125 | 1.25 | setup_rising fall_constraint | 448.0 | 448.50 | 0.50 | 22.40 | no |
| fall | 3 | 0.19375 | 0.07125 | hold_rising rise_constraint | -19.5 | -18.37 | 1.13 | 3.00 | no |
| fall | 3 | 0.19375 | 0.07125 | setup_rising fall_constraint | 82.0 | 83.50 | 1.50 | 4.10 | no |
| fall | 3 | 0.19375 | 0.19375 | hold_rising rise_constraint | -39.5 | -39.12 | 0.37 | 3.00 | no |
| fall | 3 | 0.19375 | 0.19375 | setup_rising fall_constraint | 126.5 | 127.37 | 0.87 | 6.33 | no |
| fall | 3 | 0.19375 | 0.3775 | hold_rising rise_constraint | -56.5 | -55.25 | 1.25 | 3.00 | no |
| fall | 3 | 0.19375 | 0.3775 | setup_rising fall_constraint | 192.5 | 191.62 | 0.88 | 9.62 | no |
| fall | 3 | 0.19375 | 0.75 | hold_rising rise_constraint | -73.0 | -71.38 | 1.62 | 3.65 | no |
| fall | 3 | 0.19375 | 0.75 | setup_rising fall_constraint | 305.0 | 301.50 | 3.50 | 15.25 | no |
| fall | 3 | 0.19375 | 1.25 | hold_rising rise_constraint | -79.0 | -78.62 | 0.37 | 3.95 | no |
| fall | 3 | 0.19375 | 1.25 | setup_rising fall_constraint | 428.0 | 426.62 | 1.38 | 21.40 | no |
| fall | 3 | 0.3775 | 0.07125 | hold_rising rise_constraint | -16.5 | -15.50 | 1.00 | 3.00 | no |
| fall | 3 | 0.3775 | 0.07125 | setup_rising fall_constraint | 65.0 | 67.25 | 2.25 | 3.25 | no |
| fall | 3 | 0.3775 | 0.19375 | hold_rising rise_constraint | -36.0 | -35.88 | 0.12 | 3.00 | no |
| fall | 3 | 0.3775 | 0.19375 | setup_rising fall_constraint | 110.0 | 111.00 | 1.00 | 5.50 | no |
| fall | 3 | 0.3775 | 0.3775 | hold_rising rise_constraint | -52.5 | -51.88 | 0.62 | 3.00 | no |
| fall | 3 | 0.3775 | 0.3775 | setup_rising fall_constraint | 175.0 | 174.62 | 0.37 | 8.75 | no |
| fall | 3 | 0.3775 | 0.75 | hold_rising rise_constraint | -69.0 | -67.62 | 1.37 | 3.45 | no |
| fall | 3 | 0.3775 | 0.75 | setup_rising fall_constraint | 286.5 | 284.00 | 2.50 | 14.32 | no |
| fall | 3 | 0.3775 | 1.25 | hold_rising rise_constraint | -75.0 | -75.00 | 0.00 | 3.75 | no |
| fall | 3 | 0.3775 | 1.25 | setup_rising fall_constraint | 410.0 | 409.25 | 0.75 | 20.50 | no |
| fall | 3 | 0.75 | 0.07125 | hold_rising rise_constraint | -20.0 | -20.00 | 0.00 | 3.00 | no |
| fall | 3 | 0.75 | 0.07125 | setup_rising fall_constraint | 47.5 | 50.12 | 2.62 | 3.00 | yes |
| fall | 3 | 0.75 | 0.19375 | hold_rising rise_constraint | -39.5 | -39.88 | 0.37 | 3.00 | no |
| fall | 3 | 0.75 | 0.19375 | setup_rising fall_constraint | 92.0 | 94.00 | 2.00 | 4.60 | no |
| fall | 3 | 0.75 | 0.3775 | hold_rising rise_constraint | -56.0 | -55.75 | 0.25 | 3.00 | no |
| fall | 3 | 0.75 | 0.3775 | setup_rising fall_constraint | 155.5 | 156.62 | 1.12 | 7.78 | no |
| fall | 3 | 0.75 | 0.75 | hold_rising rise_constraint | -72.0 | -71.38 | 0.62 | 3.60 | no |
| fall | 3 | 0.75 | 0.75 | setup_rising fall_constraint | 266.5 | 264.88 | 1.63 | 13.33 | no |
| fall | 3 | 0.75 | 1.25 | hold_rising rise_constraint | -78.5 | -79.00 | 0.50 | 3.93 | no |
| fall | 3 | 0.75 | 1.25 | setup_rising fall_constraint | 389.5 | 389.75 | 0.25 | 19.48 | no |
| fall | 3 | 1.25 | 0.07125 | hold_rising rise_constraint | -35.0 | -34.12 | 0.88 | 3.00 | no |
| fall | 3 | 1.25 | 0.07125 | setup_rising fall_constraint | 38.5 | 40.12 | 1.62 | 3.00 | no |
| fall | 3 | 1.25 | 0.19375 | hold_rising rise_constraint | -54.0 | -53.62 | 0.38 | 3.00 | no |
| fall | 3 | 1.25 | 0.19375 | setup_rising fall_constraint | 83.5 | 84.25 | 0.75 | 4.18 | no |
| fall | 3 | 1.25 | 0.3775 | hold_rising rise_constraint | -70.0 | -69.50 | 0.50 | 3.50 | no |
| fall | 3 | 1.25 | 0.3775 | setup_rising fall_constraint | 146.0 | 146.00 | 0.00 | 7.30 | no |
| fall | 3 | 1.25 | 0.75 | hold_rising rise_constraint | -86.5 | -85.12 | 1.38 | 4.33 | no |
| fall | 3 | 1.25 | 0.75 | setup_rising fall_constraint | 255.5 | 253.12 | 2.38 | 12.78 | no |
| fall | 3 | 1.25 | 1.25 | hold_rising rise_constraint | -93.5 | -92.88 | 0.62 | 4.67 | no |
| fall | 3 | 1.25 | 1.25 | setup_rising fall_constraint | 378.0 | 377.38 | 0.62 | 18.90 | no |
| fall | 4 | 0.07125 | 0.07125 | hold_rising rise_constraint | -27.0 | -28.25 | 1.25 | 3.00 | no |
| fall | 4 | 0.07125 | 0.07125 | setup_rising fall_constraint | 101.0 | 104.50 | 3.50 | 5.05 | no |
| fall | 4 | 0.07125 | 0.19375 | hold_rising rise_constraint | -47.5 | -49.88 | 2.38 | 3.00 | no |
| fall | 4 | 0.07125 | 0.19375 | setup_rising fall_constraint | 145.5 | 148.38 | 2.88 | 7.27 | no |
| fall | 4 | 0.07125 | 0.3775 | hold_rising rise_constraint | -65.0 | -67.00 | 2.00 | 3.25 | no |
| fall | 4 | 0.07125 | 0.3775 | setup_rising fall_constraint | 211.5 | 212.75 | 1.25 | 10.57 | no |
| fall | 4 | 0.07125 | 0.75 | hold_rising rise_constraint | -83.0 | -83.75 | 0.75 | 4.15 | no |
| fall | 4 | 0.07125 | 0.75 | setup_rising fall_constraint | 324.5 | 323.12 | 1.38 | 16.23 | no |
| fall | 4 | 0.07125 | 1.25 | hold_rising rise_constraint | -89.0 | -91.13 | 2.13 | 4.45 | no |
| fall | 4 | 0.07125 | 1.25 | setup_rising fall_constraint | 448.0 | 448.50 | 0.50 | 22.40 | no |
| fall | 4 | 0.19375 | 0.07125 | hold_rising rise_constraint | -19.5 | -18.37 | 1.13 | 3.00 | no |
| fall | 4 | 0.19375 | 0.07125 | setup_rising fall_constraint | 82.0 | 83.50 | 1.50 | 4.10 | no |
| fall | 4 | 0.19375 | 0.19375 | hold_rising rise_constraint | -39.5 | -39.12 | 0.37 | 3.00 | no |
| fall | 4 | 0.19375 | 0.19375 | setup_rising fall_constraint | 126.5 | 127.37 | 0.87 | 6.33 | no |
| fall | 4 | 0.19375 | 0.3775 | hold_rising rise_constraint | -56.5 | -55.25 | 1.25 | 3.00 | no |
| fall | 4 | 0.19375 | 0.3775 | setup_rising fall_constraint | 192.5 | 191.62 | 0.88 | 9.62 | no |
| fall | 4 | 0.19375 | 0.75 | hold_rising rise_constraint | -73.0 | -71.38 | 1.62 | 3.65 | no |
| fall | 4 | 0.19375 | 0.75 | setup_rising fall_constraint | 305.0 | 301.50 | 3.50 | 15.25 | no |
| fall | 4 | 0.19375 | 1.25 | hold_rising rise_constraint | -79.0 | -78.62 | 0.37 | 3.95 | no |
| fall | 4 | 0.19375 | 1.25 | setup_rising fall_constraint | 428.0 | 426.62 | 1.38 | 21.40 | no |
| fall | 4 | 0.3775 | 0.07125 | hold_rising rise_constraint | -16.5 | -15.50 | 1.00 | 3.00 | no |
| fall | 4 | 0.3775 | 0.07125 | setup_rising fall_constraint | 65.0 | 67.25 | 2.25 | 3.25 | no |
| fall | 4 | 0.3775 | 0.19375 | hold_rising rise_constraint | -36.0 | -35.88 | 0.12 | 3.00 | no |
| fall | 4 | 0.3775 | 0.19375 | setup_rising fall_constraint | 110.0 | 111.00 | 1.00 | 5.50 | no |
| fall | 4 | 0.3775 | 0.3775 | hold_rising rise_constraint | -52.5 | -51.88 | 0.62 | 3.00 | no |
| fall | 4 | 0.3775 | 0.3775 | setup_rising fall_constraint | 175.0 | 174.62 | 0.37 | 8.75 | no |
| fall | 4 | 0.3775 | 0.75 | hold_rising rise_constraint | -69.0 | -67.62 | 1.37 | 3.45 | no |
| fall | 4 | 0.3775 | 0.75 | setup_rising fall_constraint | 286.5 | 284.00 | 2.50 | 14.32 | no |
| fall | 4 | 0.3775 | 1.25 | hold_rising rise_constraint | -75.0 | -75.00 | 0.00 | 3.75 | no |
| fall | 4 | 0.3775 | 1.25 | setup_rising fall_constraint | 410.0 | 409.25 | 0.75 | 20.50 | no |
| fall | 4 | 0.625 | 0.07125 | hold_rising rise_constraint | -18.0 | -16.62 | 1.38 | 3.00 | no |
| fall | 4 | 0.625 | 0.07125 | setup_rising fall_constraint | 51.5 | 53.12 | 1.63 | 3.00 | no |
| fall | 4 | 0.625 | 0.19375 | hold_rising rise_constraint | -37.0 | -36.75 | 0.25 | 3.00 | no |
| fall | 4 | 0.625 | 0.19375 | setup_rising fall_constraint | 96.5 | 96.88 | 0.38 | 4.83 | no |
| fall | 4 | 0.625 | 0.3775 | hold_rising rise_constraint | -53.5 | -52.75 | 0.75 | 3.00 | no |
| fall | 4 | 0.625 | 0.3775 | setup_rising fall_constraint | 160.5 | 159.75 | 0.75 | 8.02 | no |
| fall | 4 | 0.625 | 0.75 | hold_rising rise_constraint | -70.0 | -68.25 | 1.75 | 3.50 | no |
| fall | 4 | 0.625 | 0.75 | setup_rising fall_constraint | 271.5 | 268.38 | 3.12 | 13.58 | no |
| fall | 4 | 0.625 | 1.25 | hold_rising rise_constraint | -76.5 | -75.75 | 0.75 | 3.82 | no |
| fall | 4 | 0.625 | 1.25 | setup_rising fall_constraint | 394.5 | 393.50 | 1.00 | 19.73 | no |
| fall | 4 | 0.875 | 0.07125 | hold_rising rise_constraint | -23.0 | -21.87 | 1.13 | 3.00 | no |
| fall | 4 | 0.875 | 0.07125 | setup_rising fall_constraint | 44.0 | 45.00 | 1.00 | 3.00 | no |
| fall | 4 | 0.875 | 0.19375 | hold_rising rise_constraint | -42.5 | -41.62 | 0.88 | 3.00 | no |
| fall | 4 | 0.875 | 0.19375 | setup_rising fall_constraint | 88.5 | 88.88 | 0.37 | 4.42 | no |
| fall | 4 | 0.875 | 0.3775 | hold_rising rise_constraint | -58.5 | -57.50 | 1.00 | 3.00 | no |
| fall | 4 | 0.875 | 0.3775 | setup_rising fall_constraint | 152.0 | 151.12 | 0.87 | 7.60 | no |
| fall | 4 | 0.875 | 0.75 | hold_rising rise_constraint | -75.0 | -73.12 | 1.88 | 3.75 | no |
| fall | 4 | 0.875 | 0.75 | setup_rising fall_constraint | 262.0 | 259.00 | 3.00 | 13.10 | no |
| fall | 4 | 0.875 | 1.25 | hold_rising rise_constraint | -81.5 | -80.75 | 0.75 | 4.08 | no |
| fall | 4 | 0.875 | 1.25 | setup_rising fall_constraint | 385.0 | 383.75 | 1.25 | 19.25 | no |
| fall | 4 | 1.25 | 0.07125 | hold_rising rise_constraint | -35.0 | -34.12 | 0.88 | 3.00 | no |
| fall | 4 | 1.25 | 0.07125 | setup_rising fall_constraint | 38.5 | 40.12 | 1.62 | 3.00 | no |
| fall | 4 | 1.25 | 0.19375 | hold_rising rise_constraint | -54.0 | -53.62 | 0.38 | 3.00 | no |
| fall | 4 | 1.25 | 0.19375 | setup_rising fall_constraint | 83.5 | 84.25 | 0.75 | 4.18 | no |
| fall | 4 | 1.25 | 0.3775 | hold_rising rise_constraint | -70.0 | -69.50 | 0.50 | 3.50 | no |
| fall | 4 | 1.25 | 0.3775 | setup_rising fall_constraint | 146.0 | 146.00 | 0.00 | 7.30 | no |
| fall | 4 | 1.25 | 0.75 | hold_rising rise_constraint | -86.5 | -85.12 | 1.38 | 4.33 | no |
| fall | 4 | 1.25 | 0.75 | setup_rising fall_constraint | 255.5 | 253.12 | 2.38 | 12.78 | no |
| fall | 4 | 1.25 | 1.25 | hold_rising rise_constraint | -93.5 | -92.88 | 0.62 | 4.67 | no |
| fall | 4 | 1.25 | 1.25 | setup_rising fall_constraint | 378.0 | 377.38 | 0.62 | 18.90 | no |
| rise | 1 | 0.255 | 0.255 | setup_rising rise_constraint | 71.5 | 71.12 | 0.37 | 3.58 | no |
| rise | 1 | 0.255 | 1 | setup_rising rise_constraint | 116.5 | 123.25 | 6.75 | 5.83 | yes |
| rise | 1 | 1 | 0.255 | setup_rising rise_constraint | 79.0 | 71.62 | 7.38 | 3.95 | yes |
| rise | 1 | 1 | 1 | setup_rising rise_constraint | 119.5 | 115.12 | 4.37 | 5.98 | no |
| rise | 2 | 0.1325 | 0.1325 | setup_rising rise_constraint | 58.0 | 59.62 | 1.63 | 3.00 | no |
| rise | 2 | 0.1325 | 0.3775 | setup_rising rise_constraint | 89.5 | 95.62 | 6.13 | 4.48 | yes |
| rise | 2 | 0.1325 | 0.75 | setup_rising rise_constraint | 115.0 | 120.50 | 5.50 | 5.75 | yes |
| rise | 2 | 0.1325 | 1.25 | setup_rising rise_constraint | 130.5 | 137.50 | 7.00 | 6.52 | yes |
| rise | 2 | 0.3775 | 0.1325 | setup_rising rise_constraint | 52.5 | 48.38 | 4.12 | 3.00 | yes |
| rise | 2 | 0.3775 | 0.3775 | setup_rising rise_constraint | 82.5 | 81.75 | 0.75 | 4.12 | no |
| rise | 2 | 0.3775 | 0.75 | setup_rising rise_constraint | 105.5 | 103.87 | 1.63 | 5.28 | no |
| rise | 2 | 0.3775 | 1.25 | setup_rising rise_constraint | 118.5 | 118.37 | 0.13 | 5.93 | no |
| rise | 2 | 0.75 | 0.1325 | setup_rising rise_constraint | 56.0 | 52.63 | 3.37 | 3.00 | yes |
| rise | 2 | 0.75 | 0.3775 | setup_rising rise_constraint | 85.0 | 85.00 | 0.00 | 4.25 | no |
| rise | 2 | 0.75 | 0.75 | setup_rising rise_constraint | 107.0 | 106.00 | 1.00 | 5.35 | no |
| rise | 2 | 0.75 | 1.25 | setup_rising rise_constraint | 119.0 | 119.12 | 0.12 | 5.95 | no |
| rise | 2 | 1.25 | 0.1325 | setup_rising rise_constraint | 70.0 | 66.12 | 3.87 | 3.50 | yes |
| rise | 2 | 1.25 | 0.3775 | setup_rising rise_constraint | 98.0 | 97.38 | 0.62 | 4.90 | no |
| rise | 2 | 1.25 | 0.75 | setup_rising rise_constraint | 119.0 | 117.12 | 1.88 | 5.95 | no |
| rise | 2 | 1.25 | 1.25 | setup_rising rise_constraint | 129.5 | 127.87 | 1.63 | 6.47 | no |
| rise | 3 | 0.07125 | 0.07125 | setup_rising rise_constraint | 49.0 | 52.00 | 3.00 | 3.00 | yes |
| rise | 3 | 0.07125 | 0.19375 | setup_rising rise_constraint | 73.0 | 75.88 | 2.88 | 3.65 | no |
| rise | 3 | 0.07125 | 0.3775 | setup_rising rise_constraint | 96.5 | 98.25 | 1.75 | 4.83 | no |
| rise | 3 | 0.07125 | 0.75 | setup_rising rise_constraint | 123.5 | 124.00 | 0.50 | 6.17 | no |
| rise | 3 | 0.07125 | 1.25 | setup_rising rise_constraint | 140.5 | 141.88 | 1.37 | 7.03 | no |
| rise | 3 | 0.19375 | 0.07125 | setup_rising rise_constraint | 43.0 | 42.12 | 0.88 | 3.00 | no |
| rise | 3 | 0.19375 | 0.19375 | setup_rising rise_constraint | 65.5 | 64.88 | 0.62 | 3.27 | no |
| rise | 3 | 0.19375 | 0.3775 | setup_rising rise_constraint | 86.5 | 85.38 | 1.12 | 4.33 | no |
| rise | 3 | 0.19375 | 0.75 | setup_rising rise_constraint | 110.5 | 108.75 | 1.75 | 5.53 | no |
| rise | 3 | 0.19375 | 1.25 | setup_rising rise_constraint | 125.0 | 124.62 | 0.38 | 6.25 | no |
| rise | 3 | 0.3775 | 0.07125 | setup_rising rise_constraint | 40.5 | 39.62 | 0.88 | 3.00 | no |
| rise | 3 | 0.3775 | 0.19375 | setup_rising rise_constraint | 62.0 | 62.00 | 0.00 | 3.10 | no |
| rise | 3 | 0.3775 | 0.3775 | setup_rising rise_constraint | 82.5 | 81.75 | 0.75 | 4.12 | no |
| rise | 3 | 0.3775 | 0.75 | setup_rising rise_constraint | 105.5 | 103.87 | 1.63 | 5.28 | no |
| rise | 3 | 0.3775 | 1.25 | setup_rising rise_constraint | 118.5 | 118.37 | 0.13 | 5.93 | no |
| rise | 3 | 0.75 | 0.07125 | setup_rising rise_constraint | 44.0 | 44.00 | 0.00 | 3.00 | no |
| rise | 3 | 0.75 | 0.19375 | setup_rising rise_constraint | 65.5 | 65.87 | 0.37 | 3.27 | no |
| rise | 3 | 0.75 | 0.3775 | setup_rising rise_constraint | 85.0 | 85.00 | 0.00 | 4.25 | no |
| rise | 3 | 0.75 | 0.75 | setup_rising rise_constraint | 107.0 | 106.00 | 1.00 | 5.35 | no |
| rise | 3 | 0.75 | 1.25 | setup_rising rise_constraint | 119.0 | 119.12 | 0.12 | 5.95 | no |
| rise | 3 | 1.25 | 0.07125 | setup_rising rise_constraint | 59.0 | 57.87 | 1.13 | 3.00 | no |
| rise | 3 | 1.25 | 0.19375 | setup_rising rise_constraint | 79.0 | 79.00 | 0.00 | 3.95 | no |
| rise | 3 | 1.25 | 0.3775 | setup_rising rise_constraint | 98.0 | 97.38 | 0.62 | 4.90 | no |
| rise | 3 | 1.25 | 0.75 | setup_rising rise_constraint | 119.0 | 117.12 | 1.88 | 5.95 | no |
| rise | 3 | 1.25 | 1.25 | setup_rising rise_constraint | 129.5 | 127.87 | 1.63 | 6.47 | no |
| rise | 4 | 0.040625 | 0.07125 | setup_rising rise_constraint | 53.0 | 54.00 | 1.00 | 3.00 | no |
| rise | 4 | 0.040625 | 0.19375 | setup_rising rise_constraint | 78.0 | 78.50 | 0.50 | 3.90 | no |
| rise | 4 | 0.040625 | 0.3775 | setup_rising rise_constraint | 102.5 | 101.62 | 0.87 | 5.12 | no |
| rise | 4 | 0.040625 | 0.75 | setup_rising rise_constraint | 130.5 | 128.25 | 2.25 | 6.52 | no |
| rise | 4 | 0.040625 | 1.25 | setup_rising rise_constraint | 148.0 | 146.88 | 1.13 | 7.40 | no |
| rise | 4 | 0.101875 | 0.07125 | setup_rising rise_constraint | 46.5 | 46.00 | 0.50 | 3.00 | no |
| rise | 4 | 0.101875 | 0.19375 | setup_rising rise_constraint | 70.0 | 69.62 | 0.37 | 3.50 | no |
| rise | 4 | 0.101875 | 0.3775 | setup_rising rise_constraint | 92.5 | 91.38 | 1.13 | 4.62 | no |
| rise | 4 | 0.101875 | 0.75 | setup_rising rise_constraint | 118.5 | 116.50 | 2.00 | 5.93 | no |
| rise | 4 | 0.101875 | 1.25 | setup_rising rise_constraint | 135.0 | 134.00 | 1.00 | 6.75 | no |
| rise | 4 | 0.19375 | 0.07125 | setup_rising rise_constraint | 43.0 | 42.12 | 0.88 | 3.00 | no |
| rise | 4 | 0.19375 | 0.19375 | setup_rising rise_constraint | 65.5 | 64.88 | 0.62 | 3.27 | no |
| rise | 4 | 0.19375 | 0.3775 | setup_rising rise_constraint | 86.5 | 85.38 | 1.12 | 4.33 | no |
| rise | 4 | 0.19375 | 0.75 | setup_rising rise_constraint | 110.5 | 108.75 | 1.75 | 5.53 | no |
| rise | 4 | 0.19375 | 1.25 | setup_rising rise_constraint | 125.0 | 124.62 | 0.38 | 6.25 | no |
| rise | 4 | 0.3775 | 0.07125 | setup_rising rise_constraint | 40.5 | 39.62 | 0.88 | 3.00 | no |
| rise | 4 | 0.3775 | 0.19375 | setup_rising rise_constraint | 62.0 | 62.00 | 0.00 | 3.10 | no |
| rise | 4 | 0.3775 | 0.3775 | setup_rising rise_constraint | 82.5 | 81.75 | 0.75 | 4.12 | no |
| rise | 4 | 0.3775 | 0.75 | setup_rising rise_constraint | 105.5 | 103.87 | 1.63 | 5.28 | no |
| rise | 4 | 0.3775 | 1.25 | setup_rising rise_constraint | 118.5 | 118.37 | 0.13 | 5.93 | no |
| rise | 4 | 0.75 | 0.07125 | setup_rising rise_constraint | 44.0 | 44.00 | 0.00 | 3.00 | no |
| rise | 4 | 0.75 | 0.19375 | setup_rising rise_constraint | 65.5 | 65.87 | 0.37 | 3.27 | no |
| rise | 4 | 0.75 | 0.3775 | setup_rising rise_constraint | 85.0 | 85.00 | 0.00 | 4.25 | no |
| rise | 4 | 0.75 | 0.75 | setup_rising rise_constraint | 107.0 | 106.00 | 1.00 | 5.35 | no |
| rise | 4 | 0.75 | 1.25 | setup_rising rise_constraint | 119.0 | 119.12 | 0.12 | 5.95 | no |
| rise | 4 | 1.25 | 0.07125 | setup_rising rise_constraint | 59.0 | 57.87 | 1.13 | 3.00 | no |
| rise | 4 | 1.25 | 0.19375 | setup_rising rise_constraint | 79.0 | 79.00 | 0.00 | 3.95 | no |
| rise | 4 | 1.25 | 0.3775 | setup_rising rise_constraint | 98.0 | 97.38 | 0.62 | 4.90 | no |
| rise | 4 | 1.25 | 0.75 | setup_rising rise_constraint | 119.0 | 117.12 | 1.88 | 5.95 | no |
| rise | 4 | 1.25 | 1.25 | setup_rising rise_constraint | 129.5 | 127.87 | 1.63 | 6.47 | no |

| Q edge | round | missing cell, CLK (ns) | D (ns) | CLK side error | D side error | split |
|---|---|---|---|---|---|---|
| fall | 1 | 0.01 to 0.5 | 0.01 to 0.5 | 4.00 | 0.48 | CLK |
| fall | 1 | 0.01 to 0.5 | 0.5 to 1.5 | 3.66 | 1.77 | CLK, D |
| fall | 1 | 0.5 to 1.5 | 0.01 to 0.5 | 1.23 | 3.92 | CLK, D |
| fall | 2 | 0.01 to 0.255 | 0.01 to 0.255 | 1.87 | 0.26 | CLK |
| fall | 2 | 0.01 to 0.255 | 0.255 to 0.5 | 2.18 | 0.58 | CLK |
| fall | 2 | 0.01 to 0.255 | 0.5 to 1 | 2.18 | 0.63 | CLK |
| fall | 2 | 0.01 to 0.255 | 1 to 1.5 | 1.85 | 0.29 | CLK |
| fall | 2 | 0.255 to 0.5 | 0.01 to 0.255 | 0.25 | 2.00 | D |
| fall | 2 | 0.5 to 1 | 0.01 to 0.255 | 0.67 | 1.75 | D |
| fall | 2 | 1 to 1.5 | 0.01 to 0.255 | 0.17 | 1.67 | D |
| fall | 3 | 0.5 to 1 | 0.01 to 0.1325 | 0.67 | 0.25 | CLK |
| rise | 1 | 0.01 to 0.5 | 0.5 to 1.5 | 2.71 | 1.41 | CLK, D |
| rise | 1 | 0.5 to 1.5 | 0.01 to 0.5 | 1.25 | 3.29 | CLK, D |
| rise | 2 | 0.01 to 0.255 | 0.255 to 0.5 | 1.91 | 0.41 | CLK |
| rise | 2 | 0.01 to 0.255 | 0.5 to 1 | 1.60 | 0.51 | CLK |
| rise | 2 | 0.01 to 0.255 | 1 to 1.5 | 1.37 | 0.22 | CLK |
| rise | 2 | 0.255 to 0.5 | 0.01 to 0.255 | 0.21 | 1.67 | D |
| rise | 2 | 0.5 to 1 | 0.01 to 0.255 | 0.42 | 1.58 | D |
| rise | 2 | 1 to 1.5 | 0.01 to 0.255 | 0.17 | 1.45 | D |
| rise | 3 | 0.01 to 0.1325 | 0.01 to 0.1325 | 1.42 | 0.50 | CLK |

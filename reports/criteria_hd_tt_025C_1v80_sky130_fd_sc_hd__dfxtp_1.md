# sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80: criteria against the shipped tables

Written by `slipwindow run --scope full` from the measure output and the kit's Liberty. Each row is one curve of the measure stage; the shipped value is the kit's table at the same index (interpolated where the index is not on the kit's grid, marked *). A criterion is listed as optimistic where the shipped setup or hold is below the measured one. "missed" is a figure whose condition no sample met (see doc/method.rst).

| pin | case | CLK (ns) | D (ns) | shipped (ps) | Weste-Harris (ps) | push-out (ps) | pass-fail (ps) | shipped optimistic under |
|---|---|---|---|---|---|---|---|---|
| D | setup rise | 0.01 | 0.01 | 50.8 | 38.5 | 36.0 | 30.0 | none |
| D | setup rise | 0.01 | 0.5 | 165.0 | 122.0 | 120.5 | 109.5 | none |
| D | setup rise | 0.01 | 1.5 | 243.5 | 142.0 | 146.5 | 127.5 | none |
| D | setup rise | 0.255 | 0.01 | 16.3* | 18.5 | 10.5 | 8.0 | weste-harris |
| D | setup rise | 0.255 | 0.5 | 124.4* | 88.5 | 81.0 | 76.0 | none |
| D | setup rise | 0.255 | 1.5 | 195.6* | 102.0 | 96.5 | 87.0 | none |
| D | setup rise | 0.5 | 0.01 | -18.1 | 18.0 | 9.5 | 7.0 | weste-harris, pushout, pass-fail |
| D | setup rise | 0.5 | 0.5 | 83.8 | 85.0 | 76.5 | 72.5 | weste-harris |
| D | setup rise | 0.5 | 1.5 | 147.7 | 96.5 | 89.0 | 82.5 | none |
| D | setup rise | 1.5 | 0.01 | -45.4 | 50.0 | 43.5 | 42.0 | weste-harris, pushout, pass-fail |
| D | setup rise | 1.5 | 0.5 | 50.4 | 112.5 | 105.5 | 103.5 | weste-harris, pushout, pass-fail |
| D | setup rise | 1.5 | 1.5 | 110.6 | 121.5 | 114.5 | 111.5 | weste-harris, pushout, pass-fail |
| D | setup fall | 0.01 | 0.01 | 103.3 | 88.0 | 83.5 | 71.5 | none |
| D | setup fall | 0.01 | 0.5 | 318.8 | 292.0 | 287.0 | 275.0 | none |
| D | setup fall | 0.01 | 1.5 | 620.7 | 552.0 | 547.5 | 535.0 | none |
| D | setup fall | 0.255 | 0.01 | 46.3* | 39.0 | 34.0 | 24.5 | none |
| D | setup fall | 0.255 | 0.5 | 259.3* | 242.5 | 236.0 | 226.0 | none |
| D | setup fall | 0.255 | 1.5 | 559.3* | 506.5 | 499.5 | 488.0 | none |
| D | setup fall | 0.5 | 0.01 | -10.8 | 20.5 | 15.5 | 6.5 | weste-harris, pushout, pass-fail |
| D | setup fall | 0.5 | 0.5 | 199.8 | 222.5 | 216.5 | 206.5 | weste-harris, pushout, pass-fail |
| D | setup fall | 0.5 | 1.5 | 498.0 | 489.0 | 481.5 | 469.5 | none |
| D | setup fall | 1.5 | 0.01 | -96.7 | 8.5 | 5.5 | -5.0 | weste-harris, pushout, pass-fail |
| D | setup fall | 1.5 | 0.5 | 109.0 | 208.0 | 204.0 | 192.5 | weste-harris, pushout, pass-fail |
| D | setup fall | 1.5 | 1.5 | 403.6 | 475.0 | 469.5 | 455.5 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.01 | 0.01 | -28.5 | -19.0 | -20.0 | -23.5 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.01 | 0.5 | -131.7 | -83.5 | -88.0 | -96.5 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.01 | 1.5 | -185.8 | -80.0 | -89.0 | -104.5 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.255 | 0.01 | 3.5* | 0.0 | -1.5 | -4.5 | none |
| D | hold rise | 0.255 | 0.5 | -96.0* | -60.0 | -63.5 | -68.5 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.255 | 1.5 | -150.1* | -57.5 | -65.5 | -73.5 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.5 | 0.01 | 35.6 | -1.5 | -3.0 | -5.5 | none |
| D | hold rise | 0.5 | 0.5 | -60.3 | -61.0 | -63.5 | -67.5 | none |
| D | hold rise | 0.5 | 1.5 | -114.4 | -60.0 | -66.0 | -72.0 | weste-harris, pushout, pass-fail |
| D | hold rise | 1.5 | 0.01 | 57.9 | -42.0 | -42.5 | -44.5 | none |
| D | hold rise | 1.5 | 0.5 | -35.4 | -100.5 | -101.0 | -103.5 | none |
| D | hold rise | 1.5 | 1.5 | -89.6 | -102.0 | -104.0 | -107.5 | none |
| D | hold fall | 0.01 | 0.01 | -46.8 | -33.0 | -37.5 | -54.5 | weste-harris, pushout |
| D | hold fall | 0.01 | 0.5 | -251.3 | -222.0 | -226.5 | -252.5 | weste-harris, pushout |
| D | hold fall | 0.01 | 1.5 | -517.8 | -461.0 | -450.0 | -498.0 | weste-harris, pushout, pass-fail |
| D | hold fall | 0.255 | 0.01 | 8.4* | 48.5 | 7.5 | -6.5 | weste-harris |
| D | hold fall | 0.255 | 0.5 | -196.1* | -147.5 | -184.0 | -203.0 | weste-harris, pushout |
| D | hold fall | 0.255 | 1.5 | -466.2* | -405.0 | -427.0 | -455.5 | weste-harris, pushout, pass-fail |
| D | hold fall | 0.5 | 0.01 | 63.6 | 94.0 | 26.5 | 13.0 | weste-harris |
| D | hold fall | 0.5 | 0.5 | -140.8 | -104.5 | -166.0 | -183.0 | weste-harris |
| D | hold fall | 0.5 | 1.5 | -414.7 | -372.0 | -412.5 | -436.5 | weste-harris, pushout |
| D | hold fall | 1.5 | 0.01 | 140.9 | missed | 34.5 | 24.5 | none |
| D | hold fall | 1.5 | 0.5 | -59.8 | missed | -155.5 | -168.5 | none |
| D | hold fall | 1.5 | 1.5 | -334.9 | -160.0 | -405.5 | -422.5 | weste-harris |

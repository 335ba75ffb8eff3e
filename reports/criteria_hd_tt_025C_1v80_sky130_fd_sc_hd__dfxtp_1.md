# sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80: criteria against the shipped tables

Written by `slipwindow run --scope full` from the measure output and the kit's Liberty. Each row is one curve of the measure stage; the shipped value is the kit's table at the same index (interpolated where the index is not on the kit's grid, marked *). A criterion is listed as optimistic where the shipped setup or hold is below the measured one. "missed" is a figure whose condition no sample met (Measurement method, Criteria); "-" a criterion not measured at a pair that the refinement added, where only the Weste-Harris figures feed the tables.

| pin | case | CLK (ns) | D (ns) | shipped (ps) | Weste-Harris (ps) | push-out (ps) | pass-fail (ps) | shipped optimistic under |
|---|---|---|---|---|---|---|---|---|
| D | setup rise | 0.01 | 0.01 | 50.8 | 38.5 | 36.0 | 29.5 | none |
| D | setup rise | 0.01 | 0.07125 | 65.1* | 58.5 | - | - | none |
| D | setup rise | 0.01 | 0.1325 | 79.4* | 74.5 | - | - | none |
| D | setup rise | 0.01 | 0.255 | 107.9* | 96.5 | - | - | none |
| D | setup rise | 0.01 | 0.5 | 165.0 | 122.0 | 120.5 | 109.5 | none |
| D | setup rise | 0.01 | 1 | 204.2* | 141.5 | - | - | none |
| D | setup rise | 0.01 | 1.5 | 243.5 | 142.0 | 146.5 | 127.0 | none |
| D | setup rise | 0.07125 | 0.01 | 42.2* | 26.5 | - | - | none |
| D | setup rise | 0.07125 | 0.07125 | 56.3* | 46.0 | - | - | none |
| D | setup rise | 0.07125 | 0.1325 | 70.4* | 60.5 | - | - | none |
| D | setup rise | 0.07125 | 0.255 | 98.5* | 80.5 | - | - | none |
| D | setup rise | 0.07125 | 0.5 | 154.8* | 104.0 | - | - | none |
| D | setup rise | 0.07125 | 1 | 193.2* | 122.0 | - | - | none |
| D | setup rise | 0.07125 | 1.5 | 231.5* | 122.5 | - | - | none |
| D | setup rise | 0.1325 | 0.01 | 33.6* | 22.0 | - | - | none |
| D | setup rise | 0.1325 | 0.07125 | 47.5* | 41.5 | - | - | none |
| D | setup rise | 0.1325 | 0.1325 | 61.4* | 55.0 | - | - | none |
| D | setup rise | 0.1325 | 0.255 | 89.1* | 74.0 | - | - | none |
| D | setup rise | 0.1325 | 0.5 | 144.7* | 96.0 | - | - | none |
| D | setup rise | 0.1325 | 1 | 182.1* | 112.5 | - | - | none |
| D | setup rise | 0.1325 | 1.5 | 219.5* | 111.5 | - | - | none |
| D | setup rise | 0.255 | 0.01 | 16.3* | 18.5 | - | - | weste-harris |
| D | setup rise | 0.255 | 0.07125 | 29.9* | 37.0 | - | - | weste-harris |
| D | setup rise | 0.255 | 0.1325 | 43.4* | 50.5 | - | - | weste-harris |
| D | setup rise | 0.255 | 0.255 | 70.4* | 68.5 | - | - | none |
| D | setup rise | 0.255 | 0.5 | 124.4* | 88.5 | - | - | none |
| D | setup rise | 0.255 | 1 | 160.0* | 104.0 | - | - | none |
| D | setup rise | 0.255 | 1.5 | 195.6* | 102.0 | - | - | none |
| D | setup rise | 0.5 | 0.01 | -18.1 | 18.0 | 9.5 | 7.0 | weste-harris, pushout, pass-fail |
| D | setup rise | 0.5 | 0.07125 | -5.4* | 36.5 | - | - | weste-harris |
| D | setup rise | 0.5 | 0.1325 | 7.3* | 49.5 | - | - | weste-harris |
| D | setup rise | 0.5 | 0.255 | 32.8* | 66.0 | - | - | weste-harris |
| D | setup rise | 0.5 | 0.5 | 83.8 | 85.0 | 76.5 | 72.5 | weste-harris |
| D | setup rise | 0.5 | 1 | 115.7* | 99.0 | - | - | none |
| D | setup rise | 0.5 | 1.5 | 147.7 | 96.5 | 89.0 | 82.5 | none |
| D | setup rise | 1 | 0.01 | -31.8* | 30.0 | - | - | weste-harris |
| D | setup rise | 1 | 0.07125 | -19.4* | 47.0 | - | - | weste-harris |
| D | setup rise | 1 | 0.1325 | -7.0* | 59.5 | - | - | weste-harris |
| D | setup rise | 1 | 0.255 | 17.7* | 76.0 | - | - | weste-harris |
| D | setup rise | 1 | 0.5 | 67.1* | 94.0 | - | - | weste-harris |
| D | setup rise | 1 | 1 | 98.1* | 106.5 | - | - | weste-harris |
| D | setup rise | 1 | 1.5 | 129.2* | 104.0 | - | - | none |
| D | setup rise | 1.5 | 0.01 | -45.4 | 50.0 | 43.5 | 42.0 | weste-harris, pushout, pass-fail |
| D | setup rise | 1.5 | 0.07125 | -33.4* | 67.0 | 60.5 | 59.0 | weste-harris, pushout, pass-fail |
| D | setup rise | 1.5 | 0.1325 | -21.4* | 79.5 | 72.5 | 71.0 | weste-harris, pushout, pass-fail |
| D | setup rise | 1.5 | 0.255 | 2.5* | 95.5 | - | - | weste-harris |
| D | setup rise | 1.5 | 0.5 | 50.4 | 112.5 | 105.5 | 103.5 | weste-harris, pushout, pass-fail |
| D | setup rise | 1.5 | 1 | 80.5* | 124.5 | - | - | weste-harris |
| D | setup rise | 1.5 | 1.5 | 110.6 | 121.5 | 114.5 | 111.5 | weste-harris, pushout, pass-fail |
| D | setup fall | 0.01 | 0.01 | 103.3 | 88.0 | 83.0 | 71.5 | none |
| D | setup fall | 0.01 | 0.07125 | 130.2* | 115.0 | - | - | none |
| D | setup fall | 0.01 | 0.1325 | 157.2* | 143.5 | - | - | none |
| D | setup fall | 0.01 | 0.255 | 211.0* | 199.0 | - | - | none |
| D | setup fall | 0.01 | 0.5 | 318.8 | 292.0 | 287.0 | 275.0 | none |
| D | setup fall | 0.01 | 0.75 | 394.2* | 369.5 | - | - | none |
| D | setup fall | 0.01 | 1 | 469.7* | 436.0 | - | - | none |
| D | setup fall | 0.01 | 1.5 | 620.7 | 552.0 | 547.5 | 535.0 | none |
| D | setup fall | 0.07125 | 0.01 | 89.1* | 67.5 | - | - | none |
| D | setup fall | 0.07125 | 0.07125 | 115.9* | 95.0 | - | - | none |
| D | setup fall | 0.07125 | 0.1325 | 142.8* | 123.5 | - | - | none |
| D | setup fall | 0.07125 | 0.255 | 196.5* | 179.5 | - | - | none |
| D | setup fall | 0.07125 | 0.5 | 303.9* | 271.5 | - | - | none |
| D | setup fall | 0.07125 | 0.75 | 379.3* | 348.5 | - | - | none |
| D | setup fall | 0.07125 | 1 | 454.6* | 415.5 | - | - | none |
| D | setup fall | 0.07125 | 1.5 | 605.4* | 531.5 | - | - | none |
| D | setup fall | 0.1325 | 0.01 | 74.8* | 55.5 | - | - | none |
| D | setup fall | 0.1325 | 0.07125 | 101.6* | 82.5 | - | - | none |
| D | setup fall | 0.1325 | 0.1325 | 128.3* | 111.5 | - | - | none |
| D | setup fall | 0.1325 | 0.255 | 181.9* | 167.0 | - | - | none |
| D | setup fall | 0.1325 | 0.5 | 289.0* | 259.0 | - | - | none |
| D | setup fall | 0.1325 | 0.75 | 364.3* | 336.5 | - | - | none |
| D | setup fall | 0.1325 | 1 | 439.5* | 404.0 | - | - | none |
| D | setup fall | 0.1325 | 1.5 | 590.0* | 520.5 | - | - | none |
| D | setup fall | 0.255 | 0.01 | 46.3* | 39.0 | - | - | none |
| D | setup fall | 0.255 | 0.07125 | 72.9* | 66.0 | - | - | none |
| D | setup fall | 0.255 | 0.1325 | 99.5* | 95.0 | - | - | none |
| D | setup fall | 0.255 | 0.255 | 152.8* | 150.5 | - | - | none |
| D | setup fall | 0.255 | 0.5 | 259.3* | 242.5 | - | - | none |
| D | setup fall | 0.255 | 0.75 | 334.3* | 320.0 | - | - | none |
| D | setup fall | 0.255 | 1 | 409.3* | 388.0 | - | - | none |
| D | setup fall | 0.255 | 1.5 | 559.3* | 506.5 | - | - | none |
| D | setup fall | 0.5 | 0.01 | -10.8 | 20.5 | 15.5 | 6.5 | weste-harris, pushout, pass-fail |
| D | setup fall | 0.5 | 0.07125 | 15.5* | 48.5 | - | - | weste-harris |
| D | setup fall | 0.5 | 0.1325 | 41.8* | 77.0 | - | - | weste-harris |
| D | setup fall | 0.5 | 0.255 | 94.5* | 131.0 | - | - | weste-harris |
| D | setup fall | 0.5 | 0.5 | 199.8 | 222.5 | 216.5 | 206.0 | weste-harris, pushout, pass-fail |
| D | setup fall | 0.5 | 0.75 | 274.3* | 300.5 | - | - | weste-harris |
| D | setup fall | 0.5 | 1 | 348.9* | 369.0 | - | - | weste-harris |
| D | setup fall | 0.5 | 1.5 | 498.0 | 489.0 | 481.5 | 469.5 | none |
| D | setup fall | 0.75 | 0.01 | -32.3* | 11.0 | - | - | weste-harris |
| D | setup fall | 0.75 | 0.07125 | -6.1* | 39.0 | - | - | weste-harris |
| D | setup fall | 0.75 | 0.1325 | 20.1* | 68.0 | - | - | weste-harris |
| D | setup fall | 0.75 | 0.255 | 72.4* | 121.5 | - | - | weste-harris |
| D | setup fall | 0.75 | 0.5 | 177.1* | 212.0 | - | - | weste-harris |
| D | setup fall | 0.75 | 0.75 | 251.4* | 290.0 | - | - | weste-harris |
| D | setup fall | 0.75 | 1 | 325.7* | 358.5 | - | - | weste-harris |
| D | setup fall | 0.75 | 1.5 | 474.4* | 479.5 | - | - | weste-harris |
| D | setup fall | 1 | 0.01 | -53.7* | 6.5 | - | - | weste-harris |
| D | setup fall | 1 | 0.07125 | -27.7* | 35.0 | - | - | weste-harris |
| D | setup fall | 1 | 0.1325 | -1.7* | 64.0 | - | - | weste-harris |
| D | setup fall | 1 | 0.255 | 50.3* | 117.0 | - | - | weste-harris |
| D | setup fall | 1 | 0.5 | 154.4* | 207.5 | - | - | weste-harris |
| D | setup fall | 1 | 0.75 | 228.5* | 285.0 | - | - | weste-harris |
| D | setup fall | 1 | 1 | 302.6* | 353.5 | - | - | weste-harris |
| D | setup fall | 1 | 1.5 | 450.8* | 474.5 | - | - | weste-harris |
| D | setup fall | 1.5 | 0.01 | -96.7 | 8.5 | 5.5 | -5.0 | weste-harris, pushout, pass-fail |
| D | setup fall | 1.5 | 0.07125 | -71.0* | 36.5 | - | - | weste-harris |
| D | setup fall | 1.5 | 0.1325 | -45.2* | 65.0 | - | - | weste-harris |
| D | setup fall | 1.5 | 0.255 | 6.2* | 118.0 | - | - | weste-harris |
| D | setup fall | 1.5 | 0.5 | 109.0 | 208.0 | 204.0 | 192.5 | weste-harris, pushout, pass-fail |
| D | setup fall | 1.5 | 0.75 | 182.7* | 285.0 | - | - | weste-harris |
| D | setup fall | 1.5 | 1 | 256.3* | 354.0 | - | - | weste-harris |
| D | setup fall | 1.5 | 1.5 | 403.6 | 475.0 | 469.5 | 455.5 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.01 | 0.01 | -28.5 | -19.0 | -20.5 | -23.5 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.01 | 0.07125 | -41.4* | -38.5 | - | - | weste-harris |
| D | hold rise | 0.01 | 0.1325 | -54.3* | -51.5 | - | - | weste-harris |
| D | hold rise | 0.01 | 0.255 | -80.1* | -67.5 | - | - | weste-harris |
| D | hold rise | 0.01 | 0.5 | -131.7 | -83.5 | -88.0 | -96.0 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.01 | 0.75 | -145.2* | -88.5 | - | - | weste-harris |
| D | hold rise | 0.01 | 1 | -158.7* | -89.0 | - | - | weste-harris |
| D | hold rise | 0.01 | 1.5 | -185.8 | -79.5 | -88.5 | -104.5 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.07125 | 0.01 | -20.5* | -8.0 | - | - | weste-harris |
| D | hold rise | 0.07125 | 0.07125 | -33.3* | -26.5 | - | - | weste-harris |
| D | hold rise | 0.07125 | 0.1325 | -46.1* | -39.0 | - | - | weste-harris |
| D | hold rise | 0.07125 | 0.255 | -71.6* | -54.0 | - | - | weste-harris |
| D | hold rise | 0.07125 | 0.5 | -122.7* | -69.0 | - | - | weste-harris |
| D | hold rise | 0.07125 | 0.75 | -136.3* | -74.5 | - | - | weste-harris |
| D | hold rise | 0.07125 | 1 | -149.8* | -75.0 | - | - | weste-harris |
| D | hold rise | 0.07125 | 1.5 | -176.9* | -66.0 | - | - | weste-harris |
| D | hold rise | 0.1325 | 0.01 | -12.5* | -3.5 | - | - | weste-harris |
| D | hold rise | 0.1325 | 0.07125 | -25.2* | -22.0 | - | - | weste-harris |
| D | hold rise | 0.1325 | 0.1325 | -37.8* | -34.0 | - | - | weste-harris |
| D | hold rise | 0.1325 | 0.255 | -63.2* | -49.0 | - | - | weste-harris |
| D | hold rise | 0.1325 | 0.5 | -113.8* | -64.0 | - | - | weste-harris |
| D | hold rise | 0.1325 | 0.75 | -127.3* | -69.0 | - | - | weste-harris |
| D | hold rise | 0.1325 | 1 | -140.9* | -69.5 | - | - | weste-harris |
| D | hold rise | 0.1325 | 1.5 | -167.9* | -61.0 | - | - | weste-harris |
| D | hold rise | 0.255 | 0.01 | 3.5* | 0.0 | - | - | none |
| D | hold rise | 0.255 | 0.07125 | -8.9* | -18.5 | - | - | none |
| D | hold rise | 0.255 | 0.1325 | -21.3* | -30.5 | - | - | none |
| D | hold rise | 0.255 | 0.255 | -46.2* | -45.0 | - | - | weste-harris |
| D | hold rise | 0.255 | 0.5 | -96.0* | -59.5 | - | - | weste-harris |
| D | hold rise | 0.255 | 0.75 | -109.5* | -65.5 | - | - | weste-harris |
| D | hold rise | 0.255 | 1 | -123.0* | -66.0 | - | - | weste-harris |
| D | hold rise | 0.255 | 1.5 | -150.1* | -57.0 | - | - | weste-harris |
| D | hold rise | 0.5 | 0.01 | 35.6 | -1.5 | -3.0 | -5.5 | none |
| D | hold rise | 0.5 | 0.07125 | 23.6* | -19.0 | - | - | none |
| D | hold rise | 0.5 | 0.1325 | 11.6* | -31.0 | - | - | none |
| D | hold rise | 0.5 | 0.255 | -12.3* | -45.5 | - | - | none |
| D | hold rise | 0.5 | 0.5 | -60.3 | -60.5 | -63.5 | -67.0 | none |
| D | hold rise | 0.5 | 0.75 | -73.8* | -66.5 | - | - | weste-harris |
| D | hold rise | 0.5 | 1 | -87.3* | -67.5 | - | - | weste-harris |
| D | hold rise | 0.5 | 1.5 | -114.4 | -59.5 | -65.5 | -71.5 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.75 | 0.01 | 41.2* | -8.5 | - | - | none |
| D | hold rise | 0.75 | 0.07125 | 29.3* | -25.5 | - | - | none |
| D | hold rise | 0.75 | 0.1325 | 17.4* | -37.5 | - | - | none |
| D | hold rise | 0.75 | 0.255 | -6.4* | -52.0 | - | - | none |
| D | hold rise | 0.75 | 0.5 | -54.1* | -67.0 | - | - | none |
| D | hold rise | 0.75 | 0.75 | -67.6* | -73.0 | - | - | none |
| D | hold rise | 0.75 | 1 | -81.1* | -74.5 | - | - | weste-harris |
| D | hold rise | 0.75 | 1.5 | -108.2* | -67.0 | - | - | weste-harris |
| D | hold rise | 1 | 0.01 | 46.8* | -18.0 | - | - | none |
| D | hold rise | 1 | 0.07125 | 34.9* | -35.0 | - | - | none |
| D | hold rise | 1 | 0.1325 | 23.1* | -46.5 | - | - | none |
| D | hold rise | 1 | 0.255 | -0.5* | -61.5 | - | - | none |
| D | hold rise | 1 | 0.5 | -47.8* | -76.5 | - | - | none |
| D | hold rise | 1 | 0.75 | -61.4* | -82.5 | - | - | none |
| D | hold rise | 1 | 1 | -74.9* | -84.0 | - | - | none |
| D | hold rise | 1 | 1.5 | -102.0* | -77.0 | - | - | weste-harris |
| D | hold rise | 1.5 | 0.01 | 57.9 | -42.0 | -42.5 | -44.5 | none |
| D | hold rise | 1.5 | 0.07125 | 46.3* | -58.5 | - | - | none |
| D | hold rise | 1.5 | 0.1325 | 34.6* | -70.5 | - | - | none |
| D | hold rise | 1.5 | 0.255 | 11.3* | -85.0 | - | - | none |
| D | hold rise | 1.5 | 0.5 | -35.4 | -100.0 | -101.0 | -103.5 | none |
| D | hold rise | 1.5 | 0.75 | -49.0* | -106.5 | - | - | none |
| D | hold rise | 1.5 | 1 | -62.5* | -108.0 | - | - | none |
| D | hold rise | 1.5 | 1.5 | -89.6 | -102.0 | -103.5 | -107.5 | none |
| D | hold fall | 0.01 | 0.01 | -46.8 | -33.0 | -38.0 | -54.5 | weste-harris, pushout |
| D | hold fall | 0.01 | 0.07125 | -72.4* | -60.0 | - | - | weste-harris |
| D | hold fall | 0.01 | 0.1325 | -97.9* | -89.0 | - | - | weste-harris |
| D | hold fall | 0.01 | 0.255 | -149.1* | -140.5 | - | - | weste-harris |
| D | hold fall | 0.01 | 0.5 | -251.3 | -221.5 | -226.5 | -252.0 | weste-harris, pushout |
| D | hold fall | 0.01 | 1 | -384.5* | -352.5 | - | - | weste-harris |
| D | hold fall | 0.01 | 1.5 | -517.8 | -460.0 | -449.0 | -497.0 | weste-harris, pushout, pass-fail |
| D | hold fall | 0.07125 | 0.01 | -33.0* | -6.5 | - | - | weste-harris |
| D | hold fall | 0.07125 | 0.07125 | -58.6* | -34.0 | - | - | weste-harris |
| D | hold fall | 0.07125 | 0.1325 | -84.1* | -63.5 | - | - | weste-harris |
| D | hold fall | 0.07125 | 0.255 | -135.2* | -115.5 | - | - | weste-harris |
| D | hold fall | 0.07125 | 0.5 | -237.5* | -198.5 | - | - | weste-harris |
| D | hold fall | 0.07125 | 1 | -371.2* | -334.0 | - | - | weste-harris |
| D | hold fall | 0.07125 | 1.5 | -504.9* | -444.0 | - | - | weste-harris |
| D | hold fall | 0.1325 | 0.01 | -19.2* | 15.0 | - | - | weste-harris |
| D | hold fall | 0.1325 | 0.07125 | -44.8* | -12.5 | - | - | weste-harris |
| D | hold fall | 0.1325 | 0.1325 | -70.3* | -43.0 | - | - | weste-harris |
| D | hold fall | 0.1325 | 0.255 | -121.4* | -93.5 | - | - | weste-harris |
| D | hold fall | 0.1325 | 0.5 | -223.7* | -177.0 | - | - | weste-harris |
| D | hold fall | 0.1325 | 1 | -357.8* | -315.0 | - | - | weste-harris |
| D | hold fall | 0.1325 | 1.5 | -492.0* | -429.5 | - | - | weste-harris |
| D | hold fall | 0.255 | 0.01 | 8.4* | 48.5 | - | - | weste-harris |
| D | hold fall | 0.255 | 0.07125 | -17.2* | 17.0 | - | - | weste-harris |
| D | hold fall | 0.255 | 0.1325 | -42.7* | -12.0 | - | - | weste-harris |
| D | hold fall | 0.255 | 0.255 | -93.8* | -60.5 | - | - | weste-harris |
| D | hold fall | 0.255 | 0.5 | -196.1* | -147.0 | - | - | weste-harris |
| D | hold fall | 0.255 | 1 | -331.1* | -286.0 | - | - | weste-harris |
| D | hold fall | 0.255 | 1.5 | -466.2* | -404.0 | - | - | weste-harris |
| D | hold fall | 0.5 | 0.01 | 63.6 | 95.0 | 26.0 | 13.0 | weste-harris |
| D | hold fall | 0.5 | 0.07125 | 38.1* | 68.0 | - | - | weste-harris |
| D | hold fall | 0.5 | 0.1325 | 12.5* | 40.5 | - | - | weste-harris |
| D | hold fall | 0.5 | 0.255 | -38.6* | -17.0 | - | - | weste-harris |
| D | hold fall | 0.5 | 0.5 | -140.8 | -105.0 | -166.0 | -182.5 | weste-harris |
| D | hold fall | 0.5 | 1 | -277.7* | -248.5 | - | - | weste-harris |
| D | hold fall | 0.5 | 1.5 | -414.7 | -371.5 | -411.5 | -435.5 | weste-harris, pushout |
| D | hold fall | 1 | 0.01 | 102.3* | missed | - | - | none |
| D | hold fall | 1 | 0.07125 | 77.0* | missed | - | - | none |
| D | hold fall | 1 | 0.1325 | 51.6* | missed | - | - | none |
| D | hold fall | 1 | 0.255 | 1.0* | 100.5 | - | - | weste-harris |
| D | hold fall | 1 | 0.5 | -100.3* | 2.0 | - | - | weste-harris |
| D | hold fall | 1 | 1 | -237.6* | -171.0 | - | - | weste-harris |
| D | hold fall | 1 | 1.5 | -374.8* | -308.0 | - | - | weste-harris |
| D | hold fall | 1.5 | 0.01 | 140.9 | missed | 34.5 | 24.5 | none |
| D | hold fall | 1.5 | 0.07125 | 115.8* | missed | 6.5 | -3.0 | none |
| D | hold fall | 1.5 | 0.1325 | 90.7* | missed | -21.5 | -31.5 | none |
| D | hold fall | 1.5 | 0.255 | 40.5* | missed | - | - | none |
| D | hold fall | 1.5 | 0.5 | -59.8 | missed | -155.5 | -168.5 | none |
| D | hold fall | 1.5 | 1 | -197.4* | -6.5 | - | - | weste-harris |
| D | hold fall | 1.5 | 1.5 | -334.9 | -167.0 | -404.5 | -421.5 | weste-harris |

## Grids of pin D


| Q edge | CLK index (ns) | D index (ns) |
|---|---|---|
| fall | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 |
| rise | 0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5 |

Left out: D hold_rising fall_constraint: round 1: no figure at CLK 1.5 ns, D 0.01 ns: not met up to 308.0 ps, where tCQ is 286.43 ps; round 1: no figure at CLK 1.5 ns, D 0.5 ns: not met up to 716.5 ps, where tCQ is 286.43 ps.

Each round measures the grid and the centre of every cell. A centre further than 0.8 of the bound (5 % or 3 ps) from the bilinear value of a written table misses; each missing cell is split at its centre in the axis whose side midpoints need it (errors as a share of the bound).

| Q edge | round | CLK (ns) | D (ns) | table | figure (ps) | bilinear (ps) | error (ps) | bound (ps) | miss |
|---|---|---|---|---|---|---|---|---|---|
| fall | 1 | 0.255 | 0.255 | hold_rising rise_constraint | -45.0 | -41.12 | 3.87 | 3.00 | yes |
| fall | 1 | 0.255 | 0.255 | setup_rising fall_constraint | 150.5 | 155.75 | 5.25 | 7.52 | no |
| fall | 1 | 0.255 | 1 | hold_rising rise_constraint | -66.0 | -70.75 | 4.75 | 3.30 | yes |
| fall | 1 | 0.255 | 1 | setup_rising fall_constraint | 388.0 | 388.87 | 0.87 | 19.40 | no |
| fall | 1 | 1 | 0.255 | hold_rising rise_constraint | -61.5 | -51.00 | 10.50 | 3.07 | yes |
| fall | 1 | 1 | 0.255 | setup_rising fall_constraint | 117.0 | 114.88 | 2.13 | 5.85 | no |
| fall | 1 | 1 | 1 | hold_rising rise_constraint | -84.0 | -80.50 | 3.50 | 4.20 | yes |
| fall | 1 | 1 | 1 | setup_rising fall_constraint | 353.5 | 348.62 | 4.87 | 17.68 | no |
| fall | 2 | 0.1325 | 0.1325 | hold_rising rise_constraint | -34.0 | -32.88 | 1.12 | 3.00 | no |
| fall | 2 | 0.1325 | 0.1325 | setup_rising fall_constraint | 111.5 | 119.12 | 7.62 | 5.58 | yes |
| fall | 2 | 0.1325 | 0.3775 | hold_rising rise_constraint | -58.0 | -63.88 | 5.87 | 3.00 | yes |
| fall | 2 | 0.1325 | 0.3775 | setup_rising fall_constraint | 216.0 | 221.00 | 5.00 | 10.80 | no |
| fall | 2 | 0.1325 | 0.75 | hold_rising rise_constraint | -69.0 | -74.50 | 5.50 | 3.45 | yes |
| fall | 2 | 0.1325 | 0.75 | setup_rising fall_constraint | 336.5 | 339.62 | 3.13 | 16.82 | no |
| fall | 2 | 0.1325 | 1.25 | hold_rising rise_constraint | -66.5 | -72.88 | 6.37 | 3.33 | yes |
| fall | 2 | 0.1325 | 1.25 | setup_rising fall_constraint | 464.5 | 470.62 | 6.12 | 23.23 | no |
| fall | 2 | 0.3775 | 0.1325 | hold_rising rise_constraint | -29.5 | -23.00 | 6.50 | 3.00 | yes |
| fall | 2 | 0.3775 | 0.1325 | setup_rising fall_constraint | 84.5 | 85.25 | 0.75 | 4.22 | no |
| fall | 2 | 0.3775 | 0.3775 | hold_rising rise_constraint | -53.5 | -52.62 | 0.87 | 3.00 | no |
| fall | 2 | 0.3775 | 0.3775 | setup_rising fall_constraint | 187.5 | 186.63 | 0.87 | 9.38 | no |
| fall | 2 | 0.3775 | 0.75 | hold_rising rise_constraint | -65.0 | -63.38 | 1.62 | 3.25 | no |
| fall | 2 | 0.3775 | 0.75 | setup_rising fall_constraint | 308.5 | 305.50 | 3.00 | 15.42 | no |
| fall | 2 | 0.3775 | 1.25 | hold_rising rise_constraint | -63.0 | -62.50 | 0.50 | 3.15 | no |
| fall | 2 | 0.3775 | 1.25 | setup_rising fall_constraint | 439.0 | 438.12 | 0.88 | 21.95 | no |
| fall | 2 | 0.75 | 0.1325 | hold_rising rise_constraint | -37.5 | -31.63 | 5.87 | 3.00 | yes |
| fall | 2 | 0.75 | 0.1325 | setup_rising fall_constraint | 68.0 | 68.75 | 0.75 | 3.40 | no |
| fall | 2 | 0.75 | 0.3775 | hold_rising rise_constraint | -61.0 | -61.00 | 0.00 | 3.05 | no |
| fall | 2 | 0.75 | 0.3775 | setup_rising fall_constraint | 169.5 | 169.50 | 0.00 | 8.47 | no |
| fall | 2 | 0.75 | 0.75 | hold_rising rise_constraint | -73.0 | -72.12 | 0.87 | 3.65 | no |
| fall | 2 | 0.75 | 0.75 | setup_rising fall_constraint | 290.0 | 288.12 | 1.88 | 14.50 | no |
| fall | 2 | 0.75 | 1.25 | hold_rising rise_constraint | -72.0 | -72.00 | 0.00 | 3.60 | no |
| fall | 2 | 0.75 | 1.25 | setup_rising fall_constraint | 421.0 | 421.50 | 0.50 | 21.05 | no |
| fall | 2 | 1.25 | 0.1325 | hold_rising rise_constraint | -58.0 | -51.62 | 6.37 | 3.00 | yes |
| fall | 2 | 1.25 | 0.1325 | setup_rising fall_constraint | 63.0 | 62.50 | 0.50 | 3.15 | no |
| fall | 2 | 1.25 | 0.3775 | hold_rising rise_constraint | -81.5 | -80.75 | 0.75 | 4.08 | no |
| fall | 2 | 1.25 | 0.3775 | setup_rising fall_constraint | 163.5 | 162.62 | 0.88 | 8.18 | no |
| fall | 2 | 1.25 | 0.75 | hold_rising rise_constraint | -94.0 | -92.12 | 1.88 | 4.70 | no |
| fall | 2 | 1.25 | 0.75 | setup_rising fall_constraint | 283.5 | 280.75 | 2.75 | 14.18 | no |
| fall | 2 | 1.25 | 1.25 | hold_rising rise_constraint | -93.5 | -92.75 | 0.75 | 4.67 | no |
| fall | 2 | 1.25 | 1.25 | setup_rising fall_constraint | 415.0 | 414.25 | 0.75 | 20.75 | no |
| fall | 3 | 0.07125 | 0.07125 | hold_rising rise_constraint | -26.5 | -27.00 | 0.50 | 3.00 | no |
| fall | 3 | 0.07125 | 0.07125 | setup_rising fall_constraint | 95.0 | 99.62 | 4.63 | 4.75 | yes |
| fall | 3 | 0.07125 | 0.19375 | hold_rising rise_constraint | -47.0 | -50.50 | 3.50 | 3.00 | yes |
| fall | 3 | 0.07125 | 0.19375 | setup_rising fall_constraint | 152.5 | 155.25 | 2.75 | 7.62 | no |
| fall | 3 | 0.07125 | 0.3775 | hold_rising rise_constraint | -63.0 | -66.00 | 3.00 | 3.15 | yes |
| fall | 3 | 0.07125 | 0.3775 | setup_rising fall_constraint | 228.5 | 229.25 | 0.75 | 11.43 | no |
| fall | 3 | 0.07125 | 0.625 | hold_rising rise_constraint | -73.0 | -76.25 | 3.25 | 3.65 | yes |
| fall | 3 | 0.07125 | 0.625 | setup_rising fall_constraint | 311.5 | 314.25 | 2.75 | 15.58 | no |
| fall | 3 | 0.07125 | 0.875 | hold_rising rise_constraint | -75.5 | -79.00 | 3.50 | 3.78 | yes |
| fall | 3 | 0.07125 | 0.875 | setup_rising fall_constraint | 383.0 | 386.50 | 3.50 | 19.15 | no |
| fall | 3 | 0.07125 | 1.25 | hold_rising rise_constraint | -71.5 | -74.75 | 3.25 | 3.58 | yes |
| fall | 3 | 0.07125 | 1.25 | setup_rising fall_constraint | 476.0 | 478.13 | 2.13 | 23.80 | no |
| fall | 3 | 0.19375 | 0.07125 | hold_rising rise_constraint | -19.5 | -17.00 | 2.50 | 3.00 | yes |
| fall | 3 | 0.19375 | 0.07125 | setup_rising fall_constraint | 73.5 | 75.25 | 1.75 | 3.68 | no |
| fall | 3 | 0.19375 | 0.19375 | hold_rising rise_constraint | -40.0 | -39.62 | 0.37 | 3.00 | no |
| fall | 3 | 0.19375 | 0.19375 | setup_rising fall_constraint | 131.0 | 131.00 | 0.00 | 6.55 | no |
| fall | 3 | 0.19375 | 0.3775 | hold_rising rise_constraint | -55.5 | -54.38 | 1.12 | 3.00 | no |
| fall | 3 | 0.19375 | 0.3775 | setup_rising fall_constraint | 206.5 | 204.75 | 1.75 | 10.33 | no |
| fall | 3 | 0.19375 | 0.625 | hold_rising rise_constraint | -65.0 | -64.50 | 0.50 | 3.25 | no |
| fall | 3 | 0.19375 | 0.625 | setup_rising fall_constraint | 290.0 | 289.50 | 0.50 | 14.50 | no |
| fall | 3 | 0.19375 | 0.875 | hold_rising rise_constraint | -67.5 | -67.50 | 0.00 | 3.38 | no |
| fall | 3 | 0.19375 | 0.875 | setup_rising fall_constraint | 362.0 | 362.13 | 0.13 | 18.10 | no |
| fall | 3 | 0.19375 | 1.25 | hold_rising rise_constraint | -63.5 | -63.38 | 0.12 | 3.18 | no |
| fall | 3 | 0.19375 | 1.25 | setup_rising fall_constraint | 456.5 | 454.75 | 1.75 | 22.82 | no |
| fall | 3 | 0.3775 | 0.07125 | hold_rising rise_constraint | -18.0 | -15.75 | 2.25 | 3.00 | no |
| fall | 3 | 0.3775 | 0.07125 | setup_rising fall_constraint | 55.5 | 57.87 | 2.37 | 3.00 | no |
| fall | 3 | 0.3775 | 0.19375 | hold_rising rise_constraint | -38.0 | -38.00 | 0.00 | 3.00 | no |
| fall | 3 | 0.3775 | 0.19375 | setup_rising fall_constraint | 112.5 | 113.37 | 0.87 | 5.62 | no |
| fall | 3 | 0.3775 | 0.3775 | hold_rising rise_constraint | -53.5 | -52.62 | 0.87 | 3.00 | no |
| fall | 3 | 0.3775 | 0.3775 | setup_rising fall_constraint | 187.5 | 186.63 | 0.87 | 9.38 | no |
| fall | 3 | 0.3775 | 0.625 | hold_rising rise_constraint | -63.0 | -63.00 | 0.00 | 3.15 | no |
| fall | 3 | 0.3775 | 0.625 | setup_rising fall_constraint | 271.0 | 271.38 | 0.38 | 13.55 | no |
| fall | 3 | 0.3775 | 0.875 | hold_rising rise_constraint | -66.0 | -66.38 | 0.37 | 3.30 | no |
| fall | 3 | 0.3775 | 0.875 | setup_rising fall_constraint | 343.5 | 344.38 | 0.88 | 17.18 | no |
| fall | 3 | 0.3775 | 1.25 | hold_rising rise_constraint | -63.0 | -62.50 | 0.50 | 3.15 | no |
| fall | 3 | 0.3775 | 1.25 | setup_rising fall_constraint | 439.0 | 438.12 | 0.88 | 21.95 | no |
| fall | 3 | 0.75 | 0.07125 | hold_rising rise_constraint | -25.5 | -24.25 | 1.25 | 3.00 | no |
| fall | 3 | 0.75 | 0.07125 | setup_rising fall_constraint | 39.0 | 42.00 | 3.00 | 3.00 | yes |
| fall | 3 | 0.75 | 0.19375 | hold_rising rise_constraint | -45.5 | -46.12 | 0.62 | 3.00 | no |
| fall | 3 | 0.75 | 0.19375 | setup_rising fall_constraint | 95.5 | 97.25 | 1.75 | 4.78 | no |
| fall | 3 | 0.75 | 0.3775 | hold_rising rise_constraint | -61.0 | -61.00 | 0.00 | 3.05 | no |
| fall | 3 | 0.75 | 0.3775 | setup_rising fall_constraint | 169.5 | 169.50 | 0.00 | 8.47 | no |
| fall | 3 | 0.75 | 0.625 | hold_rising rise_constraint | -71.0 | -71.50 | 0.50 | 3.55 | no |
| fall | 3 | 0.75 | 0.625 | setup_rising fall_constraint | 252.5 | 253.88 | 1.38 | 12.63 | no |
| fall | 3 | 0.75 | 0.875 | hold_rising rise_constraint | -74.5 | -75.12 | 0.62 | 3.73 | no |
| fall | 3 | 0.75 | 0.875 | setup_rising fall_constraint | 325.0 | 327.00 | 2.00 | 16.25 | no |
| fall | 3 | 0.75 | 1.25 | hold_rising rise_constraint | -72.0 | -72.00 | 0.00 | 3.60 | no |
| fall | 3 | 0.75 | 1.25 | setup_rising fall_constraint | 421.0 | 421.50 | 0.50 | 21.05 | no |
| fall | 3 | 1.25 | 0.07125 | hold_rising rise_constraint | -46.0 | -44.25 | 1.75 | 3.00 | no |
| fall | 3 | 1.25 | 0.07125 | setup_rising fall_constraint | 34.5 | 36.00 | 1.50 | 3.00 | no |
| fall | 3 | 1.25 | 0.19375 | hold_rising rise_constraint | -66.0 | -65.88 | 0.12 | 3.30 | no |
| fall | 3 | 1.25 | 0.19375 | setup_rising fall_constraint | 90.5 | 91.00 | 0.50 | 4.53 | no |
| fall | 3 | 1.25 | 0.3775 | hold_rising rise_constraint | -81.5 | -80.75 | 0.75 | 4.08 | no |
| fall | 3 | 1.25 | 0.3775 | setup_rising fall_constraint | 163.5 | 162.62 | 0.88 | 8.18 | no |
| fall | 3 | 1.25 | 0.625 | hold_rising rise_constraint | -91.5 | -91.38 | 0.12 | 4.58 | no |
| fall | 3 | 1.25 | 0.625 | setup_rising fall_constraint | 246.0 | 246.38 | 0.38 | 12.30 | no |
| fall | 3 | 1.25 | 0.875 | hold_rising rise_constraint | -95.0 | -95.25 | 0.25 | 4.75 | no |
| fall | 3 | 1.25 | 0.875 | setup_rising fall_constraint | 319.0 | 319.38 | 0.38 | 15.95 | no |
| fall | 3 | 1.25 | 1.25 | hold_rising rise_constraint | -93.5 | -92.75 | 0.75 | 4.67 | no |
| fall | 3 | 1.25 | 1.25 | setup_rising fall_constraint | 415.0 | 414.25 | 0.75 | 20.75 | no |
| fall | 4 | 0.040625 | 0.040625 | hold_rising rise_constraint | -22.5 | -23.00 | 0.50 | 3.00 | no |
| fall | 4 | 0.040625 | 0.040625 | setup_rising fall_constraint | 89.0 | 91.38 | 2.37 | 4.45 | no |
| fall | 4 | 0.040625 | 0.101875 | hold_rising rise_constraint | -38.0 | -38.87 | 0.87 | 3.00 | no |
| fall | 4 | 0.040625 | 0.101875 | setup_rising fall_constraint | 117.5 | 119.25 | 1.75 | 5.88 | no |
| fall | 4 | 0.040625 | 0.19375 | hold_rising rise_constraint | -52.0 | -53.00 | 1.00 | 3.00 | no |
| fall | 4 | 0.040625 | 0.19375 | setup_rising fall_constraint | 160.5 | 161.38 | 0.88 | 8.02 | no |
| fall | 4 | 0.040625 | 0.3775 | hold_rising rise_constraint | -68.5 | -68.50 | 0.00 | 3.43 | no |
| fall | 4 | 0.040625 | 0.3775 | setup_rising fall_constraint | 237.0 | 235.50 | 1.50 | 11.85 | no |
| fall | 4 | 0.040625 | 0.625 | hold_rising rise_constraint | -78.0 | -78.88 | 0.87 | 3.90 | no |
| fall | 4 | 0.040625 | 0.625 | setup_rising fall_constraint | 320.5 | 320.38 | 0.12 | 16.03 | no |
| fall | 4 | 0.040625 | 0.875 | hold_rising rise_constraint | -81.0 | -81.75 | 0.75 | 4.05 | no |
| fall | 4 | 0.040625 | 0.875 | setup_rising fall_constraint | 392.0 | 392.38 | 0.38 | 19.60 | no |
| fall | 4 | 0.040625 | 1.25 | hold_rising rise_constraint | -77.0 | -77.38 | 0.38 | 3.85 | no |
| fall | 4 | 0.040625 | 1.25 | setup_rising fall_constraint | 485.0 | 483.75 | 1.25 | 24.25 | no |
| fall | 4 | 0.101875 | 0.040625 | hold_rising rise_constraint | -15.5 | -15.00 | 0.50 | 3.00 | no |
| fall | 4 | 0.101875 | 0.040625 | setup_rising fall_constraint | 74.0 | 75.12 | 1.12 | 3.70 | no |
| fall | 4 | 0.101875 | 0.101875 | hold_rising rise_constraint | -30.5 | -30.38 | 0.12 | 3.00 | no |
| fall | 4 | 0.101875 | 0.101875 | setup_rising fall_constraint | 102.5 | 103.12 | 0.62 | 5.12 | no |
| fall | 4 | 0.101875 | 0.19375 | hold_rising rise_constraint | -44.5 | -44.00 | 0.50 | 3.00 | no |
| fall | 4 | 0.101875 | 0.19375 | setup_rising fall_constraint | 145.5 | 145.38 | 0.12 | 7.27 | no |
| fall | 4 | 0.101875 | 0.3775 | hold_rising rise_constraint | -60.0 | -59.00 | 1.00 | 3.00 | no |
| fall | 4 | 0.101875 | 0.3775 | setup_rising fall_constraint | 221.5 | 219.25 | 2.25 | 11.07 | no |
| fall | 4 | 0.101875 | 0.625 | hold_rising rise_constraint | -69.5 | -69.12 | 0.37 | 3.47 | no |
| fall | 4 | 0.101875 | 0.625 | setup_rising fall_constraint | 305.0 | 303.87 | 1.13 | 15.25 | no |
| fall | 4 | 0.101875 | 0.875 | hold_rising rise_constraint | -72.0 | -72.00 | 0.00 | 3.60 | no |
| fall | 4 | 0.101875 | 0.875 | setup_rising fall_constraint | 376.5 | 376.12 | 0.38 | 18.82 | no |
| fall | 4 | 0.101875 | 1.25 | hold_rising rise_constraint | -68.5 | -67.88 | 0.62 | 3.43 | no |
| fall | 4 | 0.101875 | 1.25 | setup_rising fall_constraint | 469.5 | 467.88 | 1.62 | 23.48 | no |
| fall | 4 | 0.19375 | 0.040625 | hold_rising rise_constraint | -11.5 | -11.00 | 0.50 | 3.00 | no |
| fall | 4 | 0.19375 | 0.040625 | setup_rising fall_constraint | 59.5 | 60.75 | 1.25 | 3.00 | no |
| fall | 4 | 0.19375 | 0.101875 | hold_rising rise_constraint | -26.0 | -26.25 | 0.25 | 3.00 | no |
| fall | 4 | 0.19375 | 0.101875 | setup_rising fall_constraint | 88.0 | 88.75 | 0.75 | 4.40 | no |
| fall | 4 | 0.19375 | 0.19375 | hold_rising rise_constraint | -40.0 | -39.62 | 0.37 | 3.00 | no |
| fall | 4 | 0.19375 | 0.19375 | setup_rising fall_constraint | 131.0 | 131.00 | 0.00 | 6.55 | no |
| fall | 4 | 0.19375 | 0.3775 | hold_rising rise_constraint | -55.5 | -54.38 | 1.12 | 3.00 | no |
| fall | 4 | 0.19375 | 0.3775 | setup_rising fall_constraint | 206.5 | 204.75 | 1.75 | 10.33 | no |
| fall | 4 | 0.19375 | 0.625 | hold_rising rise_constraint | -65.0 | -64.50 | 0.50 | 3.25 | no |
| fall | 4 | 0.19375 | 0.625 | setup_rising fall_constraint | 290.0 | 289.50 | 0.50 | 14.50 | no |
| fall | 4 | 0.19375 | 0.875 | hold_rising rise_constraint | -67.5 | -67.50 | 0.00 | 3.38 | no |
| fall | 4 | 0.19375 | 0.875 | setup_rising fall_constraint | 362.0 | 362.13 | 0.13 | 18.10 | no |
| fall | 4 | 0.19375 | 1.25 | hold_rising rise_constraint | -63.5 | -63.38 | 0.12 | 3.18 | no |
| fall | 4 | 0.19375 | 1.25 | setup_rising fall_constraint | 456.5 | 454.75 | 1.75 | 22.82 | no |
| fall | 4 | 0.3775 | 0.040625 | hold_rising rise_constraint | -10.0 | -9.75 | 0.25 | 3.00 | no |
| fall | 4 | 0.3775 | 0.040625 | setup_rising fall_constraint | 41.5 | 43.50 | 2.00 | 3.00 | no |
| fall | 4 | 0.3775 | 0.101875 | hold_rising rise_constraint | -24.5 | -24.75 | 0.25 | 3.00 | no |
| fall | 4 | 0.3775 | 0.101875 | setup_rising fall_constraint | 70.0 | 71.62 | 1.62 | 3.50 | no |
| fall | 4 | 0.3775 | 0.19375 | hold_rising rise_constraint | -38.0 | -38.00 | 0.00 | 3.00 | no |
| fall | 4 | 0.3775 | 0.19375 | setup_rising fall_constraint | 112.5 | 113.37 | 0.87 | 5.62 | no |
| fall | 4 | 0.3775 | 0.3775 | hold_rising rise_constraint | -53.5 | -52.62 | 0.87 | 3.00 | no |
| fall | 4 | 0.3775 | 0.3775 | setup_rising fall_constraint | 187.5 | 186.63 | 0.87 | 9.38 | no |
| fall | 4 | 0.3775 | 0.625 | hold_rising rise_constraint | -63.0 | -63.00 | 0.00 | 3.15 | no |
| fall | 4 | 0.3775 | 0.625 | setup_rising fall_constraint | 271.0 | 271.38 | 0.38 | 13.55 | no |
| fall | 4 | 0.3775 | 0.875 | hold_rising rise_constraint | -66.0 | -66.38 | 0.37 | 3.30 | no |
| fall | 4 | 0.3775 | 0.875 | setup_rising fall_constraint | 343.5 | 344.38 | 0.88 | 17.18 | no |
| fall | 4 | 0.3775 | 1.25 | hold_rising rise_constraint | -63.0 | -62.50 | 0.50 | 3.15 | no |
| fall | 4 | 0.3775 | 1.25 | setup_rising fall_constraint | 439.0 | 438.12 | 0.88 | 21.95 | no |
| fall | 4 | 0.625 | 0.040625 | hold_rising rise_constraint | -14.0 | -13.63 | 0.37 | 3.00 | no |
| fall | 4 | 0.625 | 0.040625 | setup_rising fall_constraint | 28.5 | 29.75 | 1.25 | 3.00 | no |
| fall | 4 | 0.625 | 0.101875 | hold_rising rise_constraint | -28.5 | -28.25 | 0.25 | 3.00 | no |
| fall | 4 | 0.625 | 0.101875 | setup_rising fall_constraint | 57.5 | 58.12 | 0.62 | 3.00 | no |
| fall | 4 | 0.625 | 0.19375 | hold_rising rise_constraint | -42.0 | -41.50 | 0.50 | 3.00 | no |
| fall | 4 | 0.625 | 0.19375 | setup_rising fall_constraint | 99.5 | 99.37 | 0.12 | 4.98 | no |
| fall | 4 | 0.625 | 0.3775 | hold_rising rise_constraint | -57.5 | -56.25 | 1.25 | 3.00 | no |
| fall | 4 | 0.625 | 0.3775 | setup_rising fall_constraint | 173.5 | 171.75 | 1.75 | 8.68 | no |
| fall | 4 | 0.625 | 0.625 | hold_rising rise_constraint | -67.5 | -66.75 | 0.75 | 3.38 | no |
| fall | 4 | 0.625 | 0.625 | setup_rising fall_constraint | 256.5 | 256.25 | 0.25 | 12.82 | no |
| fall | 4 | 0.625 | 0.875 | hold_rising rise_constraint | -70.5 | -70.38 | 0.12 | 3.53 | no |
| fall | 4 | 0.625 | 0.875 | setup_rising fall_constraint | 329.5 | 329.50 | 0.00 | 16.48 | no |
| fall | 4 | 0.625 | 1.25 | hold_rising rise_constraint | -68.0 | -67.12 | 0.87 | 3.40 | no |
| fall | 4 | 0.625 | 1.25 | setup_rising fall_constraint | 425.5 | 424.00 | 1.50 | 21.27 | no |
| fall | 4 | 0.875 | 0.040625 | hold_rising rise_constraint | -22.5 | -21.75 | 0.75 | 3.00 | no |
| fall | 4 | 0.875 | 0.040625 | setup_rising fall_constraint | 22.0 | 22.88 | 0.88 | 3.00 | no |
| fall | 4 | 0.875 | 0.101875 | hold_rising rise_constraint | -36.5 | -36.12 | 0.37 | 3.00 | no |
| fall | 4 | 0.875 | 0.101875 | setup_rising fall_constraint | 51.0 | 51.50 | 0.50 | 3.00 | no |
| fall | 4 | 0.875 | 0.19375 | hold_rising rise_constraint | -50.0 | -49.38 | 0.63 | 3.00 | no |
| fall | 4 | 0.875 | 0.19375 | setup_rising fall_constraint | 92.5 | 92.62 | 0.12 | 4.62 | no |
| fall | 4 | 0.875 | 0.3775 | hold_rising rise_constraint | -65.5 | -64.25 | 1.25 | 3.27 | no |
| fall | 4 | 0.875 | 0.3775 | setup_rising fall_constraint | 166.5 | 164.50 | 2.00 | 8.32 | no |
| fall | 4 | 0.875 | 0.625 | hold_rising rise_constraint | -75.5 | -74.75 | 0.75 | 3.78 | no |
| fall | 4 | 0.875 | 0.625 | setup_rising fall_constraint | 249.5 | 248.62 | 0.88 | 12.48 | no |
| fall | 4 | 0.875 | 0.875 | hold_rising rise_constraint | -79.0 | -78.50 | 0.50 | 3.95 | no |
| fall | 4 | 0.875 | 0.875 | setup_rising fall_constraint | 322.0 | 321.75 | 0.25 | 16.10 | no |
| fall | 4 | 0.875 | 1.25 | hold_rising rise_constraint | -76.5 | -75.62 | 0.87 | 3.82 | no |
| fall | 4 | 0.875 | 1.25 | setup_rising fall_constraint | 418.0 | 416.50 | 1.50 | 20.90 | no |
| fall | 4 | 1.25 | 0.040625 | hold_rising rise_constraint | -38.5 | -38.38 | 0.12 | 3.00 | no |
| fall | 4 | 1.25 | 0.040625 | setup_rising fall_constraint | 20.0 | 21.63 | 1.63 | 3.00 | no |
| fall | 4 | 1.25 | 0.101875 | hold_rising rise_constraint | -52.5 | -52.62 | 0.12 | 3.00 | no |
| fall | 4 | 1.25 | 0.101875 | setup_rising fall_constraint | 49.0 | 50.12 | 1.12 | 3.00 | no |
| fall | 4 | 1.25 | 0.19375 | hold_rising rise_constraint | -66.0 | -65.88 | 0.12 | 3.30 | no |
| fall | 4 | 1.25 | 0.19375 | setup_rising fall_constraint | 90.5 | 91.00 | 0.50 | 4.53 | no |
| fall | 4 | 1.25 | 0.3775 | hold_rising rise_constraint | -81.5 | -80.75 | 0.75 | 4.08 | no |
| fall | 4 | 1.25 | 0.3775 | setup_rising fall_constraint | 163.5 | 162.62 | 0.88 | 8.18 | no |
| fall | 4 | 1.25 | 0.625 | hold_rising rise_constraint | -91.5 | -91.38 | 0.12 | 4.58 | no |
| fall | 4 | 1.25 | 0.625 | setup_rising fall_constraint | 246.0 | 246.38 | 0.38 | 12.30 | no |
| fall | 4 | 1.25 | 0.875 | hold_rising rise_constraint | -95.0 | -95.25 | 0.25 | 4.75 | no |
| fall | 4 | 1.25 | 0.875 | setup_rising fall_constraint | 319.0 | 319.38 | 0.38 | 15.95 | no |
| fall | 4 | 1.25 | 1.25 | hold_rising rise_constraint | -93.5 | -92.75 | 0.75 | 4.67 | no |
| fall | 4 | 1.25 | 1.25 | setup_rising fall_constraint | 415.0 | 414.25 | 0.75 | 20.75 | no |
| rise | 1 | 0.255 | 0.255 | setup_rising rise_constraint | 68.5 | 65.88 | 2.62 | 3.43 | no |
| rise | 1 | 0.255 | 1 | setup_rising rise_constraint | 104.0 | 111.38 | 7.38 | 5.20 | yes |
| rise | 1 | 1 | 0.255 | setup_rising rise_constraint | 76.0 | 66.37 | 9.63 | 3.80 | yes |
| rise | 1 | 1 | 1 | setup_rising rise_constraint | 106.5 | 103.88 | 2.62 | 5.33 | no |
| rise | 2 | 0.1325 | 0.1325 | setup_rising rise_constraint | 55.0 | 55.50 | 0.50 | 3.00 | no |
| rise | 2 | 0.1325 | 0.3775 | setup_rising rise_constraint | 86.5 | 93.88 | 7.38 | 4.33 | yes |
| rise | 2 | 0.1325 | 0.75 | setup_rising rise_constraint | 107.5 | 114.00 | 6.50 | 5.38 | yes |
| rise | 2 | 0.1325 | 1.25 | setup_rising rise_constraint | 113.5 | 122.38 | 8.88 | 5.67 | yes |
| rise | 2 | 0.3775 | 0.1325 | setup_rising rise_constraint | 49.0 | 42.75 | 6.25 | 3.00 | yes |
| rise | 2 | 0.3775 | 0.3775 | setup_rising rise_constraint | 77.5 | 77.00 | 0.50 | 3.88 | no |
| rise | 2 | 0.3775 | 0.75 | setup_rising rise_constraint | 96.0 | 94.12 | 1.88 | 4.80 | no |
| rise | 2 | 0.3775 | 1.25 | setup_rising rise_constraint | 100.5 | 100.38 | 0.12 | 5.03 | no |
| rise | 2 | 0.75 | 0.1325 | setup_rising rise_constraint | 53.0 | 47.50 | 5.50 | 3.00 | yes |
| rise | 2 | 0.75 | 0.3775 | setup_rising rise_constraint | 80.0 | 80.25 | 0.25 | 4.00 | no |
| rise | 2 | 0.75 | 0.75 | setup_rising rise_constraint | 97.0 | 96.12 | 0.88 | 4.85 | no |
| rise | 2 | 0.75 | 1.25 | setup_rising rise_constraint | 101.0 | 101.50 | 0.50 | 5.05 | no |
| rise | 2 | 1.25 | 0.1325 | setup_rising rise_constraint | 68.5 | 62.88 | 5.62 | 3.43 | yes |
| rise | 2 | 1.25 | 0.3775 | setup_rising rise_constraint | 95.5 | 94.50 | 1.00 | 4.78 | no |
| rise | 2 | 1.25 | 0.75 | setup_rising rise_constraint | 111.0 | 109.38 | 1.62 | 5.55 | no |
| rise | 2 | 1.25 | 1.25 | setup_rising rise_constraint | 114.5 | 114.12 | 0.37 | 5.72 | no |
| rise | 3 | 0.07125 | 0.07125 | setup_rising rise_constraint | 46.0 | 47.50 | 1.50 | 3.00 | no |
| rise | 3 | 0.07125 | 0.19375 | setup_rising rise_constraint | 71.5 | 75.00 | 3.50 | 3.58 | yes |
| rise | 3 | 0.07125 | 0.3775 | setup_rising rise_constraint | 94.0 | 97.13 | 3.13 | 4.70 | no |
| rise | 3 | 0.07125 | 0.75 | setup_rising rise_constraint | 116.5 | 118.00 | 1.50 | 5.83 | no |
| rise | 3 | 0.07125 | 1.25 | setup_rising rise_constraint | 124.0 | 126.87 | 2.88 | 6.20 | no |
| rise | 3 | 0.19375 | 0.07125 | setup_rising rise_constraint | 38.5 | 36.50 | 2.00 | 3.00 | no |
| rise | 3 | 0.19375 | 0.19375 | setup_rising rise_constraint | 62.5 | 62.00 | 0.50 | 3.13 | no |
| rise | 3 | 0.19375 | 0.3775 | setup_rising rise_constraint | 82.5 | 81.75 | 0.75 | 4.12 | no |
| rise | 3 | 0.19375 | 0.75 | setup_rising rise_constraint | 102.5 | 100.25 | 2.25 | 5.12 | no |
| rise | 3 | 0.19375 | 1.25 | setup_rising rise_constraint | 108.0 | 107.50 | 0.50 | 5.40 | no |
| rise | 3 | 0.3775 | 0.07125 | setup_rising rise_constraint | 36.0 | 34.12 | 1.88 | 3.00 | no |
| rise | 3 | 0.3775 | 0.19375 | setup_rising rise_constraint | 58.5 | 58.62 | 0.12 | 3.00 | no |
| rise | 3 | 0.3775 | 0.3775 | setup_rising rise_constraint | 77.5 | 77.00 | 0.50 | 3.88 | no |
| rise | 3 | 0.3775 | 0.75 | setup_rising rise_constraint | 96.0 | 94.12 | 1.88 | 4.80 | no |
| rise | 3 | 0.3775 | 1.25 | setup_rising rise_constraint | 100.5 | 100.38 | 0.12 | 5.03 | no |
| rise | 3 | 0.75 | 0.07125 | setup_rising rise_constraint | 40.5 | 39.25 | 1.25 | 3.00 | no |
| rise | 3 | 0.75 | 0.19375 | setup_rising rise_constraint | 62.0 | 62.75 | 0.75 | 3.10 | no |
| rise | 3 | 0.75 | 0.3775 | setup_rising rise_constraint | 80.0 | 80.25 | 0.25 | 4.00 | no |
| rise | 3 | 0.75 | 0.75 | setup_rising rise_constraint | 97.0 | 96.12 | 0.88 | 4.85 | no |
| rise | 3 | 0.75 | 1.25 | setup_rising rise_constraint | 101.0 | 101.50 | 0.50 | 5.05 | no |
| rise | 3 | 1.25 | 0.07125 | setup_rising rise_constraint | 56.5 | 54.75 | 1.75 | 3.00 | no |
| rise | 3 | 1.25 | 0.19375 | setup_rising rise_constraint | 78.0 | 77.62 | 0.38 | 3.90 | no |
| rise | 3 | 1.25 | 0.3775 | setup_rising rise_constraint | 95.5 | 94.50 | 1.00 | 4.78 | no |
| rise | 3 | 1.25 | 0.75 | setup_rising rise_constraint | 111.0 | 109.38 | 1.62 | 5.55 | no |
| rise | 3 | 1.25 | 1.25 | setup_rising rise_constraint | 114.5 | 114.12 | 0.37 | 5.72 | no |
| rise | 4 | 0.040625 | 0.07125 | setup_rising rise_constraint | 50.5 | 50.00 | 0.50 | 3.00 | no |
| rise | 4 | 0.040625 | 0.19375 | setup_rising rise_constraint | 77.0 | 78.00 | 1.00 | 3.85 | no |
| rise | 4 | 0.040625 | 0.3775 | setup_rising rise_constraint | 101.0 | 100.75 | 0.25 | 5.05 | no |
| rise | 4 | 0.040625 | 0.75 | setup_rising rise_constraint | 124.0 | 122.38 | 1.62 | 6.20 | no |
| rise | 4 | 0.040625 | 1.25 | setup_rising rise_constraint | 132.5 | 132.00 | 0.50 | 6.63 | no |
| rise | 4 | 0.101875 | 0.07125 | setup_rising rise_constraint | 43.5 | 41.00 | 2.50 | 3.00 | yes |
| rise | 4 | 0.101875 | 0.19375 | setup_rising rise_constraint | 68.0 | 67.50 | 0.50 | 3.40 | no |
| rise | 4 | 0.101875 | 0.3775 | setup_rising rise_constraint | 89.5 | 88.62 | 0.88 | 4.48 | no |
| rise | 4 | 0.101875 | 0.75 | setup_rising rise_constraint | 111.0 | 108.62 | 2.37 | 5.55 | no |
| rise | 4 | 0.101875 | 1.25 | setup_rising rise_constraint | 118.0 | 117.12 | 0.88 | 5.90 | no |
| rise | 4 | 0.19375 | 0.07125 | setup_rising rise_constraint | 38.5 | 36.50 | 2.00 | 3.00 | no |
| rise | 4 | 0.19375 | 0.19375 | setup_rising rise_constraint | 62.5 | 62.00 | 0.50 | 3.13 | no |
| rise | 4 | 0.19375 | 0.3775 | setup_rising rise_constraint | 82.5 | 81.75 | 0.75 | 4.12 | no |
| rise | 4 | 0.19375 | 0.75 | setup_rising rise_constraint | 102.5 | 100.25 | 2.25 | 5.12 | no |
| rise | 4 | 0.19375 | 1.25 | setup_rising rise_constraint | 108.0 | 107.50 | 0.50 | 5.40 | no |
| rise | 4 | 0.3775 | 0.07125 | setup_rising rise_constraint | 36.0 | 34.12 | 1.88 | 3.00 | no |
| rise | 4 | 0.3775 | 0.19375 | setup_rising rise_constraint | 58.5 | 58.62 | 0.12 | 3.00 | no |
| rise | 4 | 0.3775 | 0.3775 | setup_rising rise_constraint | 77.5 | 77.00 | 0.50 | 3.88 | no |
| rise | 4 | 0.3775 | 0.75 | setup_rising rise_constraint | 96.0 | 94.12 | 1.88 | 4.80 | no |
| rise | 4 | 0.3775 | 1.25 | setup_rising rise_constraint | 100.5 | 100.38 | 0.12 | 5.03 | no |
| rise | 4 | 0.75 | 0.07125 | setup_rising rise_constraint | 40.5 | 39.25 | 1.25 | 3.00 | no |
| rise | 4 | 0.75 | 0.19375 | setup_rising rise_constraint | 62.0 | 62.75 | 0.75 | 3.10 | no |
| rise | 4 | 0.75 | 0.3775 | setup_rising rise_constraint | 80.0 | 80.25 | 0.25 | 4.00 | no |
| rise | 4 | 0.75 | 0.75 | setup_rising rise_constraint | 97.0 | 96.12 | 0.88 | 4.85 | no |
| rise | 4 | 0.75 | 1.25 | setup_rising rise_constraint | 101.0 | 101.50 | 0.50 | 5.05 | no |
| rise | 4 | 1.25 | 0.07125 | setup_rising rise_constraint | 56.5 | 54.75 | 1.75 | 3.00 | no |
| rise | 4 | 1.25 | 0.19375 | setup_rising rise_constraint | 78.0 | 77.62 | 0.38 | 3.90 | no |
| rise | 4 | 1.25 | 0.3775 | setup_rising rise_constraint | 95.5 | 94.50 | 1.00 | 4.78 | no |
| rise | 4 | 1.25 | 0.75 | setup_rising rise_constraint | 111.0 | 109.38 | 1.62 | 5.55 | no |
| rise | 4 | 1.25 | 1.25 | setup_rising rise_constraint | 114.5 | 114.12 | 0.37 | 5.72 | no |
| rise | 5 | 0.040625 | 0.040625 | setup_rising rise_constraint | 41.0 | 42.38 | 1.38 | 3.00 | no |
| rise | 5 | 0.040625 | 0.101875 | setup_rising rise_constraint | 59.0 | 59.88 | 0.87 | 3.00 | no |
| rise | 5 | 0.040625 | 0.19375 | setup_rising rise_constraint | 77.0 | 78.00 | 1.00 | 3.85 | no |
| rise | 5 | 0.040625 | 0.3775 | setup_rising rise_constraint | 101.0 | 100.75 | 0.25 | 5.05 | no |
| rise | 5 | 0.040625 | 0.75 | setup_rising rise_constraint | 124.0 | 122.38 | 1.62 | 6.20 | no |
| rise | 5 | 0.040625 | 1.25 | setup_rising rise_constraint | 132.5 | 132.00 | 0.50 | 6.63 | no |
| rise | 5 | 0.101875 | 0.040625 | setup_rising rise_constraint | 34.5 | 34.00 | 0.50 | 3.00 | no |
| rise | 5 | 0.101875 | 0.101875 | setup_rising rise_constraint | 51.0 | 50.75 | 0.25 | 3.00 | no |
| rise | 5 | 0.101875 | 0.19375 | setup_rising rise_constraint | 68.0 | 67.50 | 0.50 | 3.40 | no |
| rise | 5 | 0.101875 | 0.3775 | setup_rising rise_constraint | 89.5 | 88.62 | 0.88 | 4.48 | no |
| rise | 5 | 0.101875 | 0.75 | setup_rising rise_constraint | 111.0 | 108.62 | 2.37 | 5.55 | no |
| rise | 5 | 0.101875 | 1.25 | setup_rising rise_constraint | 118.0 | 117.12 | 0.88 | 5.90 | no |
| rise | 5 | 0.19375 | 0.040625 | setup_rising rise_constraint | 30.0 | 29.75 | 0.25 | 3.00 | no |
| rise | 5 | 0.19375 | 0.101875 | setup_rising rise_constraint | 46.0 | 46.00 | 0.00 | 3.00 | no |
| rise | 5 | 0.19375 | 0.19375 | setup_rising rise_constraint | 62.5 | 62.00 | 0.50 | 3.13 | no |
| rise | 5 | 0.19375 | 0.3775 | setup_rising rise_constraint | 82.5 | 81.75 | 0.75 | 4.12 | no |
| rise | 5 | 0.19375 | 0.75 | setup_rising rise_constraint | 102.5 | 100.25 | 2.25 | 5.12 | no |
| rise | 5 | 0.19375 | 1.25 | setup_rising rise_constraint | 108.0 | 107.50 | 0.50 | 5.40 | no |
| rise | 5 | 0.3775 | 0.040625 | setup_rising rise_constraint | 27.5 | 27.50 | 0.00 | 3.00 | no |
| rise | 5 | 0.3775 | 0.101875 | setup_rising rise_constraint | 43.0 | 43.37 | 0.37 | 3.00 | no |
| rise | 5 | 0.3775 | 0.19375 | setup_rising rise_constraint | 58.5 | 58.62 | 0.12 | 3.00 | no |
| rise | 5 | 0.3775 | 0.3775 | setup_rising rise_constraint | 77.5 | 77.00 | 0.50 | 3.88 | no |
| rise | 5 | 0.3775 | 0.75 | setup_rising rise_constraint | 96.0 | 94.12 | 1.88 | 4.80 | no |
| rise | 5 | 0.3775 | 1.25 | setup_rising rise_constraint | 100.5 | 100.38 | 0.12 | 5.03 | no |
| rise | 5 | 0.75 | 0.040625 | setup_rising rise_constraint | 32.5 | 32.88 | 0.38 | 3.00 | no |
| rise | 5 | 0.75 | 0.101875 | setup_rising rise_constraint | 47.0 | 48.12 | 1.13 | 3.00 | no |
| rise | 5 | 0.75 | 0.19375 | setup_rising rise_constraint | 62.0 | 62.75 | 0.75 | 3.10 | no |
| rise | 5 | 0.75 | 0.3775 | setup_rising rise_constraint | 80.0 | 80.25 | 0.25 | 4.00 | no |
| rise | 5 | 0.75 | 0.75 | setup_rising rise_constraint | 97.0 | 96.12 | 0.88 | 4.85 | no |
| rise | 5 | 0.75 | 1.25 | setup_rising rise_constraint | 101.0 | 101.50 | 0.50 | 5.05 | no |
| rise | 5 | 1.25 | 0.040625 | setup_rising rise_constraint | 48.5 | 48.50 | 0.00 | 3.00 | no |
| rise | 5 | 1.25 | 0.101875 | setup_rising rise_constraint | 63.0 | 63.25 | 0.25 | 3.15 | no |
| rise | 5 | 1.25 | 0.19375 | setup_rising rise_constraint | 78.0 | 77.62 | 0.38 | 3.90 | no |
| rise | 5 | 1.25 | 0.3775 | setup_rising rise_constraint | 95.5 | 94.50 | 1.00 | 4.78 | no |
| rise | 5 | 1.25 | 0.75 | setup_rising rise_constraint | 111.0 | 109.38 | 1.62 | 5.55 | no |
| rise | 5 | 1.25 | 1.25 | setup_rising rise_constraint | 114.5 | 114.12 | 0.37 | 5.72 | no |

| Q edge | round | missing cell, CLK (ns) | D (ns) | CLK side error | D side error | split |
|---|---|---|---|---|---|---|
| fall | 1 | 0.01 to 0.5 | 0.01 to 0.5 | 4.17 | 4.83 | CLK, D |
| fall | 1 | 0.01 to 0.5 | 0.5 to 1.5 | 4.17 | 2.22 | CLK, D |
| fall | 1 | 0.5 to 1.5 | 0.01 to 0.5 | 1.25 | 4.83 | CLK, D |
| fall | 1 | 0.5 to 1.5 | 0.5 to 1.5 | 0.98 | 2.22 | CLK, D |
| fall | 2 | 0.01 to 0.255 | 0.01 to 0.255 | 2.67 | 0.05 | CLK |
| fall | 2 | 0.01 to 0.255 | 0.255 to 0.5 | 2.42 | 0.58 | CLK |
| fall | 2 | 0.01 to 0.255 | 0.5 to 1 | 2.34 | 0.84 | CLK, D |
| fall | 2 | 0.01 to 0.255 | 1 to 1.5 | 2.38 | 0.48 | CLK |
| fall | 2 | 0.255 to 0.5 | 0.01 to 0.255 | 0.25 | 2.67 | D |
| fall | 2 | 0.5 to 1 | 0.01 to 0.255 | 0.50 | 2.50 | D |
| fall | 2 | 1 to 1.5 | 0.01 to 0.255 | 0.21 | 2.25 | D |
| fall | 3 | 0.01 to 0.1325 | 0.01 to 0.1325 | 1.26 | 0.24 | CLK |
| fall | 3 | 0.01 to 0.1325 | 0.1325 to 0.255 | 1.42 | 0.33 | CLK |
| fall | 3 | 0.01 to 0.1325 | 0.255 to 0.5 | 1.42 | 0.52 | CLK |
| fall | 3 | 0.01 to 0.1325 | 0.5 to 0.75 | 1.38 | 0.30 | CLK |
| fall | 3 | 0.01 to 0.1325 | 0.75 to 1 | 1.14 | 0.21 | CLK |
| fall | 3 | 0.01 to 0.1325 | 1 to 1.5 | 1.29 | 0.38 | CLK |
| fall | 3 | 0.1325 to 0.255 | 0.01 to 0.1325 | 0.25 | 1.08 | D |
| fall | 3 | 0.5 to 1 | 0.01 to 0.1325 | 0.83 | 0.08 | CLK |
| rise | 1 | 0.01 to 0.5 | 0.5 to 1.5 | 3.39 | 1.67 | CLK, D |
| rise | 1 | 0.5 to 1.5 | 0.01 to 0.5 | 1.33 | 4.39 | CLK, D |
| rise | 2 | 0.01 to 0.255 | 0.255 to 0.5 | 2.30 | 0.40 | CLK |
| rise | 2 | 0.01 to 0.255 | 0.5 to 1 | 1.93 | 0.65 | CLK |
| rise | 2 | 0.01 to 0.255 | 1 to 1.5 | 1.88 | 0.29 | CLK |
| rise | 2 | 0.255 to 0.5 | 0.01 to 0.255 | 0.25 | 2.50 | D |
| rise | 2 | 0.5 to 1 | 0.01 to 0.255 | 0.50 | 2.50 | D |
| rise | 2 | 1 to 1.5 | 0.01 to 0.255 | 0.18 | 2.17 | D |
| rise | 3 | 0.01 to 0.1325 | 0.1325 to 0.255 | 1.40 | 0.31 | CLK |
| rise | 4 | 0.07125 to 0.1325 | 0.01 to 0.1325 | 0.08 | 1.00 | D |

# sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80: criteria against the shipped tables

Written by `slipwindow run --scope full` from the measure output and the kit's Liberty. Each row is one curve of the measure stage; the shipped value is the kit's table at the same index (interpolated where the index is not on the kit's grid, marked *). A criterion is listed as optimistic where the shipped setup or hold is below the measured one. "missed" is a figure whose condition no sample met (Measurement method, Criteria); "-" a criterion not measured at a pair that the refinement added, where only the Weste-Harris figures feed the tables.

| pin | case | CLK (ns) | D (ns) | shipped (ps) | Weste-Harris (ps) | push-out (ps) | pass-fail (ps) | shipped optimistic under |
|---|---|---|---|---|---|---|---|---|
| D | setup rise | 0.01 | 0.01 | 60.6 | 41.0 | 38.0 | 29.5 | none |
| D | setup rise | 0.01 | 0.07125 | 75.0* | 61.0 | - | - | none |
| D | setup rise | 0.01 | 0.1325 | 89.4* | 77.0 | - | - | none |
| D | setup rise | 0.01 | 0.255 | 118.3* | 99.5 | - | - | none |
| D | setup rise | 0.01 | 0.5 | 175.9 | 125.5 | 123.5 | 109.0 | none |
| D | setup rise | 0.01 | 1 | 214.6* | 146.5 | - | - | none |
| D | setup rise | 0.01 | 1.5 | 253.3 | 147.5 | 151.5 | 127.5 | none |
| D | setup rise | 0.07125 | 0.01 | 51.4* | 29.5 | - | - | none |
| D | setup rise | 0.07125 | 0.07125 | 65.6* | 49.5 | - | - | none |
| D | setup rise | 0.07125 | 0.1325 | 79.8* | 64.0 | - | - | none |
| D | setup rise | 0.07125 | 0.255 | 108.3* | 84.0 | - | - | none |
| D | setup rise | 0.07125 | 0.5 | 165.2* | 108.0 | - | - | none |
| D | setup rise | 0.07125 | 1 | 203.0* | 127.5 | - | - | none |
| D | setup rise | 0.07125 | 1.5 | 240.8* | 128.0 | - | - | none |
| D | setup rise | 0.1325 | 0.01 | 42.1* | 26.0 | - | - | none |
| D | setup rise | 0.1325 | 0.07125 | 56.2* | 45.5 | - | - | none |
| D | setup rise | 0.1325 | 0.1325 | 70.2* | 59.5 | - | - | none |
| D | setup rise | 0.1325 | 0.255 | 98.3* | 78.5 | - | - | none |
| D | setup rise | 0.1325 | 0.5 | 154.4* | 100.5 | - | - | none |
| D | setup rise | 0.1325 | 1 | 191.4* | 118.0 | - | - | none |
| D | setup rise | 0.1325 | 1.5 | 228.4* | 118.0 | - | - | none |
| D | setup rise | 0.255 | 0.01 | 23.7* | 23.0 | - | - | none |
| D | setup rise | 0.255 | 0.07125 | 37.3* | 42.0 | - | - | weste-harris |
| D | setup rise | 0.255 | 0.1325 | 51.0* | 55.5 | - | - | weste-harris |
| D | setup rise | 0.255 | 0.255 | 78.3* | 74.0 | - | - | none |
| D | setup rise | 0.255 | 0.5 | 132.9* | 95.0 | - | - | none |
| D | setup rise | 0.255 | 1 | 168.2* | 110.5 | - | - | none |
| D | setup rise | 0.255 | 1.5 | 203.5* | 108.5 | - | - | none |
| D | setup rise | 0.5 | 0.01 | -13.3 | 24.5 | 10.5 | 7.0 | weste-harris, pushout, pass-fail |
| D | setup rise | 0.5 | 0.07125 | -0.4* | 43.0 | - | - | weste-harris |
| D | setup rise | 0.5 | 0.1325 | 12.5* | 56.5 | - | - | weste-harris |
| D | setup rise | 0.5 | 0.255 | 38.3* | 73.5 | - | - | weste-harris |
| D | setup rise | 0.5 | 0.5 | 89.9 | 93.0 | 78.5 | 73.0 | weste-harris |
| D | setup rise | 0.5 | 1 | 121.8* | 105.5 | - | - | none |
| D | setup rise | 0.5 | 1.5 | 153.8 | 103.0 | 93.0 | 83.5 | none |
| D | setup rise | 1 | 0.01 | -29.9* | 39.5 | - | - | weste-harris |
| D | setup rise | 1 | 0.07125 | -17.4* | 57.0 | - | - | weste-harris |
| D | setup rise | 1 | 0.1325 | -4.9* | 69.5 | - | - | weste-harris |
| D | setup rise | 1 | 0.255 | 20.1* | 85.5 | - | - | weste-harris |
| D | setup rise | 1 | 0.5 | 70.2* | 100.5 | - | - | weste-harris |
| D | setup rise | 1 | 1 | 100.6* | 112.0 | - | - | weste-harris |
| D | setup rise | 1 | 1.5 | 131.0* | 109.5 | - | - | none |
| D | setup rise | 1.5 | 0.01 | -46.6 | 61.0 | 44.0 | 42.0 | weste-harris, pushout, pass-fail |
| D | setup rise | 1.5 | 0.07125 | -34.5* | 77.5 | 61.0 | 59.0 | weste-harris, pushout, pass-fail |
| D | setup rise | 1.5 | 0.1325 | -22.4* | 86.0 | 73.5 | 71.0 | weste-harris, pushout, pass-fail |
| D | setup rise | 1.5 | 0.255 | 1.9* | 100.0 | - | - | weste-harris |
| D | setup rise | 1.5 | 0.5 | 50.4 | 117.0 | 107.0 | 104.0 | weste-harris, pushout, pass-fail |
| D | setup rise | 1.5 | 1 | 79.3* | 129.0 | - | - | weste-harris |
| D | setup rise | 1.5 | 1.5 | 108.2 | 126.0 | 117.0 | 112.5 | weste-harris, pushout, pass-fail |
| D | setup fall | 0.01 | 0.01 | 107.0 | 90.5 | 81.5 | 73.5 | none |
| D | setup fall | 0.01 | 0.07125 | 133.8* | 118.0 | - | - | none |
| D | setup fall | 0.01 | 0.1325 | 160.5* | 146.5 | - | - | none |
| D | setup fall | 0.01 | 0.255 | 214.1* | 202.0 | - | - | none |
| D | setup fall | 0.01 | 0.5 | 321.2 | 296.0 | 286.5 | 277.5 | none |
| D | setup fall | 0.01 | 0.75 | 397.9* | 374.5 | - | - | none |
| D | setup fall | 0.01 | 1 | 474.6* | 442.5 | - | - | none |
| D | setup fall | 0.01 | 1.5 | 628.0 | 560.0 | 550.0 | 540.5 | none |
| D | setup fall | 0.07125 | 0.01 | 93.0* | 70.5 | - | - | none |
| D | setup fall | 0.07125 | 0.07125 | 119.7* | 97.5 | - | - | none |
| D | setup fall | 0.07125 | 0.1325 | 146.4* | 126.5 | - | - | none |
| D | setup fall | 0.07125 | 0.255 | 199.8* | 182.5 | - | - | none |
| D | setup fall | 0.07125 | 0.5 | 306.5* | 275.5 | - | - | none |
| D | setup fall | 0.07125 | 0.75 | 383.0* | 353.5 | - | - | none |
| D | setup fall | 0.07125 | 1 | 459.4* | 421.5 | - | - | none |
| D | setup fall | 0.07125 | 1.5 | 612.4* | 539.5 | - | - | none |
| D | setup fall | 0.1325 | 0.01 | 79.1* | 58.5 | - | - | none |
| D | setup fall | 0.1325 | 0.07125 | 105.6* | 85.5 | - | - | none |
| D | setup fall | 0.1325 | 0.1325 | 132.2* | 114.5 | - | - | none |
| D | setup fall | 0.1325 | 0.255 | 185.4* | 170.0 | - | - | none |
| D | setup fall | 0.1325 | 0.5 | 291.8* | 263.0 | - | - | none |
| D | setup fall | 0.1325 | 0.75 | 368.0* | 341.5 | - | - | none |
| D | setup fall | 0.1325 | 1 | 444.2* | 409.5 | - | - | none |
| D | setup fall | 0.1325 | 1.5 | 596.7* | 528.5 | - | - | none |
| D | setup fall | 0.255 | 0.01 | 51.1* | 42.0 | - | - | none |
| D | setup fall | 0.255 | 0.07125 | 77.5* | 69.5 | - | - | none |
| D | setup fall | 0.255 | 0.1325 | 103.9* | 98.5 | - | - | none |
| D | setup fall | 0.255 | 0.255 | 156.7* | 153.5 | - | - | none |
| D | setup fall | 0.255 | 0.5 | 262.3* | 246.5 | - | - | none |
| D | setup fall | 0.255 | 0.75 | 338.1* | 325.0 | - | - | none |
| D | setup fall | 0.255 | 1 | 413.9* | 394.0 | - | - | none |
| D | setup fall | 0.255 | 1.5 | 565.5* | 514.0 | - | - | none |
| D | setup fall | 0.5 | 0.01 | -4.7 | 24.0 | 15.5 | 9.0 | weste-harris, pushout, pass-fail |
| D | setup fall | 0.5 | 0.07125 | 21.3* | 51.5 | - | - | weste-harris |
| D | setup fall | 0.5 | 0.1325 | 47.3* | 80.5 | - | - | weste-harris |
| D | setup fall | 0.5 | 0.255 | 99.4* | 135.0 | - | - | weste-harris |
| D | setup fall | 0.5 | 0.5 | 203.4 | 227.0 | 217.0 | 210.0 | weste-harris, pushout, pass-fail |
| D | setup fall | 0.5 | 0.75 | 278.3* | 305.5 | - | - | weste-harris |
| D | setup fall | 0.5 | 1 | 353.2* | 375.0 | - | - | weste-harris |
| D | setup fall | 0.5 | 1.5 | 502.9 | 496.5 | 484.5 | 475.5 | none |
| D | setup fall | 0.75 | 0.01 | -26.2* | 15.0 | - | - | weste-harris |
| D | setup fall | 0.75 | 0.07125 | -0.3* | 43.0 | - | - | weste-harris |
| D | setup fall | 0.75 | 0.1325 | 25.6* | 71.5 | - | - | weste-harris |
| D | setup fall | 0.75 | 0.255 | 77.3* | 125.5 | - | - | weste-harris |
| D | setup fall | 0.75 | 0.5 | 180.7* | 217.0 | - | - | weste-harris |
| D | setup fall | 0.75 | 0.75 | 255.4* | 295.5 | - | - | weste-harris |
| D | setup fall | 0.75 | 1 | 330.0* | 365.0 | - | - | weste-harris |
| D | setup fall | 0.75 | 1.5 | 479.3* | 487.0 | - | - | weste-harris |
| D | setup fall | 1 | 0.01 | -47.6* | 11.0 | - | - | weste-harris |
| D | setup fall | 1 | 0.07125 | -21.9* | 39.0 | - | - | weste-harris |
| D | setup fall | 1 | 0.1325 | 3.8* | 67.5 | - | - | weste-harris |
| D | setup fall | 1 | 0.255 | 55.2* | 121.0 | - | - | weste-harris |
| D | setup fall | 1 | 0.5 | 158.0* | 212.5 | - | - | weste-harris |
| D | setup fall | 1 | 0.75 | 232.5* | 290.5 | - | - | weste-harris |
| D | setup fall | 1 | 1 | 306.9* | 360.0 | - | - | weste-harris |
| D | setup fall | 1 | 1.5 | 455.7* | 482.5 | - | - | weste-harris |
| D | setup fall | 1.5 | 0.01 | -90.6 | 12.5 | 5.5 | -1.5 | weste-harris, pushout, pass-fail |
| D | setup fall | 1.5 | 0.07125 | -65.2* | 40.5 | - | - | weste-harris |
| D | setup fall | 1.5 | 0.1325 | -39.8* | 69.5 | - | - | weste-harris |
| D | setup fall | 1.5 | 0.255 | 11.1* | 122.5 | - | - | weste-harris |
| D | setup fall | 1.5 | 0.5 | 112.7 | 213.0 | 204.5 | 196.5 | weste-harris, pushout, pass-fail |
| D | setup fall | 1.5 | 0.75 | 186.6* | 291.0 | - | - | weste-harris |
| D | setup fall | 1.5 | 1 | 260.6* | 360.5 | - | - | weste-harris |
| D | setup fall | 1.5 | 1.5 | 408.5 | 483.0 | 472.0 | 462.0 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.01 | 0.01 | -32.2 | -20.0 | -22.5 | -24.5 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.01 | 0.07125 | -45.1* | -39.5 | - | - | weste-harris |
| D | hold rise | 0.01 | 0.1325 | -58.0* | -52.5 | - | - | weste-harris |
| D | hold rise | 0.01 | 0.255 | -83.8* | -69.5 | - | - | weste-harris |
| D | hold rise | 0.01 | 0.5 | -135.3 | -86.0 | -94.0 | -99.0 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.01 | 0.75 | -148.5* | -92.0 | - | - | weste-harris |
| D | hold rise | 0.01 | 1 | -161.8* | -92.5 | - | - | weste-harris |
| D | hold rise | 0.01 | 1.5 | -188.2 | -84.0 | -100.0 | -109.0 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.07125 | 0.01 | -23.9* | -9.0 | - | - | weste-harris |
| D | hold rise | 0.07125 | 0.07125 | -36.7* | -28.0 | - | - | weste-harris |
| D | hold rise | 0.07125 | 0.1325 | -49.5* | -40.0 | - | - | weste-harris |
| D | hold rise | 0.07125 | 0.255 | -75.1* | -55.5 | - | - | weste-harris |
| D | hold rise | 0.07125 | 0.5 | -126.2* | -71.5 | - | - | weste-harris |
| D | hold rise | 0.07125 | 0.75 | -139.4* | -78.0 | - | - | weste-harris |
| D | hold rise | 0.07125 | 1 | -152.5* | -78.5 | - | - | weste-harris |
| D | hold rise | 0.07125 | 1.5 | -178.8* | -70.0 | - | - | weste-harris |
| D | hold rise | 0.1325 | 0.01 | -15.5* | -4.5 | - | - | weste-harris |
| D | hold rise | 0.1325 | 0.07125 | -28.3* | -23.5 | - | - | weste-harris |
| D | hold rise | 0.1325 | 0.1325 | -41.0* | -35.5 | - | - | weste-harris |
| D | hold rise | 0.1325 | 0.255 | -66.4* | -50.5 | - | - | weste-harris |
| D | hold rise | 0.1325 | 0.5 | -117.2* | -66.5 | - | - | weste-harris |
| D | hold rise | 0.1325 | 0.75 | -130.2* | -72.0 | - | - | weste-harris |
| D | hold rise | 0.1325 | 1 | -143.3* | -73.0 | - | - | weste-harris |
| D | hold rise | 0.1325 | 1.5 | -169.5* | -64.5 | - | - | weste-harris |
| D | hold rise | 0.255 | 0.01 | 1.1* | -1.5 | - | - | none |
| D | hold rise | 0.255 | 0.07125 | -11.4* | -19.5 | - | - | none |
| D | hold rise | 0.255 | 0.1325 | -23.9* | -31.5 | - | - | none |
| D | hold rise | 0.255 | 0.255 | -49.0* | -46.5 | - | - | weste-harris |
| D | hold rise | 0.255 | 0.5 | -99.0* | -62.0 | - | - | weste-harris |
| D | hold rise | 0.255 | 0.75 | -111.9* | -68.5 | - | - | weste-harris |
| D | hold rise | 0.255 | 1 | -124.8* | -69.0 | - | - | weste-harris |
| D | hold rise | 0.255 | 1.5 | -150.7* | -61.0 | - | - | weste-harris |
| D | hold rise | 0.5 | 0.01 | 34.3 | -3.0 | -5.5 | -7.0 | none |
| D | hold rise | 0.5 | 0.07125 | 22.2* | -20.5 | - | - | none |
| D | hold rise | 0.5 | 0.1325 | 10.1* | -32.5 | - | - | none |
| D | hold rise | 0.5 | 0.255 | -14.2* | -47.5 | - | - | none |
| D | hold rise | 0.5 | 0.5 | -62.7 | -63.0 | -67.0 | -69.5 | none |
| D | hold rise | 0.5 | 0.75 | -75.3* | -69.5 | - | - | weste-harris |
| D | hold rise | 0.5 | 1 | -87.9* | -70.5 | - | - | weste-harris |
| D | hold rise | 0.5 | 1.5 | -113.2 | -63.0 | -72.0 | -75.5 | weste-harris, pushout, pass-fail |
| D | hold rise | 0.75 | 0.01 | 40.9* | -10.0 | - | - | none |
| D | hold rise | 0.75 | 0.07125 | 28.8* | -27.0 | - | - | none |
| D | hold rise | 0.75 | 0.1325 | 16.8* | -39.0 | - | - | none |
| D | hold rise | 0.75 | 0.255 | -7.2* | -54.0 | - | - | none |
| D | hold rise | 0.75 | 0.5 | -55.3* | -69.5 | - | - | none |
| D | hold rise | 0.75 | 0.75 | -67.9* | -76.0 | - | - | none |
| D | hold rise | 0.75 | 1 | -80.5* | -77.0 | - | - | weste-harris |
| D | hold rise | 0.75 | 1.5 | -105.7* | -70.5 | - | - | weste-harris |
| D | hold rise | 1 | 0.01 | 47.4* | -19.5 | - | - | none |
| D | hold rise | 1 | 0.07125 | 35.5* | -36.5 | - | - | none |
| D | hold rise | 1 | 0.1325 | 23.6* | -48.5 | - | - | none |
| D | hold rise | 1 | 0.255 | -0.2* | -63.0 | - | - | none |
| D | hold rise | 1 | 0.5 | -47.8* | -78.5 | - | - | none |
| D | hold rise | 1 | 0.75 | -60.5* | -85.5 | - | - | none |
| D | hold rise | 1 | 1 | -73.1* | -87.0 | - | - | none |
| D | hold rise | 1 | 1.5 | -98.3* | -80.5 | - | - | weste-harris |
| D | hold rise | 1.5 | 0.01 | 60.4 | -44.0 | -45.0 | -46.0 | none |
| D | hold rise | 1.5 | 0.07125 | 48.7* | -60.5 | - | - | none |
| D | hold rise | 1.5 | 0.1325 | 37.0* | -72.0 | - | - | none |
| D | hold rise | 1.5 | 0.255 | 13.7* | -87.0 | - | - | none |
| D | hold rise | 1.5 | 0.5 | -33.0 | -102.5 | -104.0 | -105.5 | none |
| D | hold rise | 1.5 | 0.75 | -45.6* | -109.0 | - | - | none |
| D | hold rise | 1.5 | 1 | -58.2* | -111.0 | - | - | none |
| D | hold rise | 1.5 | 1.5 | -83.4 | -105.0 | -108.5 | -110.5 | none |
| D | hold fall | 0.01 | 0.01 | -35.8 | -36.5 | -40.0 | -57.5 | none |
| D | hold fall | 0.01 | 0.07125 | -60.6* | -63.5 | - | - | none |
| D | hold fall | 0.01 | 0.1325 | -85.4* | -92.0 | - | - | none |
| D | hold fall | 0.01 | 0.255 | -135.0* | -143.5 | - | - | none |
| D | hold fall | 0.01 | 0.5 | -234.2 | -224.0 | -228.0 | -256.5 | weste-harris, pushout |
| D | hold fall | 0.01 | 1 | -359.5* | -351.5 | - | - | weste-harris |
| D | hold fall | 0.01 | 1.5 | -484.8 | -458.0 | -449.5 | -505.5 | weste-harris, pushout |
| D | hold fall | 0.07125 | 0.01 | -21.9* | -12.0 | - | - | weste-harris |
| D | hold fall | 0.07125 | 0.07125 | -46.7* | -38.5 | - | - | weste-harris |
| D | hold fall | 0.07125 | 0.1325 | -71.5* | -68.0 | - | - | weste-harris |
| D | hold fall | 0.07125 | 0.255 | -121.1* | -120.5 | - | - | weste-harris |
| D | hold fall | 0.07125 | 0.5 | -220.2* | -202.5 | - | - | weste-harris |
| D | hold fall | 0.07125 | 1 | -346.2* | -334.0 | - | - | weste-harris |
| D | hold fall | 0.07125 | 1.5 | -472.3* | -444.0 | - | - | weste-harris |
| D | hold fall | 0.1325 | 0.01 | -7.9* | 9.5 | - | - | weste-harris |
| D | hold fall | 0.1325 | 0.07125 | -32.7* | -18.0 | - | - | weste-harris |
| D | hold fall | 0.1325 | 0.1325 | -57.5* | -47.5 | - | - | weste-harris |
| D | hold fall | 0.1325 | 0.255 | -107.1* | -99.0 | - | - | weste-harris |
| D | hold fall | 0.1325 | 0.5 | -206.3* | -183.5 | - | - | weste-harris |
| D | hold fall | 0.1325 | 1 | -333.0* | -318.0 | - | - | weste-harris |
| D | hold fall | 0.1325 | 1.5 | -459.7* | -429.0 | - | - | weste-harris |
| D | hold fall | 0.255 | 0.01 | 20.0* | 43.5 | - | - | weste-harris |
| D | hold fall | 0.255 | 0.07125 | -4.8* | 14.0 | - | - | weste-harris |
| D | hold fall | 0.255 | 0.1325 | -29.6* | -15.5 | - | - | weste-harris |
| D | hold fall | 0.255 | 0.255 | -79.2* | -65.0 | - | - | weste-harris |
| D | hold fall | 0.255 | 0.5 | -178.4* | -150.5 | - | - | weste-harris |
| D | hold fall | 0.255 | 1 | -306.4* | -291.0 | - | - | weste-harris |
| D | hold fall | 0.255 | 1.5 | -434.5* | -407.5 | - | - | weste-harris |
| D | hold fall | 0.5 | 0.01 | 75.8 | 137.5 | 25.5 | 10.0 | weste-harris |
| D | hold fall | 0.5 | 0.07125 | 51.0* | 96.5 | - | - | weste-harris |
| D | hold fall | 0.5 | 0.1325 | 26.3* | 67.5 | - | - | weste-harris |
| D | hold fall | 0.5 | 0.255 | -23.3* | -3.5 | - | - | weste-harris |
| D | hold fall | 0.5 | 0.5 | -122.5 | -103.0 | -165.5 | -186.5 | weste-harris |
| D | hold fall | 0.5 | 1 | -253.3* | -263.5 | - | - | none |
| D | hold fall | 0.5 | 1.5 | -384.1 | -383.0 | -409.0 | -442.0 | weste-harris |
| D | hold fall | 1 | 0.01 | 115.1* | missed | - | - | none |
| D | hold fall | 1 | 0.07125 | 90.6* | missed | - | - | none |
| D | hold fall | 1 | 0.1325 | 66.1* | missed | - | - | none |
| D | hold fall | 1 | 0.255 | 17.2* | 100.5 | - | - | weste-harris |
| D | hold fall | 1 | 0.5 | -80.8* | -73.5 | - | - | weste-harris |
| D | hold fall | 1 | 1 | -211.6* | -237.5 | - | - | none |
| D | hold fall | 1 | 1.5 | -342.4* | -359.5 | - | - | none |
| D | hold fall | 1.5 | 0.01 | 154.4 | missed | 35.5 | 21.5 | none |
| D | hold fall | 1.5 | 0.07125 | 130.2* | missed | 7.5 | -6.5 | none |
| D | hold fall | 1.5 | 0.1325 | 106.0* | 115.0 | -20.5 | -35.0 | weste-harris |
| D | hold fall | 1.5 | 0.255 | 57.6* | 30.5 | - | - | none |
| D | hold fall | 1.5 | 0.5 | -39.1 | -66.5 | -152.5 | -172.5 | none |
| D | hold fall | 1.5 | 1 | -169.9* | -219.5 | - | - | none |
| D | hold fall | 1.5 | 1.5 | -300.7 | -347.5 | -398.5 | -427.5 | none |

## Grids of pin D


| Q edge | CLK index (ns) | D index (ns) |
|---|---|---|
| fall | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 |
| rise | 0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5 |

Left out: D hold_rising fall_constraint: round 1: no figure at CLK 1.5 ns, D 0.01 ns: not met up to 308.0 ps, where tCQ is 340.60 ps.

Each round measures the grid and the centre of every cell. A centre further than 0.8 of the bound (5 % or 3 ps) from the bilinear value of a written table misses; each missing cell is split at its centre in the axis whose side midpoints need it (errors as a share of the bound).

| Q edge | round | CLK (ns) | D (ns) | table | figure (ps) | bilinear (ps) | error (ps) | bound (ps) | miss |
|---|---|---|---|---|---|---|---|---|---|
| fall | 1 | 0.255 | 0.255 | hold_rising rise_constraint | -46.5 | -43.00 | 3.50 | 3.00 | yes |
| fall | 1 | 0.255 | 0.255 | setup_rising fall_constraint | 153.5 | 159.37 | 5.87 | 7.68 | no |
| fall | 1 | 0.255 | 1 | hold_rising rise_constraint | -69.0 | -74.00 | 5.00 | 3.45 | yes |
| fall | 1 | 0.255 | 1 | setup_rising fall_constraint | 394.0 | 394.88 | 0.88 | 19.70 | no |
| fall | 1 | 1 | 0.255 | hold_rising rise_constraint | -63.0 | -53.12 | 9.88 | 3.15 | yes |
| fall | 1 | 1 | 0.255 | setup_rising fall_constraint | 121.0 | 119.12 | 1.88 | 6.05 | no |
| fall | 1 | 1 | 1 | hold_rising rise_constraint | -87.0 | -83.38 | 3.63 | 4.35 | yes |
| fall | 1 | 1 | 1 | setup_rising fall_constraint | 360.0 | 354.88 | 5.13 | 18.00 | no |
| fall | 2 | 0.1325 | 0.1325 | hold_rising rise_constraint | -35.5 | -34.38 | 1.13 | 3.00 | no |
| fall | 2 | 0.1325 | 0.1325 | setup_rising fall_constraint | 114.5 | 122.00 | 7.50 | 5.72 | yes |
| fall | 2 | 0.1325 | 0.3775 | hold_rising rise_constraint | -60.0 | -66.00 | 6.00 | 3.00 | yes |
| fall | 2 | 0.1325 | 0.3775 | setup_rising fall_constraint | 219.5 | 224.50 | 5.00 | 10.97 | no |
| fall | 2 | 0.1325 | 0.75 | hold_rising rise_constraint | -72.0 | -77.38 | 5.38 | 3.60 | yes |
| fall | 2 | 0.1325 | 0.75 | setup_rising fall_constraint | 341.5 | 344.75 | 3.25 | 17.07 | no |
| fall | 2 | 0.1325 | 1.25 | hold_rising rise_constraint | -70.0 | -76.62 | 6.62 | 3.50 | yes |
| fall | 2 | 0.1325 | 1.25 | setup_rising fall_constraint | 471.5 | 477.62 | 6.13 | 23.57 | no |
| fall | 2 | 0.3775 | 0.1325 | hold_rising rise_constraint | -31.0 | -24.63 | 6.37 | 3.00 | yes |
| fall | 2 | 0.3775 | 0.1325 | setup_rising fall_constraint | 88.0 | 88.62 | 0.63 | 4.40 | no |
| fall | 2 | 0.3775 | 0.3775 | hold_rising rise_constraint | -55.5 | -54.75 | 0.75 | 3.00 | no |
| fall | 2 | 0.3775 | 0.3775 | setup_rising fall_constraint | 191.5 | 190.50 | 1.00 | 9.57 | no |
| fall | 2 | 0.3775 | 0.75 | hold_rising rise_constraint | -67.5 | -66.12 | 1.38 | 3.38 | no |
| fall | 2 | 0.3775 | 0.75 | setup_rising fall_constraint | 314.0 | 310.62 | 3.38 | 15.70 | no |
| fall | 2 | 0.3775 | 1.25 | hold_rising rise_constraint | -66.5 | -65.87 | 0.63 | 3.33 | no |
| fall | 2 | 0.3775 | 1.25 | setup_rising fall_constraint | 445.5 | 444.88 | 0.63 | 22.28 | no |
| fall | 2 | 0.75 | 0.1325 | hold_rising rise_constraint | -39.0 | -33.25 | 5.75 | 3.00 | yes |
| fall | 2 | 0.75 | 0.1325 | setup_rising fall_constraint | 71.5 | 72.75 | 1.25 | 3.58 | no |
| fall | 2 | 0.75 | 0.3775 | hold_rising rise_constraint | -63.0 | -63.00 | 0.00 | 3.15 | no |
| fall | 2 | 0.75 | 0.3775 | setup_rising fall_constraint | 173.5 | 173.87 | 0.37 | 8.68 | no |
| fall | 2 | 0.75 | 0.75 | hold_rising rise_constraint | -76.0 | -74.75 | 1.25 | 3.80 | no |
| fall | 2 | 0.75 | 0.75 | setup_rising fall_constraint | 295.5 | 293.62 | 1.88 | 14.78 | no |
| fall | 2 | 0.75 | 1.25 | hold_rising rise_constraint | -75.0 | -75.25 | 0.25 | 3.75 | no |
| fall | 2 | 0.75 | 1.25 | setup_rising fall_constraint | 428.0 | 428.50 | 0.50 | 21.40 | no |
| fall | 2 | 1.25 | 0.1325 | hold_rising rise_constraint | -59.5 | -53.38 | 6.12 | 3.00 | yes |
| fall | 2 | 1.25 | 0.1325 | setup_rising fall_constraint | 67.5 | 66.75 | 0.75 | 3.38 | no |
| fall | 2 | 1.25 | 0.3775 | hold_rising rise_constraint | -83.5 | -82.75 | 0.75 | 4.18 | no |
| fall | 2 | 1.25 | 0.3775 | setup_rising fall_constraint | 168.5 | 167.25 | 1.25 | 8.42 | no |
| fall | 2 | 1.25 | 0.75 | hold_rising rise_constraint | -96.5 | -94.75 | 1.75 | 4.83 | no |
| fall | 2 | 1.25 | 0.75 | setup_rising fall_constraint | 289.5 | 286.50 | 3.00 | 14.47 | no |
| fall | 2 | 1.25 | 1.25 | hold_rising rise_constraint | -96.5 | -95.87 | 0.63 | 4.83 | no |
| fall | 2 | 1.25 | 1.25 | setup_rising fall_constraint | 422.5 | 421.50 | 1.00 | 21.12 | no |
| fall | 3 | 0.07125 | 0.07125 | hold_rising rise_constraint | -28.0 | -28.12 | 0.12 | 3.00 | no |
| fall | 3 | 0.07125 | 0.07125 | setup_rising fall_constraint | 97.5 | 102.50 | 5.00 | 4.88 | yes |
| fall | 3 | 0.07125 | 0.19375 | hold_rising rise_constraint | -49.0 | -52.00 | 3.00 | 3.00 | yes |
| fall | 3 | 0.07125 | 0.19375 | setup_rising fall_constraint | 155.0 | 158.25 | 3.25 | 7.75 | no |
| fall | 3 | 0.07125 | 0.3775 | hold_rising rise_constraint | -65.5 | -68.12 | 2.63 | 3.27 | yes |
| fall | 3 | 0.07125 | 0.3775 | setup_rising fall_constraint | 232.0 | 232.75 | 0.75 | 11.60 | no |
| fall | 3 | 0.07125 | 0.625 | hold_rising rise_constraint | -75.5 | -79.12 | 3.63 | 3.78 | yes |
| fall | 3 | 0.07125 | 0.625 | setup_rising fall_constraint | 316.5 | 318.75 | 2.25 | 15.83 | no |
| fall | 3 | 0.07125 | 0.875 | hold_rising rise_constraint | -79.0 | -82.38 | 3.38 | 3.95 | yes |
| fall | 3 | 0.07125 | 0.875 | setup_rising fall_constraint | 388.5 | 392.00 | 3.50 | 19.43 | no |
| fall | 3 | 0.07125 | 1.25 | hold_rising rise_constraint | -75.5 | -78.50 | 3.00 | 3.78 | no |
| fall | 3 | 0.07125 | 1.25 | setup_rising fall_constraint | 483.0 | 485.12 | 2.13 | 24.15 | no |
| fall | 3 | 0.19375 | 0.07125 | hold_rising rise_constraint | -21.0 | -18.25 | 2.75 | 3.00 | yes |
| fall | 3 | 0.19375 | 0.07125 | setup_rising fall_constraint | 76.5 | 78.37 | 1.87 | 3.82 | no |
| fall | 3 | 0.19375 | 0.19375 | hold_rising rise_constraint | -41.5 | -41.00 | 0.50 | 3.00 | no |
| fall | 3 | 0.19375 | 0.19375 | setup_rising fall_constraint | 134.0 | 134.12 | 0.12 | 6.70 | no |
| fall | 3 | 0.19375 | 0.3775 | hold_rising rise_constraint | -57.5 | -56.38 | 1.13 | 3.00 | no |
| fall | 3 | 0.19375 | 0.3775 | setup_rising fall_constraint | 210.5 | 208.25 | 2.25 | 10.53 | no |
| fall | 3 | 0.19375 | 0.625 | hold_rising rise_constraint | -67.5 | -67.25 | 0.25 | 3.38 | no |
| fall | 3 | 0.19375 | 0.625 | setup_rising fall_constraint | 294.5 | 294.00 | 0.50 | 14.73 | no |
| fall | 3 | 0.19375 | 0.875 | hold_rising rise_constraint | -70.5 | -70.62 | 0.12 | 3.53 | no |
| fall | 3 | 0.19375 | 0.875 | setup_rising fall_constraint | 367.5 | 367.50 | 0.00 | 18.38 | no |
| fall | 3 | 0.19375 | 1.25 | hold_rising rise_constraint | -67.5 | -66.87 | 0.63 | 3.38 | no |
| fall | 3 | 0.19375 | 1.25 | setup_rising fall_constraint | 463.0 | 461.50 | 1.50 | 23.15 | no |
| fall | 3 | 0.3775 | 0.07125 | hold_rising rise_constraint | -19.0 | -17.12 | 1.88 | 3.00 | no |
| fall | 3 | 0.3775 | 0.07125 | setup_rising fall_constraint | 59.0 | 61.25 | 2.25 | 3.00 | no |
| fall | 3 | 0.3775 | 0.19375 | hold_rising rise_constraint | -39.5 | -39.50 | 0.00 | 3.00 | no |
| fall | 3 | 0.3775 | 0.19375 | setup_rising fall_constraint | 116.0 | 116.88 | 0.87 | 5.80 | no |
| fall | 3 | 0.3775 | 0.3775 | hold_rising rise_constraint | -55.5 | -54.75 | 0.75 | 3.00 | no |
| fall | 3 | 0.3775 | 0.3775 | setup_rising fall_constraint | 191.5 | 190.50 | 1.00 | 9.57 | no |
| fall | 3 | 0.3775 | 0.625 | hold_rising rise_constraint | -65.5 | -65.75 | 0.25 | 3.27 | no |
| fall | 3 | 0.3775 | 0.625 | setup_rising fall_constraint | 276.0 | 276.00 | 0.00 | 13.80 | no |
| fall | 3 | 0.3775 | 0.875 | hold_rising rise_constraint | -69.0 | -69.38 | 0.37 | 3.45 | no |
| fall | 3 | 0.3775 | 0.875 | setup_rising fall_constraint | 349.5 | 349.88 | 0.38 | 17.48 | no |
| fall | 3 | 0.3775 | 1.25 | hold_rising rise_constraint | -66.5 | -65.87 | 0.63 | 3.33 | no |
| fall | 3 | 0.3775 | 1.25 | setup_rising fall_constraint | 445.5 | 444.88 | 0.63 | 22.28 | no |
| fall | 3 | 0.75 | 0.07125 | hold_rising rise_constraint | -27.0 | -25.87 | 1.13 | 3.00 | no |
| fall | 3 | 0.75 | 0.07125 | setup_rising fall_constraint | 43.0 | 45.75 | 2.75 | 3.00 | yes |
| fall | 3 | 0.75 | 0.19375 | hold_rising rise_constraint | -47.5 | -47.88 | 0.38 | 3.00 | no |
| fall | 3 | 0.75 | 0.19375 | setup_rising fall_constraint | 99.0 | 101.00 | 2.00 | 4.95 | no |
| fall | 3 | 0.75 | 0.3775 | hold_rising rise_constraint | -63.0 | -63.00 | 0.00 | 3.15 | no |
| fall | 3 | 0.75 | 0.3775 | setup_rising fall_constraint | 173.5 | 173.87 | 0.37 | 8.68 | no |
| fall | 3 | 0.75 | 0.625 | hold_rising rise_constraint | -73.5 | -74.12 | 0.62 | 3.68 | no |
| fall | 3 | 0.75 | 0.625 | setup_rising fall_constraint | 257.5 | 258.88 | 1.38 | 12.88 | no |
| fall | 3 | 0.75 | 0.875 | hold_rising rise_constraint | -77.0 | -78.12 | 1.13 | 3.85 | no |
| fall | 3 | 0.75 | 0.875 | setup_rising fall_constraint | 331.0 | 332.75 | 1.75 | 16.55 | no |
| fall | 3 | 0.75 | 1.25 | hold_rising rise_constraint | -75.0 | -75.25 | 0.25 | 3.75 | no |
| fall | 3 | 0.75 | 1.25 | setup_rising fall_constraint | 428.0 | 428.50 | 0.50 | 21.40 | no |
| fall | 3 | 1.25 | 0.07125 | hold_rising rise_constraint | -47.5 | -46.00 | 1.50 | 3.00 | no |
| fall | 3 | 1.25 | 0.07125 | setup_rising fall_constraint | 38.5 | 40.12 | 1.62 | 3.00 | no |
| fall | 3 | 1.25 | 0.19375 | hold_rising rise_constraint | -68.0 | -67.62 | 0.37 | 3.40 | no |
| fall | 3 | 1.25 | 0.19375 | setup_rising fall_constraint | 94.5 | 95.12 | 0.62 | 4.73 | no |
| fall | 3 | 1.25 | 0.3775 | hold_rising rise_constraint | -83.5 | -82.75 | 0.75 | 4.18 | no |
| fall | 3 | 1.25 | 0.3775 | setup_rising fall_constraint | 168.5 | 167.25 | 1.25 | 8.42 | no |
| fall | 3 | 1.25 | 0.625 | hold_rising rise_constraint | -94.0 | -93.88 | 0.12 | 4.70 | no |
| fall | 3 | 1.25 | 0.625 | setup_rising fall_constraint | 251.5 | 251.75 | 0.25 | 12.58 | no |
| fall | 3 | 1.25 | 0.875 | hold_rising rise_constraint | -98.0 | -98.12 | 0.12 | 4.90 | no |
| fall | 3 | 1.25 | 0.875 | setup_rising fall_constraint | 325.0 | 325.50 | 0.50 | 16.25 | no |
| fall | 3 | 1.25 | 1.25 | hold_rising rise_constraint | -96.5 | -95.87 | 0.63 | 4.83 | no |
| fall | 3 | 1.25 | 1.25 | setup_rising fall_constraint | 422.5 | 421.50 | 1.00 | 21.12 | no |
| fall | 4 | 0.040625 | 0.040625 | hold_rising rise_constraint | -23.5 | -24.12 | 0.63 | 3.00 | no |
| fall | 4 | 0.040625 | 0.040625 | setup_rising fall_constraint | 92.0 | 94.12 | 2.13 | 4.60 | no |
| fall | 4 | 0.040625 | 0.101875 | hold_rising rise_constraint | -39.0 | -40.00 | 1.00 | 3.00 | no |
| fall | 4 | 0.040625 | 0.101875 | setup_rising fall_constraint | 120.5 | 122.12 | 1.62 | 6.02 | no |
| fall | 4 | 0.040625 | 0.19375 | hold_rising rise_constraint | -53.5 | -54.37 | 0.87 | 3.00 | no |
| fall | 4 | 0.040625 | 0.19375 | setup_rising fall_constraint | 163.5 | 164.38 | 0.87 | 8.18 | no |
| fall | 4 | 0.040625 | 0.3775 | hold_rising rise_constraint | -70.5 | -70.62 | 0.12 | 3.53 | no |
| fall | 4 | 0.040625 | 0.3775 | setup_rising fall_constraint | 240.5 | 239.00 | 1.50 | 12.03 | no |
| fall | 4 | 0.040625 | 0.625 | hold_rising rise_constraint | -80.5 | -81.87 | 1.37 | 4.02 | no |
| fall | 4 | 0.040625 | 0.625 | setup_rising fall_constraint | 325.5 | 324.88 | 0.63 | 16.27 | no |
| fall | 4 | 0.040625 | 0.875 | hold_rising rise_constraint | -84.0 | -85.25 | 1.25 | 4.20 | no |
| fall | 4 | 0.040625 | 0.875 | setup_rising fall_constraint | 398.0 | 398.00 | 0.00 | 19.90 | no |
| fall | 4 | 0.040625 | 1.25 | hold_rising rise_constraint | -81.0 | -81.25 | 0.25 | 4.05 | no |
| fall | 4 | 0.040625 | 1.25 | setup_rising fall_constraint | 492.0 | 490.87 | 1.13 | 24.60 | no |
| fall | 4 | 0.101875 | 0.040625 | hold_rising rise_constraint | -16.5 | -16.25 | 0.25 | 3.00 | no |
| fall | 4 | 0.101875 | 0.040625 | setup_rising fall_constraint | 77.0 | 78.00 | 1.00 | 3.85 | no |
| fall | 4 | 0.101875 | 0.101875 | hold_rising rise_constraint | -32.0 | -31.75 | 0.25 | 3.00 | no |
| fall | 4 | 0.101875 | 0.101875 | setup_rising fall_constraint | 105.5 | 106.00 | 0.50 | 5.28 | no |
| fall | 4 | 0.101875 | 0.19375 | hold_rising rise_constraint | -46.0 | -45.38 | 0.62 | 3.00 | no |
| fall | 4 | 0.101875 | 0.19375 | setup_rising fall_constraint | 148.5 | 148.38 | 0.12 | 7.43 | no |
| fall | 4 | 0.101875 | 0.3775 | hold_rising rise_constraint | -62.5 | -61.00 | 1.50 | 3.13 | no |
| fall | 4 | 0.101875 | 0.3775 | setup_rising fall_constraint | 225.0 | 222.75 | 2.25 | 11.25 | no |
| fall | 4 | 0.101875 | 0.625 | hold_rising rise_constraint | -72.5 | -72.00 | 0.50 | 3.62 | no |
| fall | 4 | 0.101875 | 0.625 | setup_rising fall_constraint | 309.5 | 308.38 | 1.13 | 15.47 | no |
| fall | 4 | 0.101875 | 0.875 | hold_rising rise_constraint | -75.5 | -75.38 | 0.12 | 3.78 | no |
| fall | 4 | 0.101875 | 0.875 | setup_rising fall_constraint | 382.0 | 381.50 | 0.50 | 19.10 | no |
| fall | 4 | 0.101875 | 1.25 | hold_rising rise_constraint | -72.5 | -71.50 | 1.00 | 3.62 | no |
| fall | 4 | 0.101875 | 1.25 | setup_rising fall_constraint | 476.5 | 474.75 | 1.75 | 23.82 | no |
| fall | 4 | 0.19375 | 0.040625 | hold_rising rise_constraint | -12.5 | -12.25 | 0.25 | 3.00 | no |
| fall | 4 | 0.19375 | 0.040625 | setup_rising fall_constraint | 62.5 | 63.88 | 1.37 | 3.13 | no |
| fall | 4 | 0.19375 | 0.101875 | hold_rising rise_constraint | -27.5 | -27.50 | 0.00 | 3.00 | no |
| fall | 4 | 0.19375 | 0.101875 | setup_rising fall_constraint | 91.0 | 92.00 | 1.00 | 4.55 | no |
| fall | 4 | 0.19375 | 0.19375 | hold_rising rise_constraint | -41.5 | -41.00 | 0.50 | 3.00 | no |
| fall | 4 | 0.19375 | 0.19375 | setup_rising fall_constraint | 134.0 | 134.12 | 0.12 | 6.70 | no |
| fall | 4 | 0.19375 | 0.3775 | hold_rising rise_constraint | -57.5 | -56.38 | 1.13 | 3.00 | no |
| fall | 4 | 0.19375 | 0.3775 | setup_rising fall_constraint | 210.5 | 208.25 | 2.25 | 10.53 | no |
| fall | 4 | 0.19375 | 0.625 | hold_rising rise_constraint | -67.5 | -67.25 | 0.25 | 3.38 | no |
| fall | 4 | 0.19375 | 0.625 | setup_rising fall_constraint | 294.5 | 294.00 | 0.50 | 14.73 | no |
| fall | 4 | 0.19375 | 0.875 | hold_rising rise_constraint | -70.5 | -70.62 | 0.12 | 3.53 | no |
| fall | 4 | 0.19375 | 0.875 | setup_rising fall_constraint | 367.5 | 367.50 | 0.00 | 18.38 | no |
| fall | 4 | 0.19375 | 1.25 | hold_rising rise_constraint | -67.5 | -66.87 | 0.63 | 3.38 | no |
| fall | 4 | 0.19375 | 1.25 | setup_rising fall_constraint | 463.0 | 461.50 | 1.50 | 23.15 | no |
| fall | 4 | 0.3775 | 0.040625 | hold_rising rise_constraint | -11.0 | -11.12 | 0.13 | 3.00 | no |
| fall | 4 | 0.3775 | 0.040625 | setup_rising fall_constraint | 44.5 | 46.75 | 2.25 | 3.00 | no |
| fall | 4 | 0.3775 | 0.101875 | hold_rising rise_constraint | -26.0 | -26.00 | 0.00 | 3.00 | no |
| fall | 4 | 0.3775 | 0.101875 | setup_rising fall_constraint | 73.5 | 75.00 | 1.50 | 3.68 | no |
| fall | 4 | 0.3775 | 0.19375 | hold_rising rise_constraint | -39.5 | -39.50 | 0.00 | 3.00 | no |
| fall | 4 | 0.3775 | 0.19375 | setup_rising fall_constraint | 116.0 | 116.88 | 0.87 | 5.80 | no |
| fall | 4 | 0.3775 | 0.3775 | hold_rising rise_constraint | -55.5 | -54.75 | 0.75 | 3.00 | no |
| fall | 4 | 0.3775 | 0.3775 | setup_rising fall_constraint | 191.5 | 190.50 | 1.00 | 9.57 | no |
| fall | 4 | 0.3775 | 0.625 | hold_rising rise_constraint | -65.5 | -65.75 | 0.25 | 3.27 | no |
| fall | 4 | 0.3775 | 0.625 | setup_rising fall_constraint | 276.0 | 276.00 | 0.00 | 13.80 | no |
| fall | 4 | 0.3775 | 0.875 | hold_rising rise_constraint | -69.0 | -69.38 | 0.37 | 3.45 | no |
| fall | 4 | 0.3775 | 0.875 | setup_rising fall_constraint | 349.5 | 349.88 | 0.38 | 17.48 | no |
| fall | 4 | 0.3775 | 1.25 | hold_rising rise_constraint | -66.5 | -65.87 | 0.63 | 3.33 | no |
| fall | 4 | 0.3775 | 1.25 | setup_rising fall_constraint | 445.5 | 444.88 | 0.63 | 22.28 | no |
| fall | 4 | 0.625 | 0.040625 | hold_rising rise_constraint | -15.5 | -15.13 | 0.37 | 3.00 | no |
| fall | 4 | 0.625 | 0.040625 | setup_rising fall_constraint | 32.0 | 33.38 | 1.38 | 3.00 | no |
| fall | 4 | 0.625 | 0.101875 | hold_rising rise_constraint | -30.0 | -29.75 | 0.25 | 3.00 | no |
| fall | 4 | 0.625 | 0.101875 | setup_rising fall_constraint | 61.0 | 61.62 | 0.62 | 3.05 | no |
| fall | 4 | 0.625 | 0.19375 | hold_rising rise_constraint | -44.0 | -43.25 | 0.75 | 3.00 | no |
| fall | 4 | 0.625 | 0.19375 | setup_rising fall_constraint | 103.0 | 103.12 | 0.12 | 5.15 | no |
| fall | 4 | 0.625 | 0.3775 | hold_rising rise_constraint | -59.5 | -58.50 | 1.00 | 3.00 | no |
| fall | 4 | 0.625 | 0.3775 | setup_rising fall_constraint | 178.0 | 176.12 | 1.88 | 8.90 | no |
| fall | 4 | 0.625 | 0.625 | hold_rising rise_constraint | -69.5 | -69.50 | 0.00 | 3.47 | no |
| fall | 4 | 0.625 | 0.625 | setup_rising fall_constraint | 262.0 | 261.25 | 0.75 | 13.10 | no |
| fall | 4 | 0.625 | 0.875 | hold_rising rise_constraint | -73.5 | -73.25 | 0.25 | 3.68 | no |
| fall | 4 | 0.625 | 0.875 | setup_rising fall_constraint | 335.0 | 335.25 | 0.25 | 16.75 | no |
| fall | 4 | 0.625 | 1.25 | hold_rising rise_constraint | -71.5 | -70.25 | 1.25 | 3.58 | no |
| fall | 4 | 0.625 | 1.25 | setup_rising fall_constraint | 432.0 | 430.88 | 1.12 | 21.60 | no |
| fall | 4 | 0.875 | 0.040625 | hold_rising rise_constraint | -23.5 | -23.25 | 0.25 | 3.00 | no |
| fall | 4 | 0.875 | 0.040625 | setup_rising fall_constraint | 26.0 | 27.00 | 1.00 | 3.00 | no |
| fall | 4 | 0.875 | 0.101875 | hold_rising rise_constraint | -38.0 | -37.75 | 0.25 | 3.00 | no |
| fall | 4 | 0.875 | 0.101875 | setup_rising fall_constraint | 55.0 | 55.25 | 0.25 | 3.00 | no |
| fall | 4 | 0.875 | 0.19375 | hold_rising rise_constraint | -52.0 | -51.13 | 0.87 | 3.00 | no |
| fall | 4 | 0.875 | 0.19375 | setup_rising fall_constraint | 96.5 | 96.37 | 0.13 | 4.83 | no |
| fall | 4 | 0.875 | 0.3775 | hold_rising rise_constraint | -67.5 | -66.25 | 1.25 | 3.38 | no |
| fall | 4 | 0.875 | 0.3775 | setup_rising fall_constraint | 171.0 | 169.00 | 2.00 | 8.55 | no |
| fall | 4 | 0.875 | 0.625 | hold_rising rise_constraint | -78.0 | -77.38 | 0.62 | 3.90 | no |
| fall | 4 | 0.875 | 0.625 | setup_rising fall_constraint | 254.5 | 253.88 | 0.62 | 12.72 | no |
| fall | 4 | 0.875 | 0.875 | hold_rising rise_constraint | -81.5 | -81.38 | 0.12 | 4.08 | no |
| fall | 4 | 0.875 | 0.875 | setup_rising fall_constraint | 328.0 | 327.75 | 0.25 | 16.40 | no |
| fall | 4 | 0.875 | 1.25 | hold_rising rise_constraint | -80.0 | -78.75 | 1.25 | 4.00 | no |
| fall | 4 | 0.875 | 1.25 | setup_rising fall_constraint | 425.0 | 423.62 | 1.38 | 21.25 | no |
| fall | 4 | 1.25 | 0.040625 | hold_rising rise_constraint | -40.0 | -40.13 | 0.13 | 3.00 | no |
| fall | 4 | 1.25 | 0.040625 | setup_rising fall_constraint | 24.0 | 25.75 | 1.75 | 3.00 | no |
| fall | 4 | 1.25 | 0.101875 | hold_rising rise_constraint | -54.0 | -54.38 | 0.37 | 3.00 | no |
| fall | 4 | 1.25 | 0.101875 | setup_rising fall_constraint | 53.0 | 54.12 | 1.12 | 3.00 | no |
| fall | 4 | 1.25 | 0.19375 | hold_rising rise_constraint | -68.0 | -67.62 | 0.37 | 3.40 | no |
| fall | 4 | 1.25 | 0.19375 | setup_rising fall_constraint | 94.5 | 95.12 | 0.62 | 4.73 | no |
| fall | 4 | 1.25 | 0.3775 | hold_rising rise_constraint | -83.5 | -82.75 | 0.75 | 4.18 | no |
| fall | 4 | 1.25 | 0.3775 | setup_rising fall_constraint | 168.5 | 167.25 | 1.25 | 8.42 | no |
| fall | 4 | 1.25 | 0.625 | hold_rising rise_constraint | -94.0 | -93.88 | 0.12 | 4.70 | no |
| fall | 4 | 1.25 | 0.625 | setup_rising fall_constraint | 251.5 | 251.75 | 0.25 | 12.58 | no |
| fall | 4 | 1.25 | 0.875 | hold_rising rise_constraint | -98.0 | -98.12 | 0.12 | 4.90 | no |
| fall | 4 | 1.25 | 0.875 | setup_rising fall_constraint | 325.0 | 325.50 | 0.50 | 16.25 | no |
| fall | 4 | 1.25 | 1.25 | hold_rising rise_constraint | -96.5 | -95.87 | 0.63 | 4.83 | no |
| fall | 4 | 1.25 | 1.25 | setup_rising fall_constraint | 422.5 | 421.50 | 1.00 | 21.12 | no |
| rise | 1 | 0.255 | 0.255 | setup_rising rise_constraint | 74.0 | 71.00 | 3.00 | 3.70 | yes |
| rise | 1 | 0.255 | 1 | setup_rising rise_constraint | 110.5 | 117.25 | 6.75 | 5.53 | yes |
| rise | 1 | 1 | 0.255 | setup_rising rise_constraint | 85.5 | 73.88 | 11.62 | 4.28 | yes |
| rise | 1 | 1 | 1 | setup_rising rise_constraint | 112.0 | 109.75 | 2.25 | 5.60 | no |
| rise | 2 | 0.1325 | 0.1325 | setup_rising rise_constraint | 59.5 | 59.38 | 0.12 | 3.00 | no |
| rise | 2 | 0.1325 | 0.3775 | setup_rising rise_constraint | 91.5 | 98.50 | 7.00 | 4.58 | yes |
| rise | 2 | 0.1325 | 0.75 | setup_rising rise_constraint | 112.5 | 119.37 | 6.87 | 5.62 | yes |
| rise | 2 | 0.1325 | 1.25 | setup_rising rise_constraint | 119.5 | 128.25 | 8.75 | 5.98 | yes |
| rise | 2 | 0.3775 | 0.1325 | setup_rising rise_constraint | 55.0 | 48.75 | 6.25 | 3.00 | yes |
| rise | 2 | 0.3775 | 0.3775 | setup_rising rise_constraint | 85.0 | 83.88 | 1.13 | 4.25 | no |
| rise | 2 | 0.3775 | 0.75 | setup_rising rise_constraint | 103.5 | 101.00 | 2.50 | 5.17 | no |
| rise | 2 | 0.3775 | 1.25 | setup_rising rise_constraint | 107.0 | 106.87 | 0.12 | 5.35 | no |
| rise | 2 | 0.75 | 0.1325 | setup_rising rise_constraint | 61.5 | 55.75 | 5.75 | 3.07 | yes |
| rise | 2 | 0.75 | 0.3775 | setup_rising rise_constraint | 89.0 | 88.12 | 0.87 | 4.45 | no |
| rise | 2 | 0.75 | 0.75 | setup_rising rise_constraint | 103.5 | 102.75 | 0.75 | 5.17 | no |
| rise | 2 | 0.75 | 1.25 | setup_rising rise_constraint | 107.0 | 107.50 | 0.50 | 5.35 | no |
| rise | 2 | 1.25 | 0.1325 | setup_rising rise_constraint | 79.0 | 71.50 | 7.50 | 3.95 | yes |
| rise | 2 | 1.25 | 0.3775 | setup_rising rise_constraint | 100.5 | 100.75 | 0.25 | 5.03 | no |
| rise | 2 | 1.25 | 0.75 | setup_rising rise_constraint | 116.0 | 114.62 | 1.37 | 5.80 | no |
| rise | 2 | 1.25 | 1.25 | setup_rising rise_constraint | 119.5 | 119.12 | 0.38 | 5.98 | no |
| rise | 3 | 0.07125 | 0.07125 | setup_rising rise_constraint | 49.5 | 50.88 | 1.38 | 3.00 | no |
| rise | 3 | 0.07125 | 0.19375 | setup_rising rise_constraint | 75.0 | 78.62 | 3.63 | 3.75 | yes |
| rise | 3 | 0.07125 | 0.3775 | setup_rising rise_constraint | 98.0 | 101.00 | 3.00 | 4.90 | no |
| rise | 3 | 0.07125 | 0.75 | setup_rising rise_constraint | 121.0 | 122.62 | 1.63 | 6.05 | no |
| rise | 3 | 0.07125 | 1.25 | setup_rising rise_constraint | 129.5 | 132.50 | 3.00 | 6.47 | no |
| rise | 3 | 0.19375 | 0.07125 | setup_rising rise_constraint | 43.0 | 41.00 | 2.00 | 3.00 | no |
| rise | 3 | 0.19375 | 0.19375 | setup_rising rise_constraint | 67.5 | 66.88 | 0.62 | 3.38 | no |
| rise | 3 | 0.19375 | 0.3775 | setup_rising rise_constraint | 88.0 | 87.00 | 1.00 | 4.40 | no |
| rise | 3 | 0.19375 | 0.75 | setup_rising rise_constraint | 108.5 | 106.00 | 2.50 | 5.42 | no |
| rise | 3 | 0.19375 | 1.25 | setup_rising rise_constraint | 114.0 | 113.75 | 0.25 | 5.70 | no |
| rise | 3 | 0.3775 | 0.07125 | setup_rising rise_constraint | 41.5 | 39.87 | 1.63 | 3.00 | no |
| rise | 3 | 0.3775 | 0.19375 | setup_rising rise_constraint | 65.0 | 64.88 | 0.12 | 3.25 | no |
| rise | 3 | 0.3775 | 0.3775 | setup_rising rise_constraint | 85.0 | 83.88 | 1.13 | 4.25 | no |
| rise | 3 | 0.3775 | 0.75 | setup_rising rise_constraint | 103.5 | 101.00 | 2.50 | 5.17 | no |
| rise | 3 | 0.3775 | 1.25 | setup_rising rise_constraint | 107.0 | 106.87 | 0.12 | 5.35 | no |
| rise | 3 | 0.75 | 0.07125 | setup_rising rise_constraint | 48.5 | 47.50 | 1.00 | 3.00 | no |
| rise | 3 | 0.75 | 0.19375 | setup_rising rise_constraint | 71.0 | 71.25 | 0.25 | 3.55 | no |
| rise | 3 | 0.75 | 0.3775 | setup_rising rise_constraint | 89.0 | 88.12 | 0.87 | 4.45 | no |
| rise | 3 | 0.75 | 0.75 | setup_rising rise_constraint | 103.5 | 102.75 | 0.75 | 5.17 | no |
| rise | 3 | 0.75 | 1.25 | setup_rising rise_constraint | 107.0 | 107.50 | 0.50 | 5.35 | no |
| rise | 3 | 1.25 | 0.07125 | setup_rising rise_constraint | 67.0 | 64.00 | 3.00 | 3.35 | yes |
| rise | 3 | 1.25 | 0.19375 | setup_rising rise_constraint | 87.5 | 85.25 | 2.25 | 4.38 | no |
| rise | 3 | 1.25 | 0.3775 | setup_rising rise_constraint | 100.5 | 100.75 | 0.25 | 5.03 | no |
| rise | 3 | 1.25 | 0.75 | setup_rising rise_constraint | 116.0 | 114.62 | 1.37 | 5.80 | no |
| rise | 3 | 1.25 | 1.25 | setup_rising rise_constraint | 119.5 | 119.12 | 0.38 | 5.98 | no |
| rise | 4 | 0.040625 | 0.040625 | setup_rising rise_constraint | 43.5 | 45.25 | 1.75 | 3.00 | no |
| rise | 4 | 0.040625 | 0.101875 | setup_rising rise_constraint | 61.5 | 62.87 | 1.37 | 3.07 | no |
| rise | 4 | 0.040625 | 0.19375 | setup_rising rise_constraint | 80.0 | 81.12 | 1.12 | 4.00 | no |
| rise | 4 | 0.040625 | 0.3775 | setup_rising rise_constraint | 104.5 | 104.25 | 0.25 | 5.22 | no |
| rise | 4 | 0.040625 | 0.75 | setup_rising rise_constraint | 128.5 | 126.87 | 1.63 | 6.42 | no |
| rise | 4 | 0.040625 | 1.25 | setup_rising rise_constraint | 138.0 | 137.38 | 0.62 | 6.90 | no |
| rise | 4 | 0.101875 | 0.040625 | setup_rising rise_constraint | 38.0 | 37.62 | 0.37 | 3.00 | no |
| rise | 4 | 0.101875 | 0.101875 | setup_rising rise_constraint | 54.5 | 54.62 | 0.12 | 3.00 | no |
| rise | 4 | 0.101875 | 0.19375 | setup_rising rise_constraint | 72.0 | 71.50 | 0.50 | 3.60 | no |
| rise | 4 | 0.101875 | 0.3775 | setup_rising rise_constraint | 94.0 | 92.75 | 1.25 | 4.70 | no |
| rise | 4 | 0.101875 | 0.75 | setup_rising rise_constraint | 116.0 | 113.50 | 2.50 | 5.80 | no |
| rise | 4 | 0.101875 | 1.25 | setup_rising rise_constraint | 124.0 | 122.88 | 1.12 | 6.20 | no |
| rise | 4 | 0.19375 | 0.040625 | setup_rising rise_constraint | 34.5 | 34.12 | 0.37 | 3.00 | no |
| rise | 4 | 0.19375 | 0.101875 | setup_rising rise_constraint | 50.5 | 50.62 | 0.12 | 3.00 | no |
| rise | 4 | 0.19375 | 0.19375 | setup_rising rise_constraint | 67.5 | 66.88 | 0.62 | 3.38 | no |
| rise | 4 | 0.19375 | 0.3775 | setup_rising rise_constraint | 88.0 | 87.00 | 1.00 | 4.40 | no |
| rise | 4 | 0.19375 | 0.75 | setup_rising rise_constraint | 108.5 | 106.00 | 2.50 | 5.42 | no |
| rise | 4 | 0.19375 | 1.25 | setup_rising rise_constraint | 114.0 | 113.75 | 0.25 | 5.70 | no |
| rise | 4 | 0.3775 | 0.040625 | setup_rising rise_constraint | 33.0 | 33.12 | 0.12 | 3.00 | no |
| rise | 4 | 0.3775 | 0.101875 | setup_rising rise_constraint | 49.0 | 49.25 | 0.25 | 3.00 | no |
| rise | 4 | 0.3775 | 0.19375 | setup_rising rise_constraint | 65.0 | 64.88 | 0.12 | 3.25 | no |
| rise | 4 | 0.3775 | 0.3775 | setup_rising rise_constraint | 85.0 | 83.88 | 1.13 | 4.25 | no |
| rise | 4 | 0.3775 | 0.75 | setup_rising rise_constraint | 103.5 | 101.00 | 2.50 | 5.17 | no |
| rise | 4 | 0.3775 | 1.25 | setup_rising rise_constraint | 107.0 | 106.87 | 0.12 | 5.35 | no |
| rise | 4 | 0.75 | 0.040625 | setup_rising rise_constraint | 40.5 | 41.00 | 0.50 | 3.00 | no |
| rise | 4 | 0.75 | 0.101875 | setup_rising rise_constraint | 55.5 | 56.50 | 1.00 | 3.00 | no |
| rise | 4 | 0.75 | 0.19375 | setup_rising rise_constraint | 71.0 | 71.25 | 0.25 | 3.55 | no |
| rise | 4 | 0.75 | 0.3775 | setup_rising rise_constraint | 89.0 | 88.12 | 0.87 | 4.45 | no |
| rise | 4 | 0.75 | 0.75 | setup_rising rise_constraint | 103.5 | 102.75 | 0.75 | 5.17 | no |
| rise | 4 | 0.75 | 1.25 | setup_rising rise_constraint | 107.0 | 107.50 | 0.50 | 5.35 | no |
| rise | 4 | 1.25 | 0.040625 | setup_rising rise_constraint | 59.0 | 58.75 | 0.25 | 3.00 | no |
| rise | 4 | 1.25 | 0.101875 | setup_rising rise_constraint | 73.5 | 72.50 | 1.00 | 3.68 | no |
| rise | 4 | 1.25 | 0.19375 | setup_rising rise_constraint | 87.5 | 85.25 | 2.25 | 4.38 | no |
| rise | 4 | 1.25 | 0.3775 | setup_rising rise_constraint | 100.5 | 100.75 | 0.25 | 5.03 | no |
| rise | 4 | 1.25 | 0.75 | setup_rising rise_constraint | 116.0 | 114.62 | 1.37 | 5.80 | no |
| rise | 4 | 1.25 | 1.25 | setup_rising rise_constraint | 119.5 | 119.12 | 0.38 | 5.98 | no |

| Q edge | round | missing cell, CLK (ns) | D (ns) | CLK side error | D side error | split |
|---|---|---|---|---|---|---|
| fall | 1 | 0.01 to 0.5 | 0.01 to 0.5 | 4.03 | 4.83 | CLK, D |
| fall | 1 | 0.01 to 0.5 | 0.5 to 1.5 | 4.10 | 2.13 | CLK, D |
| fall | 1 | 0.5 to 1.5 | 0.01 to 0.5 | 1.33 | 4.83 | CLK, D |
| fall | 1 | 0.5 to 1.5 | 0.5 to 1.5 | 1.08 | 2.13 | CLK, D |
| fall | 2 | 0.01 to 0.255 | 0.01 to 0.255 | 2.58 | 0.15 | CLK |
| fall | 2 | 0.01 to 0.255 | 0.255 to 0.5 | 2.50 | 0.58 | CLK |
| fall | 2 | 0.01 to 0.255 | 0.5 to 1 | 2.26 | 0.88 | CLK, D |
| fall | 2 | 0.01 to 0.255 | 1 to 1.5 | 2.48 | 0.30 | CLK |
| fall | 2 | 0.255 to 0.5 | 0.01 to 0.255 | 0.33 | 2.50 | D |
| fall | 2 | 0.5 to 1 | 0.01 to 0.255 | 0.42 | 2.42 | D |
| fall | 2 | 1 to 1.5 | 0.01 to 0.255 | 0.25 | 2.42 | D |
| fall | 3 | 0.01 to 0.1325 | 0.01 to 0.1325 | 1.13 | 0.23 | CLK |
| fall | 3 | 0.01 to 0.1325 | 0.1325 to 0.255 | 1.50 | 0.33 | CLK |
| fall | 3 | 0.01 to 0.1325 | 0.255 to 0.5 | 1.50 | 0.50 | CLK |
| fall | 3 | 0.01 to 0.1325 | 0.5 to 0.75 | 1.33 | 0.22 | CLK |
| fall | 3 | 0.01 to 0.1325 | 0.75 to 1 | 1.08 | 0.16 | CLK |
| fall | 3 | 0.1325 to 0.255 | 0.01 to 0.1325 | 0.17 | 1.17 | D |
| fall | 3 | 0.5 to 1 | 0.01 to 0.1325 | 0.83 | 0.25 | CLK |
| rise | 1 | 0.01 to 0.5 | 0.01 to 0.5 | 3.25 | 4.01 | CLK, D |
| rise | 1 | 0.01 to 0.5 | 0.5 to 1.5 | 3.09 | 1.42 | CLK, D |
| rise | 1 | 0.5 to 1.5 | 0.01 to 0.5 | 1.08 | 4.01 | CLK, D |
| rise | 2 | 0.01 to 0.255 | 0.255 to 0.5 | 2.10 | 0.46 | CLK |
| rise | 2 | 0.01 to 0.255 | 0.5 to 1 | 1.94 | 0.61 | CLK |
| rise | 2 | 0.01 to 0.255 | 1 to 1.5 | 1.78 | 0.27 | CLK |
| rise | 2 | 0.255 to 0.5 | 0.01 to 0.255 | 0.25 | 2.50 | D |
| rise | 2 | 0.5 to 1 | 0.01 to 0.255 | 0.50 | 2.50 | D |
| rise | 2 | 1 to 1.5 | 0.01 to 0.255 | 0.25 | 2.01 | D |
| rise | 3 | 0.01 to 0.1325 | 0.1325 to 0.255 | 1.33 | 0.29 | CLK |
| rise | 3 | 1 to 1.5 | 0.01 to 0.1325 | 0.32 | 1.03 | D |

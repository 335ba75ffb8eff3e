# sky130_fd_sc_hd__sdfrtp_1 at tt_025C_1v80: criteria against the shipped tables

Written by `slipwindow run --scope full` from the measure output and the kit's Liberty. Each row is one curve of the measure stage; the shipped value is the kit's table at the same index (interpolated where the index is not on the kit's grid, marked *). A criterion is listed as optimistic where the shipped setup or hold is below the measured one. "missed" is a figure whose condition no sample met (Measurement method, Criteria); "-" a criterion not measured at a pair that the refinement added, where only the Weste-Harris figures feed the tables.

| pin | side state | case | CLK (ns) | pin (ns) | shipped (ps) | Weste-Harris (ps) | push-out (ps) | pass-fail (ps) | shipped optimistic under |
|---|---|---|---|---|---|---|---|---|---|
| D | SCE=0 SCD=0, Q fall | setup fall | 0.01 | 0.01 | 299.9 | 172.5 | 167.0 | 151.0 | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.01 | 0.1325 | 349.4* | 217.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.01 | 0.255 | 399.0* | 268.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.01 | 0.5 | 498.2 | 363.0 | 357.5 | 341.5 | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.01 | 1 | 674.2* | 510.0 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.01 | 1.5 | 850.2 | 627.0 | 622.5 | 605.5 | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.07125 | 0.01 | 287.9* | 151.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.07125 | 0.1325 | 337.5* | 196.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.07125 | 0.255 | 387.1* | 248.0 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.07125 | 0.5 | 486.4* | 342.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.07125 | 1 | 662.4* | 490.0 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.07125 | 1.5 | 838.5* | 607.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.1325 | 0.01 | 275.9* | 142.0 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.1325 | 0.1325 | 325.6* | 186.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.1325 | 0.255 | 375.2* | 238.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.1325 | 0.5 | 474.6* | 333.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.1325 | 1 | 650.7* | 481.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.1325 | 1.5 | 826.8* | 599.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.255 | 0.01 | 251.9* | 131.0 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.255 | 0.1325 | 301.7* | 175.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.255 | 0.255 | 351.4* | 227.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.255 | 0.5 | 450.9* | 322.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.255 | 1 | 627.2* | 471.0 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.255 | 1.5 | 803.5* | 591.0 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.5 | 0.01 | 204.0 | 119.5 | 113.0 | 101.5 | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.5 | 0.1325 | 253.9* | 164.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.5 | 0.255 | 303.8* | 216.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.5 | 0.5 | 403.6 | 311.5 | 304.5 | 292.5 | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.5 | 1 | 580.2* | 461.0 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.5 | 1.5 | 756.8 | 582.5 | 574.5 | 560.5 | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 1 | 0.01 | 180.6* | 118.0 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 1 | 0.1325 | 230.7* | 163.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 1 | 0.255 | 280.7* | 215.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 1 | 0.5 | 380.8* | 310.0 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 1 | 1 | 557.1* | 459.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 1 | 1.5 | 733.4* | 582.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 1.5 | 0.01 | 157.2 | 130.5 | 126.5 | 112.0 | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 1.5 | 0.1325 | 207.4* | 176.0 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 1.5 | 0.255 | 257.6* | 228.0 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 1.5 | 0.5 | 358.0 | 322.0 | 317.0 | 302.5 | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 1.5 | 1 | 534.0* | 471.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 1.5 | 1.5 | 710.0 | 594.5 | 588.0 | 571.5 | none |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.01 | 0.01 | -84.7 | -39.0 | -42.0 | -48.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.01 | 0.1325 | -117.5* | -76.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.01 | 0.255 | -150.3* | -99.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.01 | 0.5 | -215.9 | -123.5 | -130.5 | -143.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.01 | 1 | -262.5* | -141.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.01 | 1.5 | -309.1 | -143.5 | -153.5 | -177.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.07125 | 0.01 | -80.2* | -29.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.07125 | 0.1325 | -112.8* | -66.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.07125 | 0.255 | -145.5* | -88.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.07125 | 0.5 | -210.8* | -113.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.07125 | 1 | -257.7* | -133.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.07125 | 1.5 | -304.6* | -136.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.1325 | 0.01 | -75.7* | -27.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.1325 | 0.1325 | -108.2* | -63.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.1325 | 0.255 | -140.7* | -84.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.1325 | 0.5 | -205.7* | -109.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.1325 | 1 | -252.9* | -129.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.1325 | 1.5 | -300.1* | -133.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.255 | 0.01 | -66.7* | -26.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.255 | 0.1325 | -98.9* | -63.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.255 | 0.255 | -131.1* | -83.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.255 | 0.5 | -195.4* | -107.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.255 | 1 | -243.3* | -128.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.255 | 1.5 | -291.1* | -132.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.5 | 0.01 | -48.7 | -33.5 | -37.0 | -41.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.5 | 0.1325 | -80.3* | -69.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.5 | 0.255 | -111.8* | -89.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.5 | 0.5 | -175.0 | -113.5 | -119.0 | -125.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.5 | 1 | -224.0* | -134.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.5 | 1.5 | -273.1 | -139.0 | -148.0 | -157.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q fall | hold rise | 1 | 0.01 | -55.8* | -59.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | hold rise | 1 | 0.1325 | -87.1* | -94.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | hold rise | 1 | 0.255 | -118.3* | -115.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 1 | 0.5 | -180.9* | -138.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 1 | 1 | -229.9* | -159.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 1 | 1.5 | -279.0* | -164.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 1.5 | 0.01 | -62.9 | -91.5 | -93.0 | -97.0 | none |
| D | SCE=0 SCD=0, Q fall | hold rise | 1.5 | 0.1325 | -93.9* | -126.5 | - | - | none |
| D | SCE=0 SCD=0, Q fall | hold rise | 1.5 | 0.255 | -124.9* | -147.0 | - | - | none |
| D | SCE=0 SCD=0, Q fall | hold rise | 1.5 | 0.5 | -186.8 | -170.0 | -172.0 | -177.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q fall | hold rise | 1.5 | 1 | -235.8* | -191.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q fall | hold rise | 1.5 | 1.5 | -284.9 | -196.0 | -200.5 | -208.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.01 | 0.01 | 121.6 | 71.5 | 73.0 | 57.0 | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.01 | 0.040625 | 130.4* | 82.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.01 | 0.07125 | 139.1* | 92.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.01 | 0.101875 | 147.8* | 102.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.01 | 0.1325 | 156.6* | 111.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.01 | 0.255 | 191.5* | 138.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.01 | 0.3775 | 226.5* | 159.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.01 | 0.5 | 261.4 | 174.5 | 177.0 | 157.5 | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.01 | 1 | 322.0* | 209.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.01 | 1.5 | 382.6 | 222.0 | 232.0 | 202.0 | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.040625 | 0.01 | 118.5* | 61.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.040625 | 0.040625 | 127.2* | 71.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.040625 | 0.07125 | 135.9* | 82.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.040625 | 0.101875 | 144.6* | 91.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.040625 | 0.1325 | 153.3* | 101.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.040625 | 0.255 | 188.1* | 129.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.040625 | 0.3775 | 222.9* | 149.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.040625 | 0.5 | 257.7* | 164.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.040625 | 1 | 317.9* | 199.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.040625 | 1.5 | 378.2* | 211.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.07125 | 0.01 | 115.3* | 56.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.07125 | 0.040625 | 124.0* | 67.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.07125 | 0.07125 | 132.6* | 77.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.07125 | 0.101875 | 141.3* | 86.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.07125 | 0.1325 | 150.0* | 95.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.07125 | 0.255 | 184.6* | 123.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.07125 | 0.3775 | 219.3* | 142.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.07125 | 0.5 | 254.0* | 157.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.07125 | 1 | 313.9* | 191.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.07125 | 1.5 | 373.7* | 203.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.1325 | 0.01 | 109.0* | 52.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.1325 | 0.040625 | 117.6* | 63.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.1325 | 0.07125 | 126.2* | 73.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.1325 | 0.101875 | 134.8* | 82.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.1325 | 0.1325 | 143.4* | 91.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.1325 | 0.255 | 177.8* | 116.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.1325 | 0.3775 | 212.2* | 135.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.1325 | 0.5 | 246.6* | 149.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.1325 | 1 | 305.7* | 183.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.1325 | 1.5 | 364.8* | 194.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.255 | 0.01 | 96.3* | 52.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.255 | 0.040625 | 104.8* | 62.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.255 | 0.07125 | 113.2* | 72.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.255 | 0.101875 | 121.7* | 81.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.255 | 0.1325 | 130.2* | 89.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.255 | 0.255 | 164.0* | 114.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.255 | 0.3775 | 197.9* | 131.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.255 | 0.5 | 231.8* | 144.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.255 | 1 | 289.4* | 176.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.255 | 1.5 | 346.9* | 187.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.3775 | 0.01 | 83.6* | 54.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.3775 | 0.040625 | 92.0* | 64.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.3775 | 0.07125 | 100.3* | 74.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.3775 | 0.101875 | 108.6* | 83.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.3775 | 0.1325 | 117.0* | 91.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.3775 | 0.255 | 150.3* | 115.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.3775 | 0.3775 | 183.7* | 131.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.3775 | 0.5 | 217.0* | 144.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.3775 | 1 | 273.0* | 174.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.3775 | 1.5 | 329.1* | 185.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.43875 | 0.01 | 77.3* | 56.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.43875 | 0.040625 | 85.6* | 66.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.43875 | 0.07125 | 93.8* | 76.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.43875 | 0.101875 | 102.1* | 85.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.43875 | 0.1325 | 110.4* | 92.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.43875 | 0.255 | 143.5* | 116.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.43875 | 0.3775 | 176.5* | 132.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.43875 | 0.5 | 209.6* | 145.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.43875 | 1 | 264.9* | 175.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.43875 | 1.5 | 320.2* | 185.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.5 | 0.01 | 71.0 | 57.5 | 49.0 | 44.0 | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.5 | 0.040625 | 79.2* | 68.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.5 | 0.07125 | 87.4* | 77.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.5 | 0.101875 | 95.6* | 86.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.5 | 0.1325 | 103.8* | 94.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.5 | 0.255 | 136.6* | 117.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.5 | 0.3775 | 169.4* | 133.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.5 | 0.5 | 202.2 | 146.0 | 138.5 | 130.5 | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.5 | 1 | 256.7* | 175.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.5 | 1.5 | 311.2 | 186.0 | 180.5 | 168.0 | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.75 | 0.01 | 73.3* | 67.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.75 | 0.040625 | 81.4* | 77.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.75 | 0.07125 | 89.5* | 87.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.75 | 0.101875 | 97.6* | 95.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.75 | 0.1325 | 105.7* | 103.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.75 | 0.255 | 138.2* | 125.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.75 | 0.3775 | 170.6* | 141.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.75 | 0.5 | 203.0* | 153.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.75 | 1 | 256.8* | 181.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.75 | 1.5 | 310.5* | 192.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1 | 0.01 | 75.7* | 79.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1 | 0.040625 | 83.7* | 89.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1 | 0.07125 | 91.7* | 98.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1 | 0.101875 | 99.7* | 107.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1 | 0.1325 | 107.7* | 114.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1 | 0.255 | 139.7* | 137.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1 | 0.3775 | 171.8* | 152.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1 | 0.5 | 203.8* | 164.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1 | 1 | 256.8* | 191.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1 | 1.5 | 309.8* | 201.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.25 | 0.01 | 78.0* | 92.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.25 | 0.040625 | 85.9* | 102.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.25 | 0.07125 | 93.8* | 112.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.25 | 0.101875 | 101.7* | 120.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.25 | 0.1325 | 109.7* | 128.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.25 | 0.255 | 141.3* | 150.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.25 | 0.3775 | 173.0* | 165.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.25 | 0.5 | 204.6* | 176.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.25 | 1 | 256.9* | 203.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.25 | 1.5 | 309.1* | 212.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.375 | 0.01 | 79.2* | 100.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.375 | 0.040625 | 87.0* | 110.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.375 | 0.07125 | 94.9* | 119.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.375 | 0.101875 | 102.8* | 128.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.375 | 0.1325 | 110.6* | 135.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.375 | 0.255 | 142.1* | 157.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.375 | 0.3775 | 173.6* | 172.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.375 | 0.5 | 205.0* | 183.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.375 | 1 | 256.9* | 210.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.375 | 1.5 | 308.8* | 219.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.4375 | 0.01 | 79.8* | 104.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.4375 | 0.040625 | 87.6* | 114.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.4375 | 0.07125 | 95.4* | 123.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.4375 | 0.101875 | 103.3* | 131.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.4375 | 0.1325 | 111.1* | 139.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.4375 | 0.255 | 142.5* | 161.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.4375 | 0.3775 | 173.9* | 176.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.4375 | 0.5 | 205.2* | 187.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.4375 | 1 | 256.9* | 213.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.4375 | 1.5 | 308.6* | 222.5 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.5 | 0.01 | 80.3 | 108.0 | 100.0 | 96.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.5 | 0.040625 | 88.2* | 117.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.5 | 0.07125 | 96.0* | 127.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.5 | 0.101875 | 103.8* | 135.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.5 | 0.1325 | 111.6* | 143.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.5 | 0.255 | 142.9* | 165.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.5 | 0.3775 | 174.2* | 180.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.5 | 0.5 | 205.5 | 191.0 | 183.0 | 179.0 | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.5 | 1 | 256.9* | 217.0 | - | - | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.5 | 1.5 | 308.4 | 226.0 | 219.5 | 213.0 | none |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.01 | 0.01 | -179.9 | -93.5 | -92.0 | -126.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.01 | 0.040625 | -192.2* | -102.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.01 | 0.07125 | -204.5* | -113.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.01 | 0.101875 | -216.8* | -125.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.01 | 0.1325 | -229.2* | -137.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.01 | 0.255 | -278.5* | -190.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.01 | 0.3775 | -327.7* | -234.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.01 | 0.5 | -377.0 | -273.0 | -267.5 | -313.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.01 | 1 | -528.6* | -403.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.01 | 1.5 | -680.2 | -511.0 | -482.0 | -563.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.040625 | 0.01 | -175.6* | -84.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.040625 | 0.040625 | -187.9* | -93.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.040625 | 0.07125 | -200.2* | -104.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.040625 | 0.101875 | -212.6* | -116.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.040625 | 0.1325 | -224.9* | -128.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.040625 | 0.255 | -274.2* | -180.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.040625 | 0.3775 | -323.5* | -226.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.040625 | 0.5 | -372.9* | -267.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.040625 | 1 | -525.2* | -398.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.040625 | 1.5 | -677.5* | -507.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.07125 | 0.01 | -171.3* | -74.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.07125 | 0.040625 | -183.6* | -83.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.07125 | 0.07125 | -195.9* | -94.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.07125 | 0.101875 | -208.3* | -107.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.07125 | 0.1325 | -220.6* | -119.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.07125 | 0.255 | -270.0* | -172.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.07125 | 0.3775 | -319.3* | -219.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.07125 | 0.5 | -368.7* | -260.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.07125 | 1 | -521.8* | -394.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.07125 | 1.5 | -674.9* | -505.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.1325 | 0.01 | -162.6* | -58.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.1325 | 0.040625 | -175.0* | -67.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.1325 | 0.07125 | -187.4* | -79.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.1325 | 0.101875 | -199.7* | -91.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.1325 | 0.1325 | -212.1* | -104.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.1325 | 0.255 | -261.5* | -160.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.1325 | 0.3775 | -311.0* | -206.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.1325 | 0.5 | -360.4* | -249.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.1325 | 1 | -515.0* | -386.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.1325 | 1.5 | -669.6* | -499.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.255 | 0.01 | -145.4* | -34.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.255 | 0.040625 | -157.8* | -42.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.255 | 0.07125 | -170.2* | -56.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.255 | 0.101875 | -182.6* | -67.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.255 | 0.1325 | -195.0* | -81.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.255 | 0.255 | -244.6* | -138.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.255 | 0.3775 | -294.2* | -186.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.255 | 0.5 | -343.8* | -230.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.255 | 1 | -501.4* | -372.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.255 | 1.5 | -659.1* | -486.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.3775 | 0.01 | -128.2* | -19.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.3775 | 0.040625 | -140.6* | -27.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.3775 | 0.07125 | -153.0* | -39.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.3775 | 0.101875 | -165.5* | -51.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.3775 | 0.1325 | -177.9* | -68.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.3775 | 0.255 | -227.6* | -123.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.3775 | 0.3775 | -277.4* | -174.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.3775 | 0.5 | -327.1* | -217.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.3775 | 1 | -487.9* | -362.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.3775 | 1.5 | -648.6* | -478.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.43875 | 0.01 | -119.5* | -11.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.43875 | 0.040625 | -132.0* | -22.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.43875 | 0.07125 | -144.5* | -33.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.43875 | 0.101875 | -156.9* | -46.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.43875 | 0.1325 | -169.4* | -62.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.43875 | 0.255 | -219.2* | -119.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.43875 | 0.3775 | -269.0* | -169.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.43875 | 0.5 | -318.8* | -214.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.43875 | 1 | -481.1* | -358.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.43875 | 1.5 | -643.3* | -474.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.5 | 0.01 | -110.9 | -9.0 | -55.5 | -79.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.5 | 0.040625 | -123.4* | -17.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.5 | 0.07125 | -135.9* | -31.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.5 | 0.101875 | -148.3* | -43.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.5 | 0.1325 | -160.8* | -56.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.5 | 0.255 | -210.7* | -115.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.5 | 0.3775 | -260.6* | -166.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.5 | 0.5 | -310.5 | -210.5 | -240.5 | -267.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.5 | 1 | -474.3* | -356.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.5 | 1.5 | -638.1 | -472.5 | -489.0 | -527.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.75 | 0.01 | -101.7* | 2.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.75 | 0.040625 | -114.2* | -9.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.75 | 0.07125 | -126.7* | -19.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.75 | 0.101875 | -139.2* | -34.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.75 | 0.1325 | -151.7* | -49.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.75 | 0.255 | -201.8* | -108.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.75 | 0.3775 | -251.8* | -159.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.75 | 0.5 | -301.9* | -203.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.75 | 1 | -466.4* | -351.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.75 | 1.5 | -630.9* | -467.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1 | 0.01 | -92.4* | 8.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1 | 0.040625 | -105.0* | -2.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1 | 0.07125 | -117.5* | -16.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1 | 0.101875 | -130.1* | -30.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1 | 0.1325 | -142.6* | -45.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1 | 0.255 | -192.8* | -102.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1 | 0.3775 | -243.0* | -153.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1 | 0.5 | -293.2* | -194.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1 | 1 | -458.5* | -346.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1 | 1.5 | -623.8* | -468.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.25 | 0.01 | -83.2* | 8.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.25 | 0.040625 | -95.7* | -1.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.25 | 0.07125 | -108.3* | -14.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.25 | 0.101875 | -120.9* | -27.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.25 | 0.1325 | -133.5* | -41.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.25 | 0.255 | -183.9* | -94.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.25 | 0.3775 | -234.2* | -148.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.25 | 0.5 | -284.6* | -192.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.25 | 1 | -450.6* | -344.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.25 | 1.5 | -616.7* | -470.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.375 | 0.01 | -78.5* | 10.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.375 | 0.040625 | -91.1* | 1.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.375 | 0.07125 | -103.7* | -10.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.375 | 0.101875 | -116.3* | -22.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.375 | 0.1325 | -129.0* | -35.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.375 | 0.255 | -179.4* | -94.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.375 | 0.3775 | -229.8* | -141.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.375 | 0.5 | -280.2* | -189.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.375 | 1 | -446.7* | -345.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.375 | 1.5 | -613.1* | -471.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.4375 | 0.01 | -76.2* | 13.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.4375 | 0.040625 | -88.8* | 4.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.4375 | 0.07125 | -101.4* | -13.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.4375 | 0.101875 | -114.1* | -25.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.4375 | 0.1325 | -126.7* | -38.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.4375 | 0.255 | -177.1* | -88.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.4375 | 0.3775 | -227.6* | -141.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.4375 | 0.5 | -278.1* | -183.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.4375 | 1 | -444.7* | -344.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.4375 | 1.5 | -611.4* | -471.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.5 | 0.01 | -73.9 | 15.5 | -67.0 | -89.0 | weste-harris, pushout |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.5 | 0.040625 | -86.5* | 0.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.5 | 0.07125 | -99.1* | -10.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.5 | 0.101875 | -111.8* | -21.5 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.5 | 0.1325 | -124.4* | -34.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.5 | 0.255 | -174.9* | -82.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.5 | 0.3775 | -225.4* | -136.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.5 | 0.5 | -275.9 | -184.5 | -253.0 | -277.0 | weste-harris, pushout |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.5 | 1 | -442.7* | -344.0 | - | - | weste-harris |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.5 | 1.5 | -609.6 | -471.5 | -507.5 | -538.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q fall | setup fall | 0.01 | 0.01 | 299.9 | 172.5 | 167.0 | 151.0 | none |
| D | SCE=0 SCD=1, Q fall | setup fall | 0.01 | 0.5 | 498.2 | 363.0 | 357.5 | 341.5 | none |
| D | SCE=0 SCD=1, Q fall | setup fall | 0.01 | 1.5 | 850.2 | 627.0 | 622.5 | 605.5 | none |
| D | SCE=0 SCD=1, Q fall | setup fall | 0.5 | 0.01 | 204.0 | 119.5 | 113.0 | 101.5 | none |
| D | SCE=0 SCD=1, Q fall | setup fall | 0.5 | 0.5 | 403.6 | 311.5 | 304.5 | 292.5 | none |
| D | SCE=0 SCD=1, Q fall | setup fall | 0.5 | 1.5 | 756.8 | 582.5 | 574.5 | 560.5 | none |
| D | SCE=0 SCD=1, Q fall | setup fall | 1.5 | 0.01 | 157.2 | 130.5 | 126.5 | 112.0 | none |
| D | SCE=0 SCD=1, Q fall | setup fall | 1.5 | 0.5 | 358.0 | 322.0 | 317.0 | 302.5 | none |
| D | SCE=0 SCD=1, Q fall | setup fall | 1.5 | 1.5 | 710.0 | 594.5 | 588.0 | 571.5 | none |
| D | SCE=0 SCD=1, Q fall | hold rise | 0.01 | 0.01 | -84.7 | -39.0 | -42.0 | -48.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q fall | hold rise | 0.01 | 0.5 | -215.9 | -123.5 | -130.5 | -143.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q fall | hold rise | 0.01 | 1.5 | -309.1 | -143.5 | -153.5 | -177.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q fall | hold rise | 0.5 | 0.01 | -48.7 | -33.5 | -37.0 | -41.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q fall | hold rise | 0.5 | 0.5 | -175.0 | -113.5 | -119.0 | -125.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q fall | hold rise | 0.5 | 1.5 | -273.1 | -139.0 | -148.0 | -157.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q fall | hold rise | 1.5 | 0.01 | -62.9 | -91.5 | -93.0 | -97.0 | none |
| D | SCE=0 SCD=1, Q fall | hold rise | 1.5 | 0.5 | -186.8 | -170.0 | -172.0 | -177.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q fall | hold rise | 1.5 | 1.5 | -284.9 | -196.0 | -200.5 | -208.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q rise | setup rise | 0.01 | 0.01 | 121.6 | 71.5 | 73.0 | 57.0 | none |
| D | SCE=0 SCD=1, Q rise | setup rise | 0.01 | 0.5 | 261.4 | 174.5 | 177.0 | 157.5 | none |
| D | SCE=0 SCD=1, Q rise | setup rise | 0.01 | 1.5 | 382.6 | 222.0 | 232.0 | 202.0 | none |
| D | SCE=0 SCD=1, Q rise | setup rise | 0.5 | 0.01 | 71.0 | 57.5 | 49.0 | 44.0 | none |
| D | SCE=0 SCD=1, Q rise | setup rise | 0.5 | 0.5 | 202.2 | 146.0 | 138.5 | 130.5 | none |
| D | SCE=0 SCD=1, Q rise | setup rise | 0.5 | 1.5 | 311.2 | 186.0 | 180.5 | 168.0 | none |
| D | SCE=0 SCD=1, Q rise | setup rise | 1.5 | 0.01 | 80.3 | 108.0 | 100.0 | 96.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q rise | setup rise | 1.5 | 0.5 | 205.5 | 191.0 | 183.0 | 179.0 | none |
| D | SCE=0 SCD=1, Q rise | setup rise | 1.5 | 1.5 | 308.4 | 226.0 | 219.5 | 213.0 | none |
| D | SCE=0 SCD=1, Q rise | hold fall | 0.01 | 0.01 | -179.9 | -93.5 | -92.0 | -126.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q rise | hold fall | 0.01 | 0.5 | -377.0 | -273.0 | -267.5 | -313.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q rise | hold fall | 0.01 | 1.5 | -680.2 | -511.0 | -482.0 | -563.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q rise | hold fall | 0.5 | 0.01 | -110.9 | -9.0 | -55.5 | -79.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q rise | hold fall | 0.5 | 0.5 | -310.5 | -210.5 | -240.5 | -267.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q rise | hold fall | 0.5 | 1.5 | -638.1 | -472.5 | -489.0 | -527.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q rise | hold fall | 1.5 | 0.01 | -73.9 | 15.5 | -67.0 | -89.0 | weste-harris, pushout |
| D | SCE=0 SCD=1, Q rise | hold fall | 1.5 | 0.5 | -275.9 | -184.5 | -253.0 | -277.0 | weste-harris, pushout |
| D | SCE=0 SCD=1, Q rise | hold fall | 1.5 | 1.5 | -609.6 | -471.5 | -507.5 | -538.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.01 | 0.01 | 396.3 | 262.0 | 256.5 | 239.0 | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.01 | 0.255 | 483.3* | 352.5 | - | - | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.01 | 0.5 | 570.2 | 439.5 | 434.5 | 417.0 | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.01 | 1 | 727.9* | 592.0 | - | - | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.01 | 1.5 | 885.6 | 719.0 | 715.0 | 696.5 | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.1325 | 0.01 | 372.6* | 232.0 | - | - | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.1325 | 0.255 | 459.6* | 322.5 | - | - | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.1325 | 0.5 | 546.6* | 410.0 | - | - | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.1325 | 1 | 704.3* | 563.0 | - | - | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.1325 | 1.5 | 861.9* | 691.0 | - | - | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.255 | 0.01 | 349.0* | 223.5 | - | - | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.255 | 0.255 | 436.0* | 314.0 | - | - | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.255 | 0.5 | 522.9* | 401.5 | - | - | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.255 | 1 | 680.6* | 556.0 | - | - | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.255 | 1.5 | 838.3* | 686.0 | - | - | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.5 | 0.01 | 301.7 | 216.5 | 209.0 | 197.5 | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.5 | 0.255 | 388.7* | 307.0 | - | - | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.5 | 0.5 | 475.6 | 395.0 | 387.5 | 376.0 | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.5 | 1 | 633.3* | 551.0 | - | - | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.5 | 1.5 | 791.0 | 682.5 | 675.0 | 662.5 | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 1.5 | 0.01 | 256.1 | 232.0 | 227.0 | 213.5 | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 1.5 | 0.255 | 343.7* | 323.5 | - | - | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 1.5 | 0.5 | 431.3 | 412.0 | 406.5 | 393.5 | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 1.5 | 1 | 589.6* | 571.0 | - | - | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 1.5 | 1.5 | 747.8 | 705.0 | 698.0 | 684.0 | none |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.01 | 0.01 | -181.1 | -101.0 | -106.0 | -116.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.01 | 0.255 | -233.9* | -154.5 | - | - | weste-harris |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.01 | 0.5 | -286.7 | -188.0 | -194.0 | -207.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.01 | 1 | -346.1* | -229.0 | - | - | weste-harris |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.01 | 1.5 | -405.5 | -254.0 | -260.0 | -280.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.1325 | 0.01 | -174.9* | -93.0 | - | - | weste-harris |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.1325 | 0.255 | -227.8* | -146.5 | - | - | weste-harris |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.1325 | 0.5 | -280.7* | -181.0 | - | - | weste-harris |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.1325 | 1 | -340.6* | -223.5 | - | - | weste-harris |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.1325 | 1.5 | -400.5* | -249.0 | - | - | weste-harris |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.255 | 0.01 | -168.6* | -94.5 | - | - | weste-harris |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.255 | 0.255 | -221.7* | -148.5 | - | - | weste-harris |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.255 | 0.5 | -274.8* | -183.5 | - | - | weste-harris |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.255 | 1 | -335.1* | -227.0 | - | - | weste-harris |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.255 | 1.5 | -395.4* | -253.0 | - | - | weste-harris |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.5 | 0.01 | -156.1 | -104.0 | -109.0 | -113.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.5 | 0.255 | -209.5* | -158.0 | - | - | weste-harris |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.5 | 0.5 | -262.9 | -193.5 | -199.0 | -204.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.5 | 1 | -324.1* | -237.5 | - | - | weste-harris |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.5 | 1.5 | -385.4 | -265.5 | -272.5 | -279.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | hold rise | 1.5 | 0.01 | -180.1 | -168.0 | -170.0 | -174.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | hold rise | 1.5 | 0.255 | -234.1* | -222.5 | - | - | weste-harris |
| SCD | SCE=1 D=0, Q fall | hold rise | 1.5 | 0.5 | -288.1 | -259.0 | -261.5 | -266.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | hold rise | 1.5 | 1 | -350.6* | -305.0 | - | - | weste-harris |
| SCD | SCE=1 D=0, Q fall | hold rise | 1.5 | 1.5 | -413.0 | -332.5 | -336.5 | -342.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q rise | setup rise | 0.01 | 0.01 | 246.1 | 149.5 | 154.5 | 132.0 | none |
| SCD | SCE=1 D=0, Q rise | setup rise | 0.01 | 0.5 | 357.8 | 244.5 | 251.0 | 226.5 | none |
| SCD | SCE=1 D=0, Q rise | setup rise | 0.01 | 1.5 | 495.0 | 326.5 | 337.5 | 307.0 | none |
| SCD | SCE=1 D=0, Q rise | setup rise | 0.5 | 0.01 | 189.4 | 134.0 | 126.0 | 119.5 | none |
| SCD | SCE=1 D=0, Q rise | setup rise | 0.5 | 0.5 | 299.9 | 227.0 | 219.5 | 212.0 | none |
| SCD | SCE=1 D=0, Q rise | setup rise | 0.5 | 1.5 | 433.3 | 305.5 | 299.5 | 289.5 | none |
| SCD | SCE=1 D=0, Q rise | setup rise | 1.5 | 0.01 | 202.4 | 188.5 | 180.5 | 176.5 | none |
| SCD | SCE=1 D=0, Q rise | setup rise | 1.5 | 0.5 | 312.9 | 282.5 | 274.5 | 270.0 | none |
| SCD | SCE=1 D=0, Q rise | setup rise | 1.5 | 1.5 | 445.1 | 361.0 | 353.0 | 348.0 | none |
| SCD | SCE=1 D=0, Q rise | hold fall | 0.01 | 0.01 | -245.8 | -161.5 | -151.5 | -201.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q rise | hold fall | 0.01 | 0.5 | -419.7 | -336.0 | -322.0 | -377.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q rise | hold fall | 0.01 | 1.5 | -696.0 | -596.0 | -566.0 | -647.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q rise | hold fall | 0.5 | 0.01 | -195.2 | -92.5 | -140.5 | -168.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q rise | hold fall | 0.5 | 0.5 | -369.1 | -278.5 | -317.0 | -345.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q rise | hold fall | 0.5 | 1.5 | -662.5 | -563.0 | -590.5 | -627.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q rise | hold fall | 1.5 | 0.01 | -166.7 | -80.5 | -162.0 | -184.5 | weste-harris, pushout |
| SCD | SCE=1 D=0, Q rise | hold fall | 1.5 | 0.5 | -341.8 | -260.5 | -340.5 | -362.5 | weste-harris, pushout |
| SCD | SCE=1 D=0, Q rise | hold fall | 1.5 | 1.5 | -643.8 | -571.0 | -623.5 | -648.5 | weste-harris, pushout |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.01 | 0.01 | 396.3 | 273.0 | 267.5 | 251.5 | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.01 | 0.255 | 483.3* | 364.0 | - | - | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.01 | 0.5 | 570.2 | 452.0 | 446.5 | 430.0 | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.01 | 1 | 727.9* | 610.0 | - | - | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.01 | 1.5 | 885.6 | 743.0 | 738.0 | 721.0 | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.1325 | 0.01 | 372.6* | 243.5 | - | - | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.1325 | 0.255 | 459.6* | 334.0 | - | - | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.1325 | 0.5 | 546.6* | 422.5 | - | - | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.1325 | 1 | 704.3* | 581.0 | - | - | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.1325 | 1.5 | 861.9* | 714.5 | - | - | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.255 | 0.01 | 349.0* | 233.0 | - | - | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.255 | 0.255 | 436.0* | 324.0 | - | - | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.255 | 0.5 | 522.9* | 412.0 | - | - | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.255 | 1 | 680.6* | 571.5 | - | - | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.255 | 1.5 | 838.3* | 706.0 | - | - | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.5 | 0.01 | 301.7 | 223.5 | 216.0 | 205.0 | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.5 | 0.255 | 388.7* | 314.0 | - | - | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.5 | 0.5 | 475.6 | 402.5 | 395.5 | 384.0 | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.5 | 1 | 633.3* | 563.0 | - | - | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.5 | 1.5 | 791.0 | 698.5 | 691.0 | 678.5 | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 1.5 | 0.01 | 256.1 | 236.0 | 231.0 | 217.5 | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 1.5 | 0.255 | 343.7* | 327.5 | - | - | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 1.5 | 0.5 | 431.3 | 416.5 | 411.0 | 398.0 | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 1.5 | 1 | 589.6* | 578.5 | - | - | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 1.5 | 1.5 | 747.8 | 715.0 | 708.5 | 694.5 | none |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.01 | 0.01 | -181.1 | -92.5 | -98.0 | -109.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.01 | 0.255 | -233.9* | -144.0 | - | - | weste-harris |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.01 | 0.5 | -286.7 | -174.5 | -182.0 | -196.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.01 | 1 | -346.1* | -209.0 | - | - | weste-harris |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.01 | 1.5 | -405.5 | -226.5 | -237.0 | -260.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.1325 | 0.01 | -174.9* | -86.5 | - | - | weste-harris |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.1325 | 0.255 | -227.8* | -139.0 | - | - | weste-harris |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.1325 | 0.5 | -280.7* | -170.5 | - | - | weste-harris |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.1325 | 1 | -340.6* | -207.0 | - | - | weste-harris |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.1325 | 1.5 | -400.5* | -225.5 | - | - | weste-harris |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.255 | 0.01 | -168.6* | -90.5 | - | - | weste-harris |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.255 | 0.255 | -221.7* | -142.5 | - | - | weste-harris |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.255 | 0.5 | -274.8* | -175.5 | - | - | weste-harris |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.255 | 1 | -335.1* | -214.0 | - | - | weste-harris |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.255 | 1.5 | -395.4* | -234.0 | - | - | weste-harris |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.5 | 0.01 | -156.1 | -102.0 | -106.0 | -110.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.5 | 0.255 | -209.5* | -154.5 | - | - | weste-harris |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.5 | 0.5 | -262.9 | -188.5 | -193.5 | -198.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.5 | 1 | -324.1* | -228.5 | - | - | weste-harris |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.5 | 1.5 | -385.4 | -251.5 | -259.0 | -265.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q fall | hold rise | 1.5 | 0.01 | -180.1 | -167.5 | -169.5 | -174.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q fall | hold rise | 1.5 | 0.255 | -234.1* | -221.0 | - | - | weste-harris |
| SCD | SCE=1 D=1, Q fall | hold rise | 1.5 | 0.5 | -288.1 | -256.5 | -259.0 | -263.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q fall | hold rise | 1.5 | 1 | -350.6* | -299.5 | - | - | weste-harris |
| SCD | SCE=1 D=1, Q fall | hold rise | 1.5 | 1.5 | -413.0 | -325.0 | -329.0 | -334.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q rise | setup rise | 0.01 | 0.01 | 246.1 | 145.5 | 151.5 | 127.5 | none |
| SCD | SCE=1 D=1, Q rise | setup rise | 0.01 | 0.5 | 357.8 | 238.0 | 246.0 | 219.5 | none |
| SCD | SCE=1 D=1, Q rise | setup rise | 0.01 | 1.5 | 495.0 | 313.0 | 327.0 | 293.0 | none |
| SCD | SCE=1 D=1, Q rise | setup rise | 0.5 | 0.01 | 189.4 | 131.5 | 124.0 | 117.5 | none |
| SCD | SCE=1 D=1, Q rise | setup rise | 0.5 | 0.5 | 299.9 | 222.0 | 215.0 | 207.5 | none |
| SCD | SCE=1 D=1, Q rise | setup rise | 0.5 | 1.5 | 433.3 | 295.0 | 289.5 | 278.5 | none |
| SCD | SCE=1 D=1, Q rise | setup rise | 1.5 | 0.01 | 202.4 | 189.0 | 181.0 | 177.0 | none |
| SCD | SCE=1 D=1, Q rise | setup rise | 1.5 | 0.5 | 312.9 | 281.0 | 273.0 | 268.5 | none |
| SCD | SCE=1 D=1, Q rise | setup rise | 1.5 | 1.5 | 445.1 | 355.0 | 347.5 | 342.0 | none |
| SCD | SCE=1 D=1, Q rise | hold fall | 0.01 | 0.01 | -245.8 | -185.0 | -172.0 | -222.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q rise | hold fall | 0.01 | 0.5 | -419.7 | -362.0 | -345.5 | -399.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q rise | hold fall | 0.01 | 1.5 | -696.0 | -637.5 | -601.5 | -682.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q rise | hold fall | 0.5 | 0.01 | -195.2 | -114.5 | -154.0 | -180.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q rise | hold fall | 0.5 | 0.5 | -369.1 | -304.0 | -332.5 | -358.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q rise | hold fall | 0.5 | 1.5 | -662.5 | -600.0 | -617.5 | -649.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q rise | hold fall | 1.5 | 0.01 | -166.7 | -85.0 | -171.0 | -192.5 | weste-harris |
| SCD | SCE=1 D=1, Q rise | hold fall | 1.5 | 0.5 | -341.8 | -272.5 | -351.0 | -371.5 | weste-harris |
| SCD | SCE=1 D=1, Q rise | hold fall | 1.5 | 1.5 | -643.8 | -601.5 | -642.5 | -665.5 | weste-harris, pushout |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.01 | 335.3 | 204.5 | 199.0 | 183.0 | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.040625 | 345.8* | 213.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.07125 | 356.4* | 221.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.101875 | 367.0* | 230.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.1325 | 377.5* | 239.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.163125 | 388.1* | 249.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.19375 | 398.6* | 260.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.224375 | 409.2* | 270.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.255 | 419.8* | 280.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.285625 | 430.3* | 291.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.31625 | 440.9* | 301.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.346875 | 451.5* | 312.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.3775 | 462.0* | 322.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.43875 | 483.2* | 342.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.469375 | 493.7* | 351.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.5 | 504.3 | 360.5 | 355.5 | 339.0 | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.625 | 543.0* | 397.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.6875 | 562.3* | 414.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.75 | 581.6* | 431.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.875 | 620.3* | 463.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 1 | 658.9* | 493.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 1.125 | 697.6* | 522.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 1.25 | 736.2* | 550.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 1.5 | 813.6 | 603.5 | 599.0 | 581.0 | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.01 | 323.3* | 183.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.040625 | 333.8* | 192.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.07125 | 344.4* | 200.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.101875 | 355.0* | 209.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.1325 | 365.5* | 219.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.163125 | 376.1* | 228.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.19375 | 386.7* | 239.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.224375 | 397.2* | 249.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.255 | 407.8* | 259.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.285625 | 418.4* | 270.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.31625 | 428.9* | 280.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.346875 | 439.5* | 291.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.3775 | 450.1* | 301.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.43875 | 471.2* | 321.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.469375 | 481.8* | 330.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.5 | 492.3* | 340.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.625 | 531.0* | 376.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.6875 | 550.4* | 393.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.75 | 569.8* | 410.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 0.875 | 608.5* | 442.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 1 | 647.2* | 473.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 1.125 | 685.9* | 502.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 1.25 | 724.6* | 530.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.07125 | 1.5 | 802.0* | 583.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.01 | 311.3* | 174.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.040625 | 321.9* | 182.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.07125 | 332.4* | 190.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.101875 | 343.0* | 199.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.1325 | 353.6* | 209.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.163125 | 364.1* | 219.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.19375 | 374.7* | 229.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.224375 | 385.3* | 239.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.255 | 395.8* | 250.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.285625 | 406.4* | 260.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.31625 | 417.0* | 271.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.346875 | 427.5* | 281.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.3775 | 438.1* | 292.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.43875 | 459.2* | 312.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.469375 | 469.8* | 321.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.5 | 480.4* | 330.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.625 | 519.1* | 367.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.6875 | 538.5* | 384.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.75 | 557.9* | 401.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 0.875 | 596.7* | 433.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 1 | 635.4* | 464.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 1.125 | 674.2* | 493.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 1.25 | 713.0* | 522.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.1325 | 1.5 | 790.5* | 575.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.01 | 287.3* | 163.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.040625 | 297.9* | 171.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.07125 | 308.5* | 179.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.101875 | 319.0* | 188.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.1325 | 329.6* | 198.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.163125 | 340.2* | 208.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.19375 | 350.7* | 218.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.224375 | 361.3* | 228.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.255 | 371.9* | 239.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.285625 | 382.4* | 249.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.31625 | 393.0* | 260.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.346875 | 403.6* | 270.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.3775 | 414.1* | 281.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.43875 | 435.3* | 301.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.469375 | 445.8* | 310.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.5 | 456.4* | 320.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.625 | 495.3* | 356.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.6875 | 514.7* | 374.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.75 | 534.2* | 391.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 0.875 | 573.1* | 423.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 1 | 611.9* | 454.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 1.125 | 650.8* | 484.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 1.25 | 689.7* | 512.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.255 | 1.5 | 767.5* | 566.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.01 | 281.4* | 161.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.040625 | 291.9* | 169.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.07125 | 302.5* | 177.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.101875 | 313.1* | 186.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.1325 | 323.6* | 196.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.163125 | 334.2* | 206.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.19375 | 344.8* | 216.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.224375 | 355.3* | 226.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.255 | 365.9* | 237.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.285625 | 376.5* | 247.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.31625 | 387.0* | 258.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.346875 | 397.6* | 268.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.3775 | 408.1* | 279.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.43875 | 429.3* | 299.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.469375 | 439.8* | 308.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.5 | 450.4* | 318.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.625 | 489.3* | 355.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.6875 | 508.8* | 372.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.75 | 528.2* | 389.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 0.875 | 567.2* | 422.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 1 | 606.1* | 453.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 1.125 | 645.0* | 482.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 1.25 | 683.9* | 511.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.285625 | 1.5 | 761.7* | 565.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.01 | 275.4* | 159.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.040625 | 285.9* | 167.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.07125 | 296.5* | 175.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.101875 | 307.1* | 184.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.1325 | 317.6* | 194.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.163125 | 328.2* | 204.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.19375 | 338.8* | 214.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.224375 | 349.3* | 225.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.255 | 359.9* | 235.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.285625 | 370.5* | 246.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.31625 | 381.0* | 256.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.346875 | 391.6* | 267.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.3775 | 402.2* | 277.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.43875 | 423.3* | 297.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.469375 | 433.9* | 307.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.5 | 444.4* | 316.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.625 | 483.4* | 353.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.6875 | 502.8* | 371.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.75 | 522.3* | 387.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 0.875 | 561.3* | 420.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 1 | 600.2* | 451.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 1.125 | 639.1* | 481.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 1.25 | 678.1* | 509.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.31625 | 1.5 | 756.0* | 564.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.01 | 263.4* | 156.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.040625 | 274.0* | 164.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.07125 | 284.5* | 172.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.101875 | 295.1* | 181.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.1325 | 305.7* | 191.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.163125 | 316.2* | 201.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.19375 | 326.8* | 211.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.224375 | 337.4* | 221.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.255 | 347.9* | 232.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.285625 | 358.5* | 243.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.31625 | 369.1* | 253.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.346875 | 379.6* | 264.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.3775 | 390.2* | 274.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.43875 | 411.3* | 294.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.469375 | 421.9* | 304.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.5 | 432.4* | 313.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.625 | 471.4* | 350.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.6875 | 490.9* | 368.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.75 | 510.4* | 385.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 0.875 | 549.4* | 418.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 1 | 588.4* | 449.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 1.125 | 627.4* | 478.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 1.25 | 666.4* | 507.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.3775 | 1.5 | 744.4* | 561.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.01 | 239.4 | 151.5 | 144.5 | 133.0 | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.040625 | 250.0* | 159.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.07125 | 260.6* | 168.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.101875 | 271.1* | 177.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.1325 | 281.7* | 186.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.163125 | 292.3* | 196.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.19375 | 302.8* | 207.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.224375 | 313.4* | 217.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.255 | 324.0* | 228.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.285625 | 334.5* | 238.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.31625 | 345.1* | 249.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.346875 | 355.7* | 260.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.3775 | 366.2* | 270.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.43875 | 387.4* | 290.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.469375 | 397.9* | 300.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.5 | 408.5 | 309.5 | 302.5 | 291.0 | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.625 | 447.6* | 346.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.6875 | 467.2* | 364.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.75 | 486.7* | 381.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.875 | 525.8* | 414.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 1 | 564.9* | 445.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 1.125 | 604.1* | 475.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 1.25 | 643.2* | 504.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 1.5 | 721.4 | 559.0 | 551.0 | 538.0 | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.01 | 233.4* | 149.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.040625 | 244.0* | 157.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.07125 | 254.6* | 165.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.101875 | 265.2* | 174.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.1325 | 275.7* | 184.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.163125 | 286.3* | 194.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.19375 | 296.9* | 204.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.224375 | 307.5* | 215.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.255 | 318.0* | 225.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.285625 | 328.6* | 236.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.31625 | 339.2* | 247.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.346875 | 349.8* | 257.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.3775 | 360.3* | 268.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.43875 | 381.5* | 288.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.469375 | 392.1* | 298.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.5 | 402.6* | 307.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.625 | 441.8* | 344.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.6875 | 461.3* | 362.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.75 | 480.9* | 379.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 0.875 | 520.0* | 412.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 1 | 559.2* | 443.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 1.125 | 598.3* | 473.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 1.25 | 637.4* | 502.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.625 | 1.5 | 715.7* | 557.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.01 | 230.4* | 148.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.040625 | 241.0* | 156.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.07125 | 251.6* | 165.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.101875 | 262.2* | 174.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.1325 | 272.8* | 183.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.163125 | 283.3* | 193.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.19375 | 293.9* | 204.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.224375 | 304.5* | 214.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.255 | 315.1* | 225.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.285625 | 325.7* | 235.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.31625 | 336.2* | 246.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.346875 | 346.8* | 257.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.3775 | 357.4* | 267.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.43875 | 378.6* | 287.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.469375 | 389.1* | 297.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.5 | 399.7* | 307.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.625 | 438.9* | 344.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.6875 | 458.4* | 362.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.75 | 478.0* | 379.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 0.875 | 517.1* | 412.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 1 | 556.3* | 443.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 1.125 | 595.4* | 473.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 1.25 | 634.6* | 502.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.6875 | 1.5 | 712.9* | 557.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.01 | 227.4* | 148.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.040625 | 238.0* | 156.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.07125 | 248.6* | 164.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.101875 | 259.2* | 173.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.1325 | 269.8* | 183.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.163125 | 280.4* | 193.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.19375 | 290.9* | 203.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.224375 | 301.5* | 214.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.255 | 312.1* | 225.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.285625 | 322.7* | 235.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.31625 | 333.3* | 246.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.346875 | 343.9* | 256.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.3775 | 354.5* | 267.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.43875 | 375.6* | 287.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.469375 | 386.2* | 297.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.5 | 396.8* | 307.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.625 | 435.9* | 344.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.6875 | 455.5* | 361.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.75 | 475.1* | 379.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 0.875 | 514.3* | 412.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 1 | 553.4* | 443.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 1.125 | 592.6* | 473.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 1.25 | 631.7* | 502.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.75 | 1.5 | 710.0* | 557.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.01 | 224.4* | 148.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.040625 | 235.0* | 156.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.07125 | 245.6* | 164.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.101875 | 256.2* | 173.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.1325 | 266.8* | 183.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.163125 | 277.4* | 193.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.19375 | 288.0* | 204.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.224375 | 298.6* | 214.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.255 | 309.2* | 225.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.285625 | 319.7* | 235.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.31625 | 330.3* | 246.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.346875 | 340.9* | 256.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.3775 | 351.5* | 267.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.43875 | 372.7* | 287.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.469375 | 383.3* | 297.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.5 | 393.9* | 307.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.625 | 433.0* | 344.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.6875 | 452.6* | 362.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.75 | 472.2* | 379.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 0.875 | 511.4* | 412.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 1 | 550.5* | 443.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 1.125 | 589.7* | 473.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 1.25 | 628.8* | 502.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.8125 | 1.5 | 707.2* | 557.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.01 | 221.4* | 148.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.040625 | 232.0* | 156.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.07125 | 242.6* | 165.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.101875 | 253.2* | 174.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.1325 | 263.8* | 183.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.163125 | 274.4* | 194.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.19375 | 285.0* | 204.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.224375 | 295.6* | 214.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.255 | 306.2* | 225.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.285625 | 316.8* | 236.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.31625 | 327.4* | 246.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.346875 | 338.0* | 257.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.3775 | 348.6* | 267.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.43875 | 369.8* | 288.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.469375 | 380.4* | 297.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.5 | 390.9* | 307.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.625 | 430.1* | 344.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.6875 | 449.7* | 362.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.75 | 469.3* | 379.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 0.875 | 508.5* | 412.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 1 | 547.6* | 444.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 1.125 | 586.8* | 474.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 1.25 | 626.0* | 503.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.875 | 1.5 | 704.3* | 558.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.01 | 218.4* | 149.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.040625 | 229.0* | 157.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.07125 | 239.6* | 165.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.101875 | 250.2* | 174.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.1325 | 260.8* | 184.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.163125 | 271.4* | 194.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.19375 | 282.0* | 205.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.224375 | 292.6* | 215.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.255 | 303.2* | 226.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.285625 | 313.8* | 236.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.31625 | 324.4* | 247.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.346875 | 335.0* | 257.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.3775 | 345.6* | 268.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.43875 | 366.8* | 288.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.469375 | 377.4* | 298.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.5 | 388.0* | 308.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.625 | 427.2* | 345.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.6875 | 446.8* | 363.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.75 | 466.4* | 380.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 0.875 | 505.6* | 413.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 1 | 544.7* | 444.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 1.125 | 583.9* | 474.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 1.25 | 623.1* | 503.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.9375 | 1.5 | 701.5* | 558.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.01 | 215.4* | 150.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.040625 | 226.0* | 158.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.07125 | 236.6* | 166.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.101875 | 247.2* | 175.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.1325 | 257.8* | 185.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.163125 | 268.4* | 195.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.19375 | 279.1* | 205.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.224375 | 289.7* | 216.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.255 | 300.3* | 227.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.285625 | 310.9* | 237.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.31625 | 321.5* | 248.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.346875 | 332.1* | 258.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.3775 | 342.7* | 269.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.43875 | 363.9* | 289.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.469375 | 374.5* | 299.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.5 | 385.1* | 308.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.625 | 424.3* | 346.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.6875 | 443.9* | 363.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.75 | 463.5* | 381.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 0.875 | 502.7* | 414.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 1 | 541.9* | 445.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 1.125 | 581.0* | 475.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 1.25 | 620.2* | 504.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1 | 1.5 | 698.6* | 559.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.01 | 212.4* | 151.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.040625 | 223.0* | 159.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.07125 | 233.6* | 167.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.101875 | 244.3* | 176.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.1325 | 254.9* | 186.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.163125 | 265.5* | 196.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.19375 | 276.1* | 206.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.224375 | 286.7* | 217.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.255 | 297.3* | 228.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.285625 | 307.9* | 238.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.31625 | 318.5* | 249.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.346875 | 329.1* | 259.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.3775 | 339.7* | 270.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.43875 | 361.0* | 290.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.469375 | 371.6* | 300.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.5 | 382.2* | 309.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.625 | 421.4* | 347.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.6875 | 441.0* | 364.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.75 | 460.6* | 382.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 0.875 | 499.8* | 415.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 1 | 539.0* | 446.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 1.125 | 578.2* | 476.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 1.25 | 617.4* | 505.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.0625 | 1.5 | 695.8* | 560.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.01 | 209.4* | 152.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.040625 | 220.0* | 160.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.07125 | 230.7* | 168.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.101875 | 241.3* | 178.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.1325 | 251.9* | 187.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.163125 | 262.5* | 197.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.19375 | 273.1* | 208.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.224375 | 283.7* | 218.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.255 | 294.3* | 229.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.285625 | 305.0* | 239.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.31625 | 315.6* | 250.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.346875 | 326.2* | 260.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.3775 | 336.8* | 271.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.43875 | 358.0* | 291.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.469375 | 368.6* | 301.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.5 | 379.2* | 311.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.625 | 418.5* | 348.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.6875 | 438.1* | 366.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.75 | 457.7* | 383.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 0.875 | 496.9* | 416.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 1 | 536.1* | 447.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 1.125 | 575.3* | 478.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 1.25 | 614.5* | 507.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.125 | 1.5 | 692.9* | 562.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.01 | 206.4* | 153.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.040625 | 217.0* | 161.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.07125 | 227.7* | 170.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.101875 | 238.3* | 179.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.1325 | 248.9* | 189.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.163125 | 259.5* | 199.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.19375 | 270.1* | 209.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.224375 | 280.8* | 220.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.255 | 291.4* | 230.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.285625 | 302.0* | 241.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.31625 | 312.6* | 251.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.346875 | 323.2* | 262.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.3775 | 333.8* | 272.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.43875 | 355.1* | 293.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.469375 | 365.7* | 302.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.5 | 376.3* | 312.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.625 | 415.5* | 349.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.6875 | 435.2* | 367.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.75 | 454.8* | 384.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 0.875 | 494.0* | 417.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 1 | 533.2* | 449.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 1.125 | 572.4* | 479.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 1.25 | 611.6* | 508.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.1875 | 1.5 | 690.1* | 563.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.01 | 203.4* | 155.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.040625 | 214.0* | 163.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.07125 | 224.7* | 171.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.101875 | 235.3* | 180.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.1325 | 245.9* | 190.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.163125 | 256.5* | 200.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.19375 | 267.2* | 211.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.224375 | 277.8* | 221.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.255 | 288.4* | 232.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.285625 | 299.0* | 242.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.31625 | 309.7* | 253.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.346875 | 320.3* | 263.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.3775 | 330.9* | 274.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.43875 | 352.2* | 294.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.469375 | 362.8* | 304.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.5 | 373.4* | 314.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.625 | 412.6* | 351.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.6875 | 432.2* | 369.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.75 | 451.9* | 386.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 0.875 | 491.1* | 419.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 1 | 530.3* | 450.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 1.125 | 569.5* | 480.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 1.25 | 608.8* | 509.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.25 | 1.5 | 687.2* | 565.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.01 | 200.4* | 157.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.040625 | 211.1* | 165.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.07125 | 221.7* | 173.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.101875 | 232.3* | 182.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.1325 | 242.9* | 192.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.163125 | 253.6* | 202.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.19375 | 264.2* | 212.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.224375 | 274.8* | 223.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.255 | 285.4* | 233.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.285625 | 296.1* | 244.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.31625 | 306.7* | 255.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.346875 | 317.3* | 265.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.3775 | 328.0* | 275.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.43875 | 349.2* | 296.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.469375 | 359.8* | 306.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.5 | 370.5* | 315.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.625 | 409.7* | 353.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.6875 | 429.3* | 370.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.75 | 448.9* | 387.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 0.875 | 488.2* | 421.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 1 | 527.4* | 452.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 1.125 | 566.7* | 482.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 1.25 | 605.9* | 511.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.3125 | 1.5 | 684.4* | 566.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.01 | 197.4* | 159.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.040625 | 208.1* | 167.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.07125 | 218.7* | 175.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.101875 | 229.3* | 184.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.1325 | 240.0* | 194.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.163125 | 250.6* | 204.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.19375 | 261.2* | 214.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.224375 | 271.9* | 225.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.255 | 282.5* | 235.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.285625 | 293.1* | 246.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.31625 | 303.8* | 256.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.346875 | 314.4* | 267.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.3775 | 325.0* | 277.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.43875 | 346.3* | 298.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.469375 | 356.9* | 307.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.5 | 367.5* | 317.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.625 | 406.8* | 354.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.6875 | 426.4* | 372.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.75 | 446.0* | 389.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 0.875 | 485.3* | 422.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 1 | 524.5* | 454.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 1.125 | 563.8* | 484.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 1.25 | 603.0* | 513.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.375 | 1.5 | 681.5* | 568.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.01 | 194.4* | 161.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.040625 | 205.1* | 169.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.07125 | 215.7* | 177.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.101875 | 226.3* | 186.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.1325 | 237.0* | 196.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.163125 | 247.6* | 206.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.19375 | 258.2* | 216.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.224375 | 268.9* | 227.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.255 | 279.5* | 237.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.285625 | 290.2* | 248.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.31625 | 300.8* | 258.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.346875 | 311.4* | 269.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.3775 | 322.1* | 279.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.43875 | 343.3* | 299.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.469375 | 354.0* | 309.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.5 | 364.6* | 319.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.625 | 403.9* | 356.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.6875 | 423.5* | 374.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.75 | 443.1* | 391.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 0.875 | 482.4* | 424.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 1 | 521.7* | 456.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 1.125 | 560.9* | 486.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 1.25 | 600.2* | 515.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.4375 | 1.5 | 678.7* | 570.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.01 | 191.4 | 163.0 | 159.0 | 145.0 | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.040625 | 202.1* | 171.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.07125 | 212.7* | 179.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.101875 | 223.3* | 188.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.1325 | 234.0* | 198.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.163125 | 244.6* | 208.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.19375 | 255.3* | 218.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.224375 | 265.9* | 229.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.255 | 276.6* | 239.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.285625 | 287.2* | 250.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.31625 | 297.8* | 260.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.346875 | 308.5* | 271.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.3775 | 319.1* | 281.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.43875 | 340.4* | 302.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.469375 | 351.1* | 311.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.5 | 361.7 | 321.0 | 316.5 | 302.5 | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.625 | 401.0* | 358.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.6875 | 420.6* | 376.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.75 | 440.2* | 393.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.875 | 479.5* | 426.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 1 | 518.8* | 458.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 1.125 | 558.0* | 488.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 1.25 | 597.3* | 517.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 1.5 | 675.8 | 572.5 | 566.5 | 551.0 | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.01 | -233.6 | -80.5 | -86.0 | -96.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.040625 | -240.7* | -90.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.07125 | -247.7* | -102.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.101875 | -254.8* | -113.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.1325 | -261.8* | -124.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.163125 | -268.9* | -135.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.19375 | -275.9* | -145.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.224375 | -283.0* | -154.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.255 | -290.0* | -162.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.285625 | -297.1* | -170.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.31625 | -304.2* | -177.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.346875 | -311.2* | -183.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.3775 | -318.3* | -190.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.43875 | -332.4* | -201.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.469375 | -339.4* | -206.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.5 | -346.5 | -211.5 | -219.5 | -235.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.625 | -354.2* | -228.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.6875 | -358.0* | -236.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.75 | -361.9* | -243.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.875 | -369.5* | -255.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 1 | -377.2* | -265.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 1.125 | -384.9* | -274.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 1.25 | -392.6* | -282.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 1.5 | -407.9 | -295.0 | -308.0 | -335.0 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.01 | -226.0* | -73.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.040625 | -233.1* | -83.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.07125 | -240.1* | -94.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.101875 | -247.1* | -105.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.1325 | -254.1* | -117.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.163125 | -261.1* | -128.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.19375 | -268.2* | -138.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.224375 | -275.2* | -147.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.255 | -282.2* | -155.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.285625 | -289.2* | -162.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.31625 | -296.2* | -169.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.346875 | -303.2* | -176.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.3775 | -310.3* | -181.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.43875 | -324.3* | -193.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.469375 | -331.3* | -198.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.5 | -338.3* | -203.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.625 | -346.0* | -220.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.6875 | -349.8* | -228.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.75 | -353.7* | -235.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 0.875 | -361.3* | -247.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 1 | -369.0* | -258.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 1.125 | -376.6* | -267.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 1.25 | -384.3* | -276.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.07125 | 1.5 | -399.6* | -288.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.01 | -218.5* | -72.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.040625 | -225.5* | -82.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.07125 | -232.5* | -94.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.101875 | -239.4* | -105.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.1325 | -246.4* | -116.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.163125 | -253.4* | -127.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.19375 | -260.4* | -137.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.224375 | -267.4* | -146.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.255 | -274.3* | -154.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.285625 | -281.3* | -161.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.31625 | -288.3* | -168.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.346875 | -295.3* | -174.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.3775 | -302.3* | -180.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.43875 | -316.2* | -191.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.469375 | -323.2* | -196.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.5 | -330.2* | -202.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.625 | -337.8* | -219.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.6875 | -341.6* | -226.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.75 | -345.5* | -233.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 0.875 | -353.1* | -246.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 1 | -360.7* | -256.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 1.125 | -368.4* | -266.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 1.25 | -376.0* | -273.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.1325 | 1.5 | -391.3* | -286.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.01 | -203.4* | -75.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.040625 | -210.3* | -85.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.07125 | -217.2* | -96.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.101875 | -224.1* | -107.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.1325 | -231.0* | -118.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.163125 | -237.9* | -129.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.19375 | -244.8* | -139.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.224375 | -251.7* | -148.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.255 | -258.6* | -156.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.285625 | -265.5* | -164.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.31625 | -272.4* | -170.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.346875 | -279.3* | -177.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.3775 | -286.2* | -182.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.43875 | -300.0* | -193.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.469375 | -306.9* | -198.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.5 | -313.9* | -203.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.625 | -321.5* | -221.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.6875 | -325.3* | -228.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.75 | -329.1* | -235.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 0.875 | -336.7* | -247.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 1 | -344.3* | -258.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 1.125 | -351.9* | -267.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 1.25 | -359.5* | -275.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.255 | 1.5 | -374.7* | -289.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.01 | -199.6* | -76.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.040625 | -206.5* | -86.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.07125 | -213.4* | -97.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.101875 | -220.3* | -108.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.1325 | -227.2* | -119.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.163125 | -234.0* | -130.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.19375 | -240.9* | -140.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.224375 | -247.8* | -149.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.255 | -254.7* | -157.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.285625 | -261.6* | -165.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.31625 | -268.5* | -171.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.346875 | -275.3* | -178.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.3775 | -282.2* | -183.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.43875 | -296.0* | -194.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.469375 | -302.9* | -200.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.5 | -309.8* | -204.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.625 | -317.4* | -221.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.6875 | -321.2* | -229.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.75 | -325.0* | -236.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 0.875 | -332.6* | -248.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 1 | -340.1* | -258.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 1.125 | -347.7* | -268.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 1.25 | -355.3* | -276.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.285625 | 1.5 | -370.5* | -290.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.01 | -195.8* | -77.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.040625 | -202.7* | -87.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.07125 | -209.6* | -98.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.101875 | -216.4* | -109.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.1325 | -223.3* | -120.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.163125 | -230.2* | -131.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.19375 | -237.0* | -141.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.224375 | -243.9* | -150.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.255 | -250.8* | -158.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.285625 | -257.6* | -166.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.31625 | -264.5* | -172.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.346875 | -271.4* | -179.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.3775 | -278.2* | -185.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.43875 | -292.0* | -195.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.469375 | -298.8* | -200.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.5 | -305.7* | -205.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.625 | -313.3* | -222.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.6875 | -317.1* | -230.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.75 | -320.9* | -237.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 0.875 | -328.4* | -249.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 1 | -336.0* | -259.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 1.125 | -343.6* | -269.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 1.25 | -351.2* | -277.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.31625 | 1.5 | -366.4* | -290.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.01 | -188.3* | -79.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.040625 | -195.1* | -90.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.07125 | -201.9* | -100.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.101875 | -208.8* | -111.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.1325 | -215.6* | -122.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.163125 | -222.4* | -133.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.19375 | -229.2* | -144.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.224375 | -236.1* | -153.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.255 | -242.9* | -161.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.285625 | -249.7* | -168.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.31625 | -256.6* | -175.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.346875 | -263.4* | -181.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.3775 | -270.2* | -187.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.43875 | -283.9* | -198.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.469375 | -290.7* | -203.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.5 | -297.5* | -208.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.625 | -305.1* | -225.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.6875 | -308.9* | -233.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.75 | -312.7* | -239.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 0.875 | -320.2* | -251.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 1 | -327.8* | -262.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 1.125 | -335.4* | -271.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 1.25 | -342.9* | -280.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.3775 | 1.5 | -358.1* | -293.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.01 | -173.2 | -85.5 | -89.0 | -94.0 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.040625 | -179.9* | -95.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.07125 | -186.7* | -106.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.101875 | -193.4* | -117.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.1325 | -200.2* | -128.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.163125 | -206.9* | -139.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.19375 | -213.7* | -149.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.224375 | -220.4* | -158.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.255 | -227.2* | -167.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.285625 | -233.9* | -174.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.31625 | -240.7* | -181.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.346875 | -247.4* | -187.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.3775 | -254.2* | -193.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.43875 | -267.7* | -204.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.469375 | -274.5* | -209.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.5 | -281.2 | -214.0 | -219.5 | -226.0 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.625 | -288.7* | -231.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.6875 | -292.5* | -238.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.75 | -296.3* | -245.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.875 | -303.8* | -257.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 1 | -311.3* | -267.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 1.125 | -318.8* | -277.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 1.25 | -326.4* | -285.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 1.5 | -341.4 | -298.5 | -309.0 | -319.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.01 | -169.2* | -92.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.040625 | -175.9* | -102.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.07125 | -182.7* | -113.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.101875 | -189.4* | -124.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.1325 | -196.2* | -135.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.163125 | -202.9* | -145.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.19375 | -209.7* | -156.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.224375 | -216.4* | -165.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.255 | -223.2* | -174.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.285625 | -229.9* | -181.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.31625 | -236.7* | -188.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.346875 | -243.4* | -194.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.3775 | -250.2* | -200.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.43875 | -263.7* | -211.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.469375 | -270.4* | -215.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.5 | -277.2* | -220.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.625 | -284.7* | -237.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.6875 | -288.4* | -245.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.75 | -292.2* | -252.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 0.875 | -299.7* | -264.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 1 | -307.2* | -274.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 1.125 | -314.7* | -284.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 1.25 | -322.2* | -292.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.625 | 1.5 | -337.3* | -305.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.01 | -167.2* | -95.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.040625 | -173.9* | -105.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.07125 | -180.7* | -116.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.101875 | -187.4* | -127.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.1325 | -194.2* | -138.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.163125 | -200.9* | -149.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.19375 | -207.7* | -159.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.224375 | -214.4* | -168.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.255 | -221.2* | -177.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.285625 | -227.9* | -185.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.31625 | -234.7* | -191.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.346875 | -241.4* | -198.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.3775 | -248.2* | -203.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.43875 | -261.7* | -214.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.469375 | -268.4* | -219.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.5 | -275.2* | -224.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.625 | -282.7* | -241.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.6875 | -286.4* | -248.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.75 | -290.2* | -255.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 0.875 | -297.7* | -267.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 1 | -305.2* | -277.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 1.125 | -312.7* | -287.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 1.25 | -320.2* | -295.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.6875 | 1.5 | -335.2* | -309.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.01 | -165.1* | -99.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.040625 | -171.9* | -109.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.07125 | -178.6* | -120.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.101875 | -185.4* | -131.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.1325 | -192.1* | -142.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.163125 | -198.9* | -152.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.19375 | -205.7* | -163.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.224375 | -212.4* | -172.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.255 | -219.2* | -181.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.285625 | -225.9* | -189.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.31625 | -232.7* | -195.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.346875 | -239.4* | -201.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.3775 | -246.2* | -207.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.43875 | -259.7* | -218.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.469375 | -266.4* | -223.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.5 | -273.2* | -227.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.625 | -280.7* | -245.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.6875 | -284.4* | -252.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.75 | -288.1* | -259.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 0.875 | -295.6* | -271.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 1 | -303.1* | -281.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 1.125 | -310.6* | -291.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 1.25 | -318.1* | -299.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.75 | 1.5 | -333.1* | -312.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.01 | -163.1* | -103.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.040625 | -169.9* | -113.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.07125 | -176.6* | -124.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.101875 | -183.4* | -135.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.1325 | -190.1* | -145.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.163125 | -196.9* | -156.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.19375 | -203.6* | -166.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.224375 | -210.4* | -176.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.255 | -217.1* | -185.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.285625 | -223.9* | -192.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.31625 | -230.6* | -199.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.346875 | -237.4* | -205.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.3775 | -244.2* | -211.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.43875 | -257.7* | -222.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.469375 | -264.4* | -227.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.5 | -271.2* | -231.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.625 | -278.6* | -248.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.6875 | -282.4* | -256.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.75 | -286.1* | -263.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 0.875 | -293.6* | -275.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 1 | -301.1* | -285.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 1.125 | -308.6* | -294.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 1.25 | -316.0* | -303.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.8125 | 1.5 | -331.0* | -316.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.01 | -161.1* | -106.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.040625 | -167.9* | -117.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.07125 | -174.6* | -128.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.101875 | -181.4* | -139.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.1325 | -188.1* | -149.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.163125 | -194.9* | -160.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.19375 | -201.6* | -170.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.224375 | -208.4* | -180.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.255 | -215.1* | -188.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.285625 | -221.9* | -196.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.31625 | -228.6* | -203.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.346875 | -235.4* | -209.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.3775 | -242.1* | -215.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.43875 | -255.6* | -226.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.469375 | -262.4* | -231.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.5 | -269.1* | -235.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.625 | -276.6* | -252.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.6875 | -280.4* | -260.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.75 | -284.1* | -266.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 0.875 | -291.6* | -278.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 1 | -299.0* | -289.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 1.125 | -306.5* | -298.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 1.25 | -314.0* | -306.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.875 | 1.5 | -328.9* | -320.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.01 | -159.1* | -110.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.040625 | -165.9* | -121.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.07125 | -172.6* | -132.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.101875 | -179.4* | -143.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.1325 | -186.1* | -153.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.163125 | -192.9* | -164.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.19375 | -199.6* | -174.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.224375 | -206.4* | -184.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.255 | -213.1* | -192.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.285625 | -219.9* | -200.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.31625 | -226.6* | -207.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.346875 | -233.4* | -213.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.3775 | -240.1* | -219.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.43875 | -253.6* | -230.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.469375 | -260.4* | -235.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.5 | -267.1* | -239.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.625 | -274.6* | -256.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.6875 | -278.3* | -264.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.75 | -282.1* | -271.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 0.875 | -289.5* | -283.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 1 | -297.0* | -293.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 1.125 | -304.4* | -302.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 1.25 | -311.9* | -311.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.9375 | 1.5 | -326.8* | -324.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.01 | -157.1* | -114.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.040625 | -163.9* | -125.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.07125 | -170.6* | -136.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.101875 | -177.4* | -146.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.1325 | -184.1* | -157.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.163125 | -190.9* | -168.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.19375 | -197.6* | -178.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.224375 | -204.4* | -188.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.255 | -211.1* | -196.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.285625 | -217.9* | -204.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.31625 | -224.6* | -211.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.346875 | -231.4* | -218.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.3775 | -238.1* | -223.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.43875 | -251.6* | -234.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.469375 | -258.4* | -239.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.5 | -265.1* | -244.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.625 | -272.6* | -260.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.6875 | -276.3* | -268.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.75 | -280.0* | -275.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 0.875 | -287.5* | -286.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 1 | -294.9* | -297.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 1.125 | -302.4* | -306.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 1.25 | -309.8* | -314.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1 | 1.5 | -324.7* | -328.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.01 | -155.1* | -118.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.040625 | -161.8* | -129.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.07125 | -168.6* | -140.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.101875 | -175.4* | -151.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.1325 | -182.1* | -161.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.163125 | -188.9* | -172.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.19375 | -195.6* | -182.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.224375 | -202.4* | -192.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.255 | -209.1* | -200.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.285625 | -215.9* | -208.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.31625 | -222.6* | -216.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.346875 | -229.4* | -222.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.3775 | -236.1* | -228.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.43875 | -249.6* | -238.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.469375 | -256.4* | -243.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.5 | -263.1* | -248.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.625 | -270.6* | -265.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.6875 | -274.3* | -272.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.75 | -278.0* | -279.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 0.875 | -285.4* | -291.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 1 | -292.9* | -301.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 1.125 | -300.3* | -311.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 1.25 | -307.8* | -319.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.0625 | 1.5 | -322.7* | -332.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.01 | -153.1* | -123.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.040625 | -159.8* | -133.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.07125 | -166.6* | -144.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.101875 | -173.3* | -155.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.1325 | -180.1* | -165.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.163125 | -186.8* | -176.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.19375 | -193.6* | -186.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.224375 | -200.3* | -196.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.255 | -207.1* | -205.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.285625 | -213.9* | -213.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.31625 | -220.6* | -220.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.346875 | -227.4* | -226.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.3775 | -234.1* | -232.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.43875 | -247.6* | -242.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.469375 | -254.4* | -247.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.5 | -261.1* | -252.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.625 | -268.5* | -269.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.6875 | -272.3* | -276.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.75 | -276.0* | -283.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 0.875 | -283.4* | -295.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 1 | -290.8* | -305.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 1.125 | -298.3* | -315.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 1.25 | -305.7* | -323.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.125 | 1.5 | -320.6* | -336.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.01 | -151.1* | -127.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.040625 | -157.8* | -137.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.07125 | -164.6* | -148.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.101875 | -171.3* | -159.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.1325 | -178.1* | -170.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.163125 | -184.8* | -180.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.19375 | -191.6* | -190.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.224375 | -198.3* | -200.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.255 | -205.1* | -209.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.285625 | -211.8* | -217.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.31625 | -218.6* | -224.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.346875 | -225.3* | -231.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.3775 | -232.1* | -236.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.43875 | -245.6* | -247.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.469375 | -252.4* | -252.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.5 | -259.1* | -256.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.625 | -266.5* | -273.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.6875 | -270.2* | -280.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.75 | -273.9* | -287.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 0.875 | -281.4* | -299.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 1 | -288.8* | -310.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 1.125 | -296.2* | -319.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 1.25 | -303.6* | -327.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.1875 | 1.5 | -318.5* | -340.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.01 | -149.1* | -131.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.040625 | -155.8* | -141.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.07125 | -162.6* | -152.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.101875 | -169.3* | -163.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.1325 | -176.1* | -174.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.163125 | -182.8* | -185.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.19375 | -189.6* | -195.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.224375 | -196.3* | -204.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.255 | -203.1* | -213.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.285625 | -209.8* | -221.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.31625 | -216.6* | -229.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.346875 | -223.3* | -235.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.3775 | -230.1* | -241.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.43875 | -243.6* | -251.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.469375 | -250.3* | -256.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.5 | -257.1* | -261.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.625 | -264.5* | -278.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.6875 | -268.2* | -285.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.75 | -271.9* | -292.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 0.875 | -279.3* | -303.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 1 | -286.7* | -314.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 1.125 | -294.2* | -323.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 1.25 | -301.6* | -332.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.25 | 1.5 | -316.4* | -345.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.01 | -147.1* | -135.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.040625 | -153.8* | -146.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.07125 | -160.6* | -157.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.101875 | -167.3* | -167.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.1325 | -174.1* | -178.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.163125 | -180.8* | -189.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.19375 | -187.6* | -199.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.224375 | -194.3* | -209.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.255 | -201.1* | -218.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.285625 | -207.8* | -226.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.31625 | -214.6* | -233.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.346875 | -221.3* | -239.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.3775 | -228.1* | -245.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.43875 | -241.6* | -256.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.469375 | -248.3* | -260.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.5 | -255.1* | -265.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.625 | -262.5* | -282.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.6875 | -266.2* | -289.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.75 | -269.9* | -296.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 0.875 | -277.3* | -308.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 1 | -284.7* | -318.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 1.125 | -292.1* | -328.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 1.25 | -299.5* | -336.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.3125 | 1.5 | -314.3* | -349.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.01 | -145.1* | -140.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.040625 | -151.8* | -150.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.07125 | -158.6* | -161.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.101875 | -165.3* | -172.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.1325 | -172.1* | -183.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.163125 | -178.8* | -193.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.19375 | -185.6* | -204.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.224375 | -192.3* | -213.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.255 | -199.1* | -222.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.285625 | -205.8* | -230.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.31625 | -212.6* | -238.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.346875 | -219.3* | -244.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.3775 | -226.1* | -250.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.43875 | -239.6* | -260.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.469375 | -246.3* | -265.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.5 | -253.1* | -270.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.625 | -260.5* | -287.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.6875 | -264.2* | -294.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.75 | -267.9* | -301.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 0.875 | -275.3* | -313.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 1 | -282.7* | -323.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 1.125 | -290.0* | -332.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 1.25 | -297.4* | -340.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.375 | 1.5 | -312.2* | -354.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.01 | -143.0* | -144.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.040625 | -149.8* | -154.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.07125 | -156.5* | -165.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.101875 | -163.3* | -176.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.1325 | -170.0* | -187.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.163125 | -176.8* | -198.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.19375 | -183.6* | -208.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.224375 | -190.3* | -218.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.255 | -197.1* | -227.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.285625 | -203.8* | -235.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.31625 | -210.6* | -242.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.346875 | -217.3* | -249.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.3775 | -224.1* | -254.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.43875 | -237.6* | -265.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.469375 | -244.3* | -270.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.5 | -251.1* | -274.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.625 | -258.5* | -291.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.6875 | -262.1* | -299.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.75 | -265.8* | -305.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 0.875 | -273.2* | -317.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 1 | -280.6* | -328.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 1.125 | -288.0* | -337.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 1.25 | -295.4* | -345.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.4375 | 1.5 | -310.1* | -358.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.01 | -141.0 | -149.0 | -150.5 | -155.0 | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.040625 | -147.8* | -159.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.07125 | -154.5* | -170.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.101875 | -161.3* | -181.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.1325 | -168.0* | -192.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.163125 | -174.8* | -202.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.19375 | -181.5* | -212.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.224375 | -188.3* | -222.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.255 | -195.0* | -231.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.285625 | -201.8* | -239.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.31625 | -208.5* | -247.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.346875 | -215.3* | -253.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.3775 | -222.1* | -259.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.43875 | -235.6* | -269.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.469375 | -242.3* | -274.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.5 | -249.1 | -279.5 | -281.5 | -286.5 | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.625 | -256.4* | -296.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.6875 | -260.1* | -303.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.75 | -263.8* | -310.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.875 | -271.2* | -322.0 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 1 | -278.6* | -332.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 1.125 | -285.9* | -341.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 1.25 | -293.3* | -349.5 | - | - | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 1.5 | -308.1 | -363.0 | -367.5 | -375.0 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.01 | 0.01 | 370.7 | 132.5 | 137.5 | 115.5 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.01 | 0.07125 | 383.7* | 154.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.01 | 0.1325 | 396.7* | 177.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.01 | 0.255 | 422.8* | 220.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.01 | 0.3775 | 448.9* | 253.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.01 | 0.5 | 475.0 | 280.5 | 288.0 | 262.0 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.01 | 0.75 | 488.5* | 322.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.01 | 1 | 502.1* | 354.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.01 | 1.5 | 529.1 | 397.5 | 411.5 | 377.5 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.07125 | 0.01 | 358.8* | 116.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.07125 | 0.07125 | 371.9* | 137.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.07125 | 0.1325 | 384.9* | 160.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.07125 | 0.255 | 411.0* | 204.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.07125 | 0.3775 | 437.1* | 237.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.07125 | 0.5 | 463.2* | 264.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.07125 | 0.75 | 476.7* | 306.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.07125 | 1 | 490.2* | 337.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.07125 | 1.5 | 517.3* | 379.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.1325 | 0.01 | 347.0* | 110.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.1325 | 0.07125 | 360.0* | 132.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.1325 | 0.1325 | 373.1* | 155.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.1325 | 0.255 | 399.2* | 198.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.1325 | 0.3775 | 425.3* | 231.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.1325 | 0.5 | 451.4* | 257.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.1325 | 0.75 | 464.9* | 298.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.1325 | 1 | 478.4* | 329.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.1325 | 1.5 | 505.5* | 371.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.255 | 0.01 | 323.4* | 109.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.255 | 0.07125 | 336.4* | 131.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.255 | 0.1325 | 349.4* | 153.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.255 | 0.255 | 375.5* | 196.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.255 | 0.3775 | 401.6* | 227.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.255 | 0.5 | 427.7* | 253.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.255 | 0.75 | 441.2* | 293.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.255 | 1 | 454.8* | 323.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.255 | 1.5 | 481.8* | 364.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.5 | 0.01 | 276.1 | 117.0 | 109.0 | 102.5 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.5 | 0.07125 | 289.1* | 138.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.5 | 0.1325 | 302.1* | 160.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.5 | 0.255 | 328.2* | 202.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.5 | 0.3775 | 354.3* | 233.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.5 | 0.5 | 380.4 | 257.5 | 250.5 | 241.5 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.5 | 0.75 | 393.9* | 296.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.5 | 1 | 407.5* | 325.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.5 | 1.5 | 434.5 | 365.0 | 361.5 | 346.5 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.75 | 0.01 | 264.7* | 128.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.75 | 0.07125 | 277.7* | 149.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.75 | 0.1325 | 290.8* | 171.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.75 | 0.255 | 316.8* | 212.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.75 | 0.3775 | 342.9* | 243.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.75 | 0.5 | 369.0* | 267.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.75 | 0.75 | 382.6* | 305.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.75 | 1 | 396.1* | 333.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.75 | 1.5 | 423.1* | 372.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1 | 0.01 | 253.3* | 141.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1 | 0.07125 | 266.3* | 162.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1 | 0.1325 | 279.4* | 184.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1 | 0.255 | 305.5* | 225.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1 | 0.3775 | 331.5* | 256.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1 | 0.5 | 357.6* | 280.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1 | 0.75 | 371.2* | 317.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1 | 1 | 384.7* | 344.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1 | 1.5 | 411.7* | 383.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1.5 | 0.01 | 230.5 | 172.0 | 164.0 | 160.0 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1.5 | 0.07125 | 243.5* | 193.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1.5 | 0.1325 | 256.6* | 215.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1.5 | 0.255 | 282.7* | 256.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1.5 | 0.3775 | 308.8* | 287.5 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1.5 | 0.5 | 334.8 | 310.5 | 302.5 | 297.5 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1.5 | 0.75 | 348.4* | 346.0 | - | - | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1.5 | 1 | 361.9* | 373.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | setup rise | 1.5 | 1.5 | 389.0 | 410.0 | 403.5 | 396.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.01 | 0.01 | -215.3 | -129.0 | -122.5 | -156.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.01 | 0.07125 | -236.4* | -145.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.01 | 0.1325 | -257.6* | -163.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.01 | 0.255 | -299.8* | -204.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.01 | 0.3775 | -342.1* | -243.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.01 | 0.5 | -384.3 | -278.0 | -267.0 | -308.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.01 | 0.75 | -453.7* | -343.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.01 | 1 | -523.1* | -400.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.01 | 1.5 | -661.9 | -502.5 | -474.0 | -541.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.07125 | 0.01 | -206.7* | -112.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.07125 | 0.07125 | -227.8* | -128.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.07125 | 0.1325 | -248.9* | -146.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.07125 | 0.255 | -291.2* | -187.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.07125 | 0.3775 | -333.5* | -228.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.07125 | 0.5 | -375.7* | -264.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.07125 | 0.75 | -445.7* | -330.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.07125 | 1 | -515.6* | -389.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.07125 | 1.5 | -655.5* | -495.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.1325 | 0.01 | -198.0* | -99.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.1325 | 0.07125 | -219.2* | -115.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.1325 | 0.1325 | -240.3* | -133.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.1325 | 0.255 | -282.6* | -175.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.1325 | 0.3775 | -324.8* | -217.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.1325 | 0.5 | -367.1* | -254.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.1325 | 0.75 | -437.6* | -320.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.1325 | 1 | -508.1* | -381.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.1325 | 1.5 | -649.2* | -488.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.255 | 0.01 | -180.8* | -78.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.255 | 0.07125 | -201.9* | -93.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.255 | 0.1325 | -223.1* | -113.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.255 | 0.255 | -265.3* | -156.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.255 | 0.3775 | -307.6* | -200.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.255 | 0.5 | -349.9* | -238.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.255 | 0.75 | -421.5* | -306.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.255 | 1 | -493.2* | -367.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.255 | 1.5 | -636.5* | -476.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.5 | 0.01 | -146.3 | -55.0 | -85.5 | -109.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.5 | 0.07125 | -167.5* | -71.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.5 | 0.1325 | -188.6* | -90.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.5 | 0.255 | -230.9* | -133.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.5 | 0.3775 | -273.1* | -179.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.5 | 0.5 | -315.4 | -218.5 | -238.5 | -264.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.5 | 0.75 | -389.3* | -290.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.5 | 1 | -463.3* | -352.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.5 | 1.5 | -611.2 | -463.5 | -472.0 | -506.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.75 | 0.01 | -137.1* | -46.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.75 | 0.07125 | -158.2* | -62.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.75 | 0.1325 | -179.3* | -80.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.75 | 0.255 | -221.6* | -125.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.75 | 0.3775 | -263.9* | -171.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.75 | 0.5 | -306.1* | -209.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.75 | 0.75 | -380.5* | -282.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.75 | 1 | -454.8* | -347.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.75 | 1.5 | -603.5* | -459.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 1 | 0.01 | -127.8* | -42.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 1 | 0.07125 | -148.9* | -56.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 1 | 0.1325 | -170.1* | -77.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 1 | 0.255 | -212.3* | -121.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 1 | 0.3775 | -254.6* | -167.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 1 | 0.5 | -296.9* | -207.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 1 | 0.75 | -371.6* | -280.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 1 | 1 | -446.3* | -345.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 1 | 1.5 | -595.7* | -459.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 1.5 | 0.01 | -109.3 | -35.0 | -99.0 | -121.0 | weste-harris, pushout |
| SCE | D=0 SCD=1, Q rise | hold fall | 1.5 | 0.07125 | -130.4* | -53.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 1.5 | 0.1325 | -151.6* | -69.0 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 1.5 | 0.255 | -193.8* | -111.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 1.5 | 0.3775 | -236.1* | -161.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 1.5 | 0.5 | -278.4 | -203.5 | -253.0 | -276.0 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q rise | hold fall | 1.5 | 0.75 | -353.8* | -282.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 1.5 | 1 | -429.3* | -348.5 | - | - | weste-harris |
| SCE | D=0 SCD=1, Q rise | hold fall | 1.5 | 1.5 | -580.3 | -466.5 | -491.5 | -519.5 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.01 | 0.01 | 370.7 | 216.0 | 210.5 | 194.5 | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.01 | 0.07125 | 383.7* | 235.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.01 | 0.1325 | 396.7* | 244.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.01 | 0.255 | 422.8* | 256.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.01 | 0.3775 | 448.9* | 261.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.01 | 0.5 | 475.0 | 263.5 | 258.0 | 242.0 | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.01 | 0.75 | 488.5* | 264.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.01 | 1 | 502.1* | 260.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.01 | 1.5 | 529.1 | 245.5 | 240.0 | 223.5 | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.07125 | 0.01 | 358.8* | 195.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.07125 | 0.07125 | 371.9* | 214.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.07125 | 0.1325 | 384.9* | 224.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.07125 | 0.255 | 411.0* | 235.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.07125 | 0.3775 | 437.1* | 240.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.07125 | 0.5 | 463.2* | 243.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.07125 | 0.75 | 476.7* | 243.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.07125 | 1 | 490.2* | 239.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.07125 | 1.5 | 517.3* | 224.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.1325 | 0.01 | 347.0* | 186.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.1325 | 0.07125 | 360.0* | 205.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.1325 | 0.1325 | 373.1* | 214.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.1325 | 0.255 | 399.2* | 226.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.1325 | 0.3775 | 425.3* | 231.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.1325 | 0.5 | 451.4* | 233.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.1325 | 0.75 | 464.9* | 234.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.1325 | 1 | 478.4* | 230.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.1325 | 1.5 | 505.5* | 215.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.255 | 0.01 | 323.4* | 176.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.255 | 0.07125 | 336.4* | 195.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.255 | 0.1325 | 349.4* | 204.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.255 | 0.255 | 375.5* | 215.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.255 | 0.3775 | 401.6* | 220.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.255 | 0.5 | 427.7* | 223.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.255 | 0.75 | 441.2* | 223.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.255 | 1 | 454.8* | 219.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.255 | 1.5 | 481.8* | 204.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.5 | 0.01 | 276.1 | 166.5 | 159.0 | 148.0 | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.5 | 0.07125 | 289.1* | 185.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.5 | 0.1325 | 302.1* | 194.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.5 | 0.255 | 328.2* | 205.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.5 | 0.3775 | 354.3* | 210.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.5 | 0.5 | 380.4 | 212.5 | 205.5 | 194.0 | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.5 | 0.75 | 393.9* | 212.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.5 | 1 | 407.5* | 209.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.5 | 1.5 | 434.5 | 194.0 | 187.0 | 175.5 | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.75 | 0.01 | 264.7* | 164.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.75 | 0.07125 | 277.7* | 183.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.75 | 0.1325 | 290.8* | 192.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.75 | 0.255 | 316.8* | 202.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.75 | 0.3775 | 342.9* | 207.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.75 | 0.5 | 369.0* | 209.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.75 | 0.75 | 382.6* | 210.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.75 | 1 | 396.1* | 206.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.75 | 1.5 | 423.1* | 191.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1 | 0.01 | 253.3* | 165.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1 | 0.07125 | 266.3* | 185.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1 | 0.1325 | 279.4* | 194.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1 | 0.255 | 305.5* | 204.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1 | 0.3775 | 331.5* | 209.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1 | 0.5 | 357.6* | 211.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1 | 0.75 | 371.2* | 212.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1 | 1 | 384.7* | 208.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1 | 1.5 | 411.7* | 193.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1.5 | 0.01 | 230.5 | 178.0 | 173.0 | 159.5 | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1.5 | 0.07125 | 243.5* | 197.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1.5 | 0.1325 | 256.6* | 206.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1.5 | 0.255 | 282.7* | 217.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1.5 | 0.3775 | 308.8* | 222.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1.5 | 0.5 | 334.8 | 224.5 | 220.0 | 206.0 | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1.5 | 0.75 | 348.4* | 224.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1.5 | 1 | 361.9* | 221.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1.5 | 1.5 | 389.0 | 206.0 | 201.5 | 188.0 | none |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.01 | 0.01 | -215.3 | -79.5 | -82.5 | -89.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.01 | 0.07125 | -236.4* | -107.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.01 | 0.1325 | -257.6* | -132.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.01 | 0.255 | -299.8* | -172.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.01 | 0.3775 | -342.1* | -205.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.01 | 0.5 | -384.3 | -234.0 | -237.0 | -243.5 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.01 | 0.75 | -453.7* | -284.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.01 | 1 | -523.1* | -329.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.01 | 1.5 | -661.9 | -409.0 | -413.0 | -420.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.07125 | 0.01 | -206.7* | -70.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.07125 | 0.07125 | -227.8* | -97.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.07125 | 0.1325 | -248.9* | -123.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.07125 | 0.255 | -291.2* | -163.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.07125 | 0.3775 | -333.5* | -196.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.07125 | 0.5 | -375.7* | -224.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.07125 | 0.75 | -445.7* | -275.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.07125 | 1 | -515.6* | -320.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.07125 | 1.5 | -655.5* | -400.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.1325 | 0.01 | -198.0* | -67.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.1325 | 0.07125 | -219.2* | -94.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.1325 | 0.1325 | -240.3* | -120.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.1325 | 0.255 | -282.6* | -160.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.1325 | 0.3775 | -324.8* | -193.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.1325 | 0.5 | -367.1* | -222.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.1325 | 0.75 | -437.6* | -272.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.1325 | 1 | -508.1* | -317.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.1325 | 1.5 | -649.2* | -397.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.255 | 0.01 | -180.8* | -67.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.255 | 0.07125 | -201.9* | -94.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.255 | 0.1325 | -223.1* | -120.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.255 | 0.255 | -265.3* | -160.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.255 | 0.3775 | -307.6* | -193.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.255 | 0.5 | -349.9* | -221.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.255 | 0.75 | -421.5* | -272.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.255 | 1 | -493.2* | -317.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.255 | 1.5 | -636.5* | -397.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.5 | 0.01 | -146.3 | -73.5 | -77.0 | -81.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.5 | 0.07125 | -167.5* | -101.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.5 | 0.1325 | -188.6* | -127.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.5 | 0.255 | -230.9* | -167.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.5 | 0.3775 | -273.1* | -199.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.5 | 0.5 | -315.4 | -228.0 | -231.5 | -236.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.5 | 0.75 | -389.3* | -279.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.5 | 1 | -463.3* | -323.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.5 | 1.5 | -611.2 | -404.5 | -408.0 | -412.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.75 | 0.01 | -137.1* | -85.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.75 | 0.07125 | -158.2* | -112.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.75 | 0.1325 | -179.3* | -138.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.75 | 0.255 | -221.6* | -178.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.75 | 0.3775 | -263.9* | -211.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.75 | 0.5 | -306.1* | -239.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.75 | 0.75 | -380.5* | -290.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.75 | 1 | -454.8* | -335.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.75 | 1.5 | -603.5* | -416.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 1 | 0.01 | -127.8* | -99.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 1 | 0.07125 | -148.9* | -126.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 1 | 0.1325 | -170.1* | -152.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 1 | 0.255 | -212.3* | -192.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 1 | 0.3775 | -254.6* | -225.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 1 | 0.5 | -296.9* | -253.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 1 | 0.75 | -371.6* | -304.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 1 | 1 | -446.3* | -349.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 1 | 1.5 | -595.7* | -430.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 1.5 | 0.01 | -109.3 | -131.5 | -133.0 | -137.0 | none |
| SCE | D=1 SCD=0, Q fall | hold fall | 1.5 | 0.07125 | -130.4* | -159.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | hold fall | 1.5 | 0.1325 | -151.6* | -184.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | hold fall | 1.5 | 0.255 | -193.8* | -224.5 | - | - | none |
| SCE | D=1 SCD=0, Q fall | hold fall | 1.5 | 0.3775 | -236.1* | -257.0 | - | - | none |
| SCE | D=1 SCD=0, Q fall | hold fall | 1.5 | 0.5 | -278.4 | -285.5 | -287.0 | -291.0 | none |
| SCE | D=1 SCD=0, Q fall | hold fall | 1.5 | 0.75 | -353.8* | -336.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 1.5 | 1 | -429.3* | -381.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q fall | hold fall | 1.5 | 1.5 | -580.3 | -462.0 | -463.5 | -467.5 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.01 | 335.3 | 113.5 | 114.5 | 99.0 | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.040625 | 345.8* | 126.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.07125 | 356.4* | 141.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.101875 | 367.0* | 154.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.1325 | 377.5* | 167.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.163125 | 388.1* | 178.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.19375 | 398.6* | 188.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.224375 | 409.2* | 198.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.255 | 419.8* | 207.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.285625 | 430.3* | 216.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.31625 | 440.9* | 224.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.346875 | 451.5* | 232.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.3775 | 462.0* | 240.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.43875 | 483.2* | 255.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.469375 | 493.7* | 262.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.5 | 504.3 | 269.0 | 270.5 | 254.5 | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.625 | 543.0* | 295.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.6875 | 562.3* | 308.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.75 | 581.6* | 320.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.875 | 620.3* | 343.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 1 | 658.9* | 366.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 1.125 | 697.6* | 387.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 1.25 | 736.2* | 408.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 1.5 | 813.6 | 447.5 | 448.5 | 432.5 | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.01 | 323.3* | 98.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.040625 | 333.8* | 111.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.07125 | 344.4* | 125.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.101875 | 355.0* | 139.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.1325 | 365.5* | 151.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.163125 | 376.1* | 162.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.19375 | 386.7* | 173.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.224375 | 397.2* | 183.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.255 | 407.8* | 192.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.285625 | 418.4* | 201.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.31625 | 428.9* | 209.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.346875 | 439.5* | 217.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.3775 | 450.1* | 225.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.43875 | 471.2* | 240.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.469375 | 481.8* | 247.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.5 | 492.3* | 253.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.625 | 531.0* | 280.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.6875 | 550.4* | 293.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.75 | 569.8* | 305.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 0.875 | 608.5* | 328.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 1 | 647.2* | 350.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 1.125 | 685.9* | 371.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 1.25 | 724.6* | 392.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.07125 | 1.5 | 802.0* | 431.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.01 | 311.3* | 94.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.040625 | 321.9* | 107.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.07125 | 332.4* | 121.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.101875 | 343.0* | 135.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.1325 | 353.6* | 147.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.163125 | 364.1* | 159.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.19375 | 374.7* | 169.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.224375 | 385.3* | 179.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.255 | 395.8* | 188.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.285625 | 406.4* | 197.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.31625 | 417.0* | 205.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.346875 | 427.5* | 213.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.3775 | 438.1* | 221.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.43875 | 459.2* | 235.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.469375 | 469.8* | 243.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.5 | 480.4* | 249.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.625 | 519.1* | 276.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.6875 | 538.5* | 289.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.75 | 557.9* | 301.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 0.875 | 596.7* | 324.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 1 | 635.4* | 346.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 1.125 | 674.2* | 367.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 1.25 | 713.0* | 388.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.1325 | 1.5 | 790.5* | 427.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.01 | 287.3* | 93.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.040625 | 297.9* | 106.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.07125 | 308.5* | 121.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.101875 | 319.0* | 134.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.1325 | 329.6* | 147.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.163125 | 340.2* | 158.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.19375 | 350.7* | 168.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.224375 | 361.3* | 178.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.255 | 371.9* | 187.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.285625 | 382.4* | 196.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.31625 | 393.0* | 204.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.346875 | 403.6* | 212.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.3775 | 414.1* | 220.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.43875 | 435.3* | 235.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.469375 | 445.8* | 242.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.5 | 456.4* | 249.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.625 | 495.3* | 275.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.6875 | 514.7* | 288.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.75 | 534.2* | 300.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 0.875 | 573.1* | 323.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 1 | 611.9* | 345.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 1.125 | 650.8* | 366.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 1.25 | 689.7* | 387.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.255 | 1.5 | 767.5* | 426.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.01 | 281.4* | 94.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.040625 | 291.9* | 107.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.07125 | 302.5* | 121.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.101875 | 313.1* | 135.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.1325 | 323.6* | 147.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.163125 | 334.2* | 158.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.19375 | 344.8* | 169.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.224375 | 355.3* | 178.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.255 | 365.9* | 187.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.285625 | 376.5* | 196.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.31625 | 387.0* | 204.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.346875 | 397.6* | 213.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.3775 | 408.1* | 220.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.43875 | 429.3* | 235.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.469375 | 439.8* | 242.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.5 | 450.4* | 249.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.625 | 489.3* | 276.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.6875 | 508.8* | 288.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.75 | 528.2* | 300.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 0.875 | 567.2* | 323.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 1 | 606.1* | 345.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 1.125 | 645.0* | 367.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 1.25 | 683.9* | 387.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.285625 | 1.5 | 761.7* | 426.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.01 | 275.4* | 94.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.040625 | 285.9* | 107.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.07125 | 296.5* | 122.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.101875 | 307.1* | 135.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.1325 | 317.6* | 147.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.163125 | 328.2* | 159.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.19375 | 338.8* | 169.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.224375 | 349.3* | 179.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.255 | 359.9* | 188.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.285625 | 370.5* | 197.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.31625 | 381.0* | 205.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.346875 | 391.6* | 213.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.3775 | 402.2* | 221.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.43875 | 423.3* | 236.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.469375 | 433.9* | 243.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.5 | 444.4* | 249.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.625 | 483.4* | 276.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.6875 | 502.8* | 289.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.75 | 522.3* | 301.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 0.875 | 561.3* | 324.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 1 | 600.2* | 346.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 1.125 | 639.1* | 367.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 1.25 | 678.1* | 388.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.31625 | 1.5 | 756.0* | 427.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.01 | 263.4* | 95.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.040625 | 274.0* | 109.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.07125 | 284.5* | 123.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.101875 | 295.1* | 136.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.1325 | 305.7* | 149.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.163125 | 316.2* | 160.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.19375 | 326.8* | 170.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.224375 | 337.4* | 180.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.255 | 347.9* | 189.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.285625 | 358.5* | 198.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.31625 | 369.1* | 206.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.346875 | 379.6* | 214.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.3775 | 390.2* | 222.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.43875 | 411.3* | 237.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.469375 | 421.9* | 244.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.5 | 432.4* | 251.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.625 | 471.4* | 277.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.6875 | 490.9* | 290.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.75 | 510.4* | 302.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 0.875 | 549.4* | 325.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 1 | 588.4* | 347.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 1.125 | 627.4* | 368.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 1.25 | 666.4* | 389.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.3775 | 1.5 | 744.4* | 428.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.01 | 239.4 | 99.0 | 90.5 | 85.5 | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.040625 | 250.0* | 112.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.07125 | 260.6* | 126.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.101875 | 271.1* | 140.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.1325 | 281.7* | 152.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.163125 | 292.3* | 163.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.19375 | 302.8* | 174.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.224375 | 313.4* | 183.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.255 | 324.0* | 193.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.285625 | 334.5* | 201.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.31625 | 345.1* | 210.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.346875 | 355.7* | 218.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.3775 | 366.2* | 225.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.43875 | 387.4* | 240.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.469375 | 397.9* | 247.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.5 | 408.5 | 254.5 | 246.0 | 240.5 | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.625 | 447.6* | 281.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.6875 | 467.2* | 293.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.75 | 486.7* | 305.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.875 | 525.8* | 328.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 1 | 564.9* | 351.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 1.125 | 604.1* | 372.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 1.25 | 643.2* | 392.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 1.5 | 721.4 | 432.0 | 423.5 | 418.0 | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.01 | 233.4* | 103.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.040625 | 244.0* | 116.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.07125 | 254.6* | 131.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.101875 | 265.2* | 144.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.1325 | 275.7* | 157.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.163125 | 286.3* | 168.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.19375 | 296.9* | 178.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.224375 | 307.5* | 188.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.255 | 318.0* | 197.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.285625 | 328.6* | 206.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.31625 | 339.2* | 214.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.346875 | 349.8* | 222.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.3775 | 360.3* | 230.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.43875 | 381.5* | 245.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.469375 | 392.1* | 252.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.5 | 402.6* | 258.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.625 | 441.8* | 285.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.6875 | 461.3* | 297.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.75 | 480.9* | 310.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 0.875 | 520.0* | 333.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 1 | 559.2* | 355.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 1.125 | 598.3* | 376.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 1.25 | 637.4* | 397.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.625 | 1.5 | 715.7* | 436.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.01 | 230.4* | 106.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.040625 | 241.0* | 119.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.07125 | 251.6* | 133.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.101875 | 262.2* | 147.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.1325 | 272.8* | 159.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.163125 | 283.3* | 170.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.19375 | 293.9* | 180.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.224375 | 304.5* | 190.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.255 | 315.1* | 199.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.285625 | 325.7* | 208.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.31625 | 336.2* | 216.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.346875 | 346.8* | 224.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.3775 | 357.4* | 232.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.43875 | 378.6* | 247.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.469375 | 389.1* | 254.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.5 | 399.7* | 261.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.625 | 438.9* | 287.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.6875 | 458.4* | 300.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.75 | 478.0* | 312.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 0.875 | 517.1* | 335.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 1 | 556.3* | 357.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 1.125 | 595.4* | 379.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 1.25 | 634.6* | 399.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.6875 | 1.5 | 712.9* | 438.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.01 | 227.4* | 108.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.040625 | 238.0* | 121.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.07125 | 248.6* | 136.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.101875 | 259.2* | 149.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.1325 | 269.8* | 161.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.163125 | 280.4* | 173.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.19375 | 290.9* | 183.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.224375 | 301.5* | 193.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.255 | 312.1* | 202.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.285625 | 322.7* | 211.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.31625 | 333.3* | 219.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.346875 | 343.9* | 227.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.3775 | 354.5* | 235.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.43875 | 375.6* | 250.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.469375 | 386.2* | 256.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.5 | 396.8* | 263.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.625 | 435.9* | 290.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.6875 | 455.5* | 302.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.75 | 475.1* | 315.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 0.875 | 514.3* | 338.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 1 | 553.4* | 360.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 1.125 | 592.6* | 381.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 1.25 | 631.7* | 402.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.75 | 1.5 | 710.0* | 441.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.01 | 224.4* | 111.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.040625 | 235.0* | 124.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.07125 | 245.6* | 138.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.101875 | 256.2* | 152.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.1325 | 266.8* | 164.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.163125 | 277.4* | 175.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.19375 | 288.0* | 186.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.224375 | 298.6* | 195.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.255 | 309.2* | 205.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.285625 | 319.7* | 213.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.31625 | 330.3* | 222.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.346875 | 340.9* | 230.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.3775 | 351.5* | 237.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.43875 | 372.7* | 252.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.469375 | 383.3* | 259.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.5 | 393.9* | 266.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.625 | 433.0* | 293.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.6875 | 452.6* | 305.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.75 | 472.2* | 317.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 0.875 | 511.4* | 340.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 1 | 550.5* | 363.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 1.125 | 589.7* | 384.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 1.25 | 628.8* | 404.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.8125 | 1.5 | 707.2* | 444.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.01 | 221.4* | 114.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.040625 | 232.0* | 127.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.07125 | 242.6* | 141.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.101875 | 253.2* | 155.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.1325 | 263.8* | 167.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.163125 | 274.4* | 178.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.19375 | 285.0* | 189.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.224375 | 295.6* | 198.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.255 | 306.2* | 207.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.285625 | 316.8* | 216.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.31625 | 327.4* | 224.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.346875 | 338.0* | 232.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.3775 | 348.6* | 240.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.43875 | 369.8* | 255.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.469375 | 380.4* | 262.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.5 | 390.9* | 269.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.625 | 430.1* | 295.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.6875 | 449.7* | 308.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.75 | 469.3* | 320.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 0.875 | 508.5* | 343.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 1 | 547.6* | 365.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 1.125 | 586.8* | 387.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 1.25 | 626.0* | 407.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.875 | 1.5 | 704.3* | 446.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.01 | 218.4* | 117.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.040625 | 229.0* | 130.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.07125 | 239.6* | 144.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.101875 | 250.2* | 158.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.1325 | 260.8* | 170.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.163125 | 271.4* | 181.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.19375 | 282.0* | 192.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.224375 | 292.6* | 201.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.255 | 303.2* | 210.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.285625 | 313.8* | 219.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.31625 | 324.4* | 227.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.346875 | 335.0* | 235.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.3775 | 345.6* | 243.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.43875 | 366.8* | 258.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.469375 | 377.4* | 265.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.5 | 388.0* | 272.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.625 | 427.2* | 298.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.6875 | 446.8* | 311.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.75 | 466.4* | 323.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 0.875 | 505.6* | 346.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 1 | 544.7* | 368.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 1.125 | 583.9* | 390.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 1.25 | 623.1* | 410.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.9375 | 1.5 | 701.5* | 450.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.01 | 215.4* | 120.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.040625 | 226.0* | 133.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.07125 | 236.6* | 147.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.101875 | 247.2* | 161.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.1325 | 257.8* | 173.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.163125 | 268.4* | 184.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.19375 | 279.1* | 195.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.224375 | 289.7* | 204.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.255 | 300.3* | 214.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.285625 | 310.9* | 222.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.31625 | 321.5* | 231.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.346875 | 332.1* | 239.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.3775 | 342.7* | 246.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.43875 | 363.9* | 261.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.469375 | 374.5* | 268.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.5 | 385.1* | 275.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.625 | 424.3* | 302.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.6875 | 443.9* | 314.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.75 | 463.5* | 326.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 0.875 | 502.7* | 349.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 1 | 541.9* | 371.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 1.125 | 581.0* | 393.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 1.25 | 620.2* | 413.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1 | 1.5 | 698.6* | 453.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.01 | 212.4* | 123.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.040625 | 223.0* | 136.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.07125 | 233.6* | 151.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.101875 | 244.3* | 164.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.1325 | 254.9* | 176.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.163125 | 265.5* | 188.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.19375 | 276.1* | 198.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.224375 | 286.7* | 208.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.255 | 297.3* | 217.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.285625 | 307.9* | 225.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.31625 | 318.5* | 234.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.346875 | 329.1* | 242.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.3775 | 339.7* | 250.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.43875 | 361.0* | 264.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.469375 | 371.6* | 271.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.5 | 382.2* | 278.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.625 | 421.4* | 305.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.6875 | 441.0* | 317.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.75 | 460.6* | 329.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 0.875 | 499.8* | 353.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 1 | 539.0* | 375.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 1.125 | 578.2* | 396.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 1.25 | 617.4* | 417.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.0625 | 1.5 | 695.8* | 456.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.01 | 209.4* | 127.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.040625 | 220.0* | 140.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.07125 | 230.7* | 154.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.101875 | 241.3* | 167.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.1325 | 251.9* | 180.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.163125 | 262.5* | 191.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.19375 | 273.1* | 201.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.224375 | 283.7* | 211.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.255 | 294.3* | 220.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.285625 | 305.0* | 229.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.31625 | 315.6* | 237.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.346875 | 326.2* | 245.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.3775 | 336.8* | 253.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.43875 | 358.0* | 268.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.469375 | 368.6* | 275.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.5 | 379.2* | 282.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.625 | 418.5* | 308.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.6875 | 438.1* | 321.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.75 | 457.7* | 333.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 0.875 | 496.9* | 356.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 1 | 536.1* | 378.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 1.125 | 575.3* | 399.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 1.25 | 614.5* | 420.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.125 | 1.5 | 692.9* | 459.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.01 | 206.4* | 130.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.040625 | 217.0* | 143.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.07125 | 227.7* | 157.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.101875 | 238.3* | 171.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.1325 | 248.9* | 183.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.163125 | 259.5* | 194.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.19375 | 270.1* | 205.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.224375 | 280.8* | 214.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.255 | 291.4* | 224.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.285625 | 302.0* | 232.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.31625 | 312.6* | 241.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.346875 | 323.2* | 249.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.3775 | 333.8* | 256.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.43875 | 355.1* | 271.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.469375 | 365.7* | 278.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.5 | 376.3* | 285.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.625 | 415.5* | 312.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.6875 | 435.2* | 324.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.75 | 454.8* | 336.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 0.875 | 494.0* | 359.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 1 | 533.2* | 382.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 1.125 | 572.4* | 403.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 1.25 | 611.6* | 423.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.1875 | 1.5 | 690.1* | 463.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.01 | 203.4* | 134.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.040625 | 214.0* | 147.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.07125 | 224.7* | 161.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.101875 | 235.3* | 175.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.1325 | 245.9* | 187.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.163125 | 256.5* | 198.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.19375 | 267.2* | 208.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.224375 | 277.8* | 218.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.255 | 288.4* | 227.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.285625 | 299.0* | 236.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.31625 | 309.7* | 244.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.346875 | 320.3* | 252.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.3775 | 330.9* | 260.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.43875 | 352.2* | 275.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.469375 | 362.8* | 282.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.5 | 373.4* | 289.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.625 | 412.6* | 315.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.6875 | 432.2* | 328.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.75 | 451.9* | 340.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 0.875 | 491.1* | 363.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 1 | 530.3* | 385.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 1.125 | 569.5* | 406.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 1.25 | 608.8* | 427.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.25 | 1.5 | 687.2* | 466.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.01 | 200.4* | 137.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.040625 | 211.1* | 150.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.07125 | 221.7* | 165.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.101875 | 232.3* | 178.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.1325 | 242.9* | 190.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.163125 | 253.6* | 202.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.19375 | 264.2* | 212.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.224375 | 274.8* | 222.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.255 | 285.4* | 231.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.285625 | 296.1* | 240.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.31625 | 306.7* | 248.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.346875 | 317.3* | 256.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.3775 | 328.0* | 264.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.43875 | 349.2* | 278.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.469375 | 359.8* | 285.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.5 | 370.5* | 292.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.625 | 409.7* | 319.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.6875 | 429.3* | 331.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.75 | 448.9* | 343.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 0.875 | 488.2* | 367.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 1 | 527.4* | 389.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 1.125 | 566.7* | 410.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 1.25 | 605.9* | 431.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.3125 | 1.5 | 684.4* | 470.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.01 | 197.4* | 141.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.040625 | 208.1* | 154.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.07125 | 218.7* | 168.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.101875 | 229.3* | 182.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.1325 | 240.0* | 194.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.163125 | 250.6* | 205.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.19375 | 261.2* | 216.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.224375 | 271.9* | 225.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.255 | 282.5* | 235.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.285625 | 293.1* | 243.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.31625 | 303.8* | 252.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.346875 | 314.4* | 260.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.3775 | 325.0* | 267.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.43875 | 346.3* | 282.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.469375 | 356.9* | 289.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.5 | 367.5* | 296.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.625 | 406.8* | 323.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.6875 | 426.4* | 335.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.75 | 446.0* | 347.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 0.875 | 485.3* | 370.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 1 | 524.5* | 392.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 1.125 | 563.8* | 414.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 1.25 | 603.0* | 434.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.375 | 1.5 | 681.5* | 474.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.01 | 194.4* | 145.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.040625 | 205.1* | 158.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.07125 | 215.7* | 172.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.101875 | 226.3* | 186.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.1325 | 237.0* | 198.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.163125 | 247.6* | 209.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.19375 | 258.2* | 220.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.224375 | 268.9* | 229.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.255 | 279.5* | 238.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.285625 | 290.2* | 247.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.31625 | 300.8* | 255.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.346875 | 311.4* | 263.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.3775 | 322.1* | 271.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.43875 | 343.3* | 286.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.469375 | 354.0* | 293.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.5 | 364.6* | 300.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.625 | 403.9* | 326.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.6875 | 423.5* | 339.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.75 | 443.1* | 351.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 0.875 | 482.4* | 374.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 1 | 521.7* | 396.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 1.125 | 560.9* | 418.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 1.25 | 600.2* | 438.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.4375 | 1.5 | 678.7* | 477.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.01 | 191.4 | 149.0 | 141.0 | 138.0 | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.040625 | 202.1* | 162.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.07125 | 212.7* | 176.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.101875 | 223.3* | 190.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.1325 | 234.0* | 202.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.163125 | 244.6* | 213.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.19375 | 255.3* | 224.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.224375 | 265.9* | 233.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.255 | 276.6* | 242.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.285625 | 287.2* | 251.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.31625 | 297.8* | 259.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.346875 | 308.5* | 267.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.3775 | 319.1* | 275.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.43875 | 340.4* | 290.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.469375 | 351.1* | 297.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.5 | 361.7 | 304.0 | 296.0 | 293.0 | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.625 | 401.0* | 330.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.6875 | 420.6* | 343.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.75 | 440.2* | 355.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.875 | 479.5* | 378.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 1 | 518.8* | 400.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 1.125 | 558.0* | 421.5 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 1.25 | 597.3* | 442.0 | - | - | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 1.5 | 675.8 | 481.5 | 473.5 | 470.5 | none |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.01 | -233.6 | -109.5 | -107.0 | -157.5 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.040625 | -240.7* | -122.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.07125 | -247.7* | -128.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.101875 | -254.8* | -134.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.1325 | -261.8* | -138.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.163125 | -268.9* | -143.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.19375 | -275.9* | -149.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.224375 | -283.0* | -155.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.255 | -290.0* | -158.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.285625 | -297.1* | -162.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.31625 | -304.2* | -164.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.346875 | -311.2* | -166.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.3775 | -318.3* | -167.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.43875 | -332.4* | -170.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.469375 | -339.4* | -171.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.5 | -346.5 | -172.0 | -169.5 | -209.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.625 | -354.2* | -174.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.6875 | -358.0* | -173.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.75 | -361.9* | -173.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.875 | -369.5* | -173.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 1 | -377.2* | -171.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 1.125 | -384.9* | -169.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 1.25 | -392.6* | -165.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 1.5 | -407.9 | -158.5 | -156.0 | -195.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.01 | -226.0* | -94.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.040625 | -233.1* | -104.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.07125 | -240.1* | -113.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.101875 | -247.1* | -119.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.1325 | -254.1* | -122.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.163125 | -261.1* | -128.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.19375 | -268.2* | -133.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.224375 | -275.2* | -137.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.255 | -282.2* | -142.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.285625 | -289.2* | -144.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.31625 | -296.2* | -147.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.346875 | -303.2* | -149.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.3775 | -310.3* | -150.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.43875 | -324.3* | -152.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.469375 | -331.3* | -153.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.5 | -338.3* | -155.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.625 | -346.0* | -155.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.6875 | -349.8* | -156.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.75 | -353.7* | -156.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 0.875 | -361.3* | -156.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 1 | -369.0* | -153.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 1.125 | -376.6* | -152.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 1.25 | -384.3* | -149.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.07125 | 1.5 | -399.6* | -142.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.01 | -218.5* | -78.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.040625 | -225.5* | -88.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.07125 | -232.5* | -96.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.101875 | -239.4* | -102.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.1325 | -246.4* | -106.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.163125 | -253.4* | -110.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.19375 | -260.4* | -118.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.224375 | -267.4* | -121.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.255 | -274.3* | -126.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.285625 | -281.3* | -127.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.31625 | -288.3* | -131.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.346875 | -295.3* | -133.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.3775 | -302.3* | -134.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.43875 | -316.2* | -137.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.469375 | -323.2* | -137.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.5 | -330.2* | -139.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.625 | -337.8* | -139.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.6875 | -341.6* | -140.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.75 | -345.5* | -140.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 0.875 | -353.1* | -140.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 1 | -360.7* | -139.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 1.125 | -368.4* | -136.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 1.25 | -376.0* | -133.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.1325 | 1.5 | -391.3* | -126.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.01 | -203.4* | -44.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.040625 | -210.3* | -57.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.07125 | -217.2* | -61.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.101875 | -224.1* | -68.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.1325 | -231.0* | -75.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.163125 | -237.9* | -85.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.19375 | -244.8* | -89.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.224375 | -251.7* | -96.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.255 | -258.6* | -97.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.285625 | -265.5* | -102.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.31625 | -272.4* | -103.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.346875 | -279.3* | -105.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.3775 | -286.2* | -109.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.43875 | -300.0* | -110.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.469375 | -306.9* | -111.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.5 | -313.9* | -111.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.625 | -321.5* | -114.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.6875 | -325.3* | -115.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.75 | -329.1* | -115.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 0.875 | -336.7* | -116.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 1 | -344.3* | -112.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 1.125 | -351.9* | -111.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 1.25 | -359.5* | -109.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.255 | 1.5 | -374.7* | -101.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.01 | -199.6* | -35.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.040625 | -206.5* | -49.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.07125 | -213.4* | -58.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.101875 | -220.3* | -61.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.1325 | -227.2* | -73.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.163125 | -234.0* | -78.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.19375 | -240.9* | -83.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.224375 | -247.8* | -89.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.255 | -254.7* | -94.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.285625 | -261.6* | -95.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.31625 | -268.5* | -100.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.346875 | -275.3* | -99.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.3775 | -282.2* | -102.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.43875 | -296.0* | -104.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.469375 | -302.9* | -105.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.5 | -309.8* | -109.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.625 | -317.4* | -108.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.6875 | -321.2* | -108.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.75 | -325.0* | -109.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 0.875 | -332.6* | -110.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 1 | -340.1* | -109.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 1.125 | -347.7* | -105.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 1.25 | -355.3* | -103.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.285625 | 1.5 | -370.5* | -98.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.01 | -195.8* | -29.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.040625 | -202.7* | -43.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.07125 | -209.6* | -47.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.101875 | -216.4* | -56.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.1325 | -223.3* | -68.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.163125 | -230.2* | -73.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.19375 | -237.0* | -78.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.224375 | -243.9* | -84.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.255 | -250.8* | -90.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.285625 | -257.6* | -90.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.31625 | -264.5* | -95.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.346875 | -271.4* | -94.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.3775 | -278.2* | -98.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.43875 | -292.0* | -99.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.469375 | -298.8* | -100.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.5 | -305.7* | -104.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.625 | -313.3* | -103.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.6875 | -317.1* | -104.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.75 | -320.9* | -105.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 0.875 | -328.4* | -105.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 1 | -336.0* | -105.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 1.125 | -343.6* | -101.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 1.25 | -351.2* | -98.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.31625 | 1.5 | -366.4* | -93.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.01 | -188.3* | -23.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.040625 | -195.1* | -30.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.07125 | -201.9* | -42.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.101875 | -208.8* | -52.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.1325 | -215.6* | -59.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.163125 | -222.4* | -68.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.19375 | -229.2* | -72.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.224375 | -236.1* | -74.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.255 | -242.9* | -79.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.285625 | -249.7* | -85.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.31625 | -256.6* | -86.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.346875 | -263.4* | -88.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.3775 | -270.2* | -87.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.43875 | -283.9* | -93.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.469375 | -290.7* | -95.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.5 | -297.5* | -94.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.625 | -305.1* | -97.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.6875 | -308.9* | -98.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.75 | -312.7* | -99.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 0.875 | -320.2* | -96.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 1 | -327.8* | -96.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 1.125 | -335.4* | -95.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 1.25 | -342.9* | -93.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.3775 | 1.5 | -358.1* | -84.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.01 | -173.2 | -9.5 | -89.5 | -115.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.040625 | -179.9* | -17.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.07125 | -186.7* | -30.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.101875 | -193.4* | -41.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.1325 | -200.2* | -48.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.163125 | -206.9* | -57.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.19375 | -213.7* | -61.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.224375 | -220.4* | -68.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.255 | -227.2* | -67.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.285625 | -233.9* | -73.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.31625 | -240.7* | -73.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.346875 | -247.4* | -76.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.3775 | -254.2* | -80.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.43875 | -267.7* | -81.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.469375 | -274.5* | -83.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.5 | -281.2 | -82.5 | -140.0 | -164.5 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.625 | -288.7* | -86.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.6875 | -292.5* | -86.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.75 | -296.3* | -88.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.875 | -303.8* | -89.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 1 | -311.3* | -84.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 1.125 | -318.8* | -84.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 1.25 | -326.4* | -82.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 1.5 | -341.4 | -73.5 | -126.0 | -150.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.01 | -169.2* | -1.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.040625 | -175.9* | -16.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.07125 | -182.7* | -23.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.101875 | -189.4* | -34.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.1325 | -196.2* | -40.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.163125 | -202.9* | -49.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.19375 | -209.7* | -53.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.224375 | -216.4* | -60.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.255 | -223.2* | -65.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.285625 | -229.9* | -64.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.31625 | -236.7* | -71.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.346875 | -243.4* | -73.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.3775 | -250.2* | -72.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.43875 | -263.7* | -72.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.469375 | -270.4* | -74.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.5 | -277.2* | -80.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.625 | -284.7* | -83.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.6875 | -288.4* | -84.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.75 | -292.2* | -80.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 0.875 | -299.7* | -81.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 1 | -307.2* | -81.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 1.125 | -314.7* | -76.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 1.25 | -322.2* | -74.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.625 | 1.5 | -337.3* | -71.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.01 | -167.2* | 0.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.040625 | -173.9* | -14.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.07125 | -180.7* | -28.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.101875 | -187.4* | -32.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.1325 | -194.2* | -45.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.163125 | -200.9* | -47.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.19375 | -207.7* | -57.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.224375 | -214.4* | -57.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.255 | -221.2* | -63.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.285625 | -227.9* | -61.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.31625 | -234.7* | -68.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.346875 | -241.4* | -70.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.3775 | -248.2* | -69.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.43875 | -261.7* | -75.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.469375 | -268.4* | -77.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.5 | -275.2* | -77.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.625 | -282.7* | -80.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.6875 | -286.4* | -81.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.75 | -290.2* | -77.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 0.875 | -297.7* | -79.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 1 | -305.2* | -79.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 1.125 | -312.7* | -74.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 1.25 | -320.2* | -77.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.6875 | 1.5 | -335.2* | -68.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.01 | -165.1* | 0.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.040625 | -171.9* | -15.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.07125 | -178.6* | -21.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.101875 | -185.4* | -33.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.1325 | -192.1* | -45.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.163125 | -198.9* | -47.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.19375 | -205.7* | -50.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.224375 | -212.4* | -57.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.255 | -219.2* | -62.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.285625 | -225.9* | -61.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.31625 | -232.7* | -68.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.346875 | -239.4* | -70.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.3775 | -246.2* | -69.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.43875 | -259.7* | -68.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.469375 | -266.4* | -77.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.5 | -273.2* | -77.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.625 | -280.7* | -80.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.6875 | -284.4* | -81.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.75 | -288.1* | -76.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 0.875 | -295.6* | -78.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 1 | -303.1* | -78.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 1.125 | -310.6* | -73.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 1.25 | -318.1* | -71.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.75 | 1.5 | -333.1* | -68.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.01 | -163.1* | -3.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.040625 | -169.9* | -11.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.07125 | -176.6* | -25.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.101875 | -183.4* | -36.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.1325 | -190.1* | -41.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.163125 | -196.9* | -50.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.19375 | -203.6* | -53.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.224375 | -210.4* | -60.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.255 | -217.1* | -58.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.285625 | -223.9* | -63.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.31625 | -230.6* | -63.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.346875 | -237.4* | -65.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.3775 | -244.2* | -71.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.43875 | -257.7* | -70.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.469375 | -264.4* | -72.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.5 | -271.2* | -72.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.625 | -278.6* | -75.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.6875 | -282.4* | -76.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.75 | -286.1* | -78.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 0.875 | -293.6* | -80.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 1 | -301.1* | -74.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 1.125 | -308.6* | -75.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 1.25 | -316.0* | -72.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.8125 | 1.5 | -331.0* | -64.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.01 | -161.1* | -1.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.040625 | -167.9* | -16.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.07125 | -174.6* | -23.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.101875 | -181.4* | -34.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.1325 | -188.1* | -38.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.163125 | -194.9* | -48.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.19375 | -201.6* | -50.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.224375 | -208.4* | -57.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.255 | -215.1* | -62.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.285625 | -221.9* | -61.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.31625 | -228.6* | -68.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.346875 | -235.4* | -70.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.3775 | -242.1* | -68.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.43875 | -255.6* | -74.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.469375 | -262.4* | -69.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.5 | -269.1* | -76.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.625 | -276.6* | -79.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.6875 | -280.4* | -73.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.75 | -284.1* | -75.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 0.875 | -291.6* | -77.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 1 | -299.0* | -77.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 1.125 | -306.5* | -72.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 1.25 | -314.0* | -70.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.875 | 1.5 | -328.9* | -67.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.01 | -159.1* | -1.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.040625 | -165.9* | -17.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.07125 | -172.6* | -23.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.101875 | -179.4* | -33.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.1325 | -186.1* | -38.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.163125 | -192.9* | -47.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.19375 | -199.6* | -50.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.224375 | -206.4* | -56.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.255 | -213.1* | -62.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.285625 | -219.9* | -60.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.31625 | -226.6* | -67.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.346875 | -233.4* | -69.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.3775 | -240.1* | -67.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.43875 | -253.6* | -66.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.469375 | -260.4* | -68.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.5 | -267.1* | -75.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.625 | -274.6* | -78.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.6875 | -278.3* | -72.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.75 | -282.1* | -74.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 0.875 | -289.5* | -77.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 1 | -297.0* | -77.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 1.125 | -304.4* | -71.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 1.25 | -311.9* | -69.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.9375 | 1.5 | -326.8* | -60.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.01 | -157.1* | -3.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.040625 | -163.9* | -11.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.07125 | -170.6* | -25.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.101875 | -177.4* | -35.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.1325 | -184.1* | -40.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.163125 | -190.9* | -49.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.19375 | -197.6* | -51.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.224375 | -204.4* | -58.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.255 | -211.1* | -55.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.285625 | -217.9* | -61.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.31625 | -224.6* | -60.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.346875 | -231.4* | -63.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.3775 | -238.1* | -68.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.43875 | -251.6* | -67.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.469375 | -258.4* | -69.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.5 | -265.1* | -69.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.625 | -272.6* | -72.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.6875 | -276.3* | -73.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.75 | -280.0* | -75.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 0.875 | -287.5* | -77.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 1 | -294.9* | -78.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 1.125 | -302.4* | -72.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 1.25 | -309.8* | -70.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1 | 1.5 | -324.7* | -61.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.01 | -155.1* | 1.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.040625 | -161.8* | -15.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.07125 | -168.6* | -21.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.101875 | -175.4* | -31.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.1325 | -182.1* | -43.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.163125 | -188.9* | -44.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.19375 | -195.6* | -55.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.224375 | -202.4* | -53.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.255 | -209.1* | -58.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.285625 | -215.9* | -64.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.31625 | -222.6* | -63.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.346875 | -229.4* | -65.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.3775 | -236.1* | -63.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.43875 | -249.6* | -70.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.469375 | -256.4* | -72.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.5 | -263.1* | -71.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.625 | -270.6* | -75.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.6875 | -274.3* | -76.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.75 | -278.0* | -77.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 0.875 | -285.4* | -73.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 1 | -292.9* | -73.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 1.125 | -300.3* | -68.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 1.25 | -307.8* | -65.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.0625 | 1.5 | -322.7* | -64.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.01 | -153.1* | 4.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.040625 | -159.8* | -12.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.07125 | -166.6* | -26.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.101875 | -173.3* | -37.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.1325 | -180.1* | -40.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.163125 | -186.8* | -40.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.19375 | -193.6* | -51.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.224375 | -200.3* | -49.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.255 | -207.1* | -55.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.285625 | -213.9* | -61.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.31625 | -220.6* | -60.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.346875 | -227.4* | -62.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.3775 | -234.1* | -68.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.43875 | -247.6* | -66.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.469375 | -254.4* | -69.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.5 | -261.1* | -68.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.625 | -268.5* | -71.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.6875 | -272.3* | -72.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.75 | -276.0* | -74.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 0.875 | -283.4* | -69.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 1 | -290.8* | -70.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 1.125 | -298.3* | -72.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 1.25 | -305.7* | -70.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.125 | 1.5 | -320.6* | -61.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.01 | -151.1* | -3.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.040625 | -157.8* | -11.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.07125 | -164.6* | -25.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.101875 | -171.3* | -35.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.1325 | -178.1* | -38.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.163125 | -184.8* | -48.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.19375 | -191.6* | -50.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.224375 | -198.3* | -56.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.255 | -205.1* | -53.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.285625 | -211.8* | -59.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.31625 | -218.6* | -58.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.346875 | -225.3* | -60.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.3775 | -232.1* | -66.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.43875 | -245.6* | -64.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.469375 | -252.4* | -66.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.5 | -259.1* | -65.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.625 | -266.5* | -69.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.6875 | -270.2* | -70.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.75 | -273.9* | -72.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 0.875 | -281.4* | -75.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 1 | -288.8* | -68.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 1.125 | -296.2* | -70.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 1.25 | -303.6* | -68.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.1875 | 1.5 | -318.5* | -59.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.01 | -149.1* | 6.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.040625 | -155.8* | -11.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.07125 | -162.6* | -25.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.101875 | -169.3* | -26.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.1325 | -176.1* | -38.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.163125 | -182.8* | -38.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.19375 | -189.6* | -49.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.224375 | -196.3* | -47.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.255 | -203.1* | -52.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.285625 | -209.8* | -58.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.31625 | -216.6* | -57.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.346875 | -223.3* | -59.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.3775 | -230.1* | -65.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.43875 | -243.6* | -63.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.469375 | -250.3* | -66.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.5 | -257.1* | -64.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.625 | -264.5* | -68.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.6875 | -268.2* | -69.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.75 | -271.9* | -72.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 0.875 | -279.3* | -66.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 1 | -286.7* | -67.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 1.125 | -294.2* | -69.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 1.25 | -301.6* | -67.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.25 | 1.5 | -316.4* | -58.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.01 | -147.1* | 4.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.040625 | -153.8* | -13.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.07125 | -160.6* | -18.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.101875 | -167.3* | -28.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.1325 | -174.1* | -40.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.163125 | -180.8* | -40.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.19375 | -187.6* | -41.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.224375 | -194.3* | -48.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.255 | -201.1* | -53.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.285625 | -207.8* | -50.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.31625 | -214.6* | -58.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.346875 | -221.3* | -60.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.3775 | -228.1* | -56.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.43875 | -241.6* | -64.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.469375 | -248.3* | -67.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.5 | -255.1* | -65.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.625 | -262.5* | -69.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.6875 | -266.2* | -70.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.75 | -269.9* | -72.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 0.875 | -277.3* | -67.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 1 | -284.7* | -68.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 1.125 | -292.1* | -70.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 1.25 | -299.5* | -59.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.3125 | 1.5 | -314.3* | -59.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.01 | -145.1* | 10.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.040625 | -151.8* | -7.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.07125 | -158.6* | -21.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.101875 | -165.3* | -31.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.1325 | -172.1* | -33.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.163125 | -178.8* | -43.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.19375 | -185.6* | -44.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.224375 | -192.3* | -51.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.255 | -199.1* | -46.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.285625 | -205.8* | -52.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.31625 | -212.6* | -51.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.346875 | -219.3* | -53.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.3775 | -226.1* | -59.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.43875 | -239.6* | -56.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.469375 | -246.3* | -59.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.5 | -253.1* | -58.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.625 | -260.5* | -61.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.6875 | -264.2* | -62.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.75 | -267.9* | -65.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 0.875 | -275.3* | -69.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 1 | -282.7* | -70.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 1.125 | -290.0* | -63.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 1.25 | -297.4* | -61.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.375 | 1.5 | -312.2* | -52.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.01 | -143.0* | 5.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.040625 | -149.8* | -2.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.07125 | -156.5* | -16.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.101875 | -163.3* | -26.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.1325 | -170.0* | -28.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.163125 | -176.8* | -37.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.19375 | -183.6* | -38.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.224375 | -190.3* | -45.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.255 | -197.1* | -50.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.285625 | -203.8* | -46.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.31625 | -210.6* | -55.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.346875 | -217.3* | -57.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.3775 | -224.1* | -53.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.43875 | -237.6* | -60.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.469375 | -244.3* | -63.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.5 | -251.1* | -61.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.625 | -258.5* | -65.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.6875 | -262.1* | -66.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.75 | -265.8* | -69.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 0.875 | -273.2* | -62.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 1 | -280.6* | -64.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 1.125 | -288.0* | -56.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 1.25 | -295.4* | -54.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.4375 | 1.5 | -310.1* | -55.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.01 | -141.0 | 9.0 | -104.0 | -126.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.040625 | -147.8* | -8.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.07125 | -154.5* | -12.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.101875 | -161.3* | -21.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.1325 | -168.0* | -34.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.163125 | -174.8* | -33.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.19375 | -181.5* | -34.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.224375 | -188.3* | -40.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.255 | -195.0* | -46.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.285625 | -201.8* | -52.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.31625 | -208.5* | -50.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.346875 | -215.3* | -52.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.3775 | -222.1* | -48.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.43875 | -235.6* | -55.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.469375 | -242.3* | -58.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.5 | -249.1 | -56.5 | -154.5 | -176.5 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.625 | -256.4* | -60.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.6875 | -260.1* | -61.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.75 | -263.8* | -64.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.875 | -271.2* | -57.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 1 | -278.6* | -58.5 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 1.125 | -285.9* | -62.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 1.25 | -293.3* | -60.0 | - | - | weste-harris |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 1.5 | -308.1 | -50.5 | -141.0 | -162.5 | weste-harris, pushout, pass-fail |

## Grids of pin D


| D's setup move | CLK index (ns) | D index (ns) |
|---|---|---|
| fall | 0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
| rise | 0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.3775, 0.43875, 0.5, 0.75, 1, 1.25, 1.375, 1.4375, 1.5 | 0.01, 0.040625, 0.07125, 0.101875, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5 |

Screening of SCD at the kit's pairs: the levels agree (largest difference 0.000 ps, tolerance 0.5 ps; every figure agrees). Off the kit's pairs the grid runs SCE=0 SCD=0.

Left out: D hold_rising fall_constraint: still missed after round 5 at the centre CLK 0.875 ns, D 0.0253125 ns: 2.88 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.3125 ns, D 0.0253125 ns: 2.75 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.40625 ns, D 0.0559375 ns: 2.75 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.40625 ns, D 0.19375 ns: 4.37 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.46875 ns, D 0.31625 ns: 5.63 ps from the bilinear value, bound 5.88 ps.

Left out: D hold_rising rise_constraint: direct runs at the centres of its grid: worst error 1.70 ps, bound 3.00 ps; 1 centres with no direct figure.

Left out: D setup_rising fall_constraint: direct runs at the centres of its grid: worst error 4.67 ps, bound 6.84 ps; 1 centres with no direct figure.

Left out: D setup_rising rise_constraint: its grid has 117 interval centres, over the 100 that the direct runs judge for one table.

Each round measures the grid and the centre of every cell. A centre further than 0.8 of the bound (5 % or 3 ps) from the bilinear value of a written table misses; each missing cell is split at its centre in the axis whose side midpoints need it (errors as a share of the bound).

| setup move | round | CLK (ns) | D (ns) | table | figure (ps) | bilinear (ps) | error (ps) | bound (ps) | miss |
|---|---|---|---|---|---|---|---|---|---|
| fall | 1 | 0.255 | 0.255 | hold_rising rise_constraint | -83.0 | -77.38 | 5.62 | 4.15 | yes |
| fall | 1 | 0.255 | 0.255 | setup_rising fall_constraint | 227.5 | 241.62 | 14.12 | 11.38 | yes |
| fall | 1 | 0.255 | 1 | hold_rising rise_constraint | -128.5 | -129.87 | 1.37 | 6.42 | no |
| fall | 1 | 0.255 | 1 | setup_rising fall_constraint | 471.0 | 471.00 | 0.00 | 23.55 | no |
| fall | 1 | 1 | 0.255 | hold_rising rise_constraint | -115.0 | -102.12 | 12.88 | 5.75 | yes |
| fall | 1 | 1 | 0.255 | setup_rising fall_constraint | 215.5 | 220.87 | 5.37 | 10.78 | no |
| fall | 1 | 1 | 1 | hold_rising rise_constraint | -159.0 | -154.62 | 4.37 | 7.95 | no |
| fall | 1 | 1 | 1 | setup_rising fall_constraint | 459.5 | 452.62 | 6.88 | 22.98 | no |
| fall | 2 | 0.1325 | 0.1325 | hold_rising rise_constraint | -63.5 | -61.88 | 1.62 | 3.18 | no |
| fall | 2 | 0.1325 | 0.1325 | setup_rising fall_constraint | 186.5 | 199.88 | 13.37 | 9.33 | yes |
| fall | 2 | 0.1325 | 0.3775 | hold_rising rise_constraint | -98.5 | -103.25 | 4.75 | 4.92 | yes |
| fall | 2 | 0.1325 | 0.3775 | setup_rising fall_constraint | 288.5 | 295.38 | 6.87 | 14.42 | no |
| fall | 2 | 0.1325 | 1 | hold_rising rise_constraint | -129.5 | -126.62 | 2.88 | 6.47 | no |
| fall | 2 | 0.1325 | 1 | setup_rising fall_constraint | 481.5 | 475.88 | 5.62 | 24.07 | no |
| fall | 2 | 0.3775 | 0.1325 | hold_rising rise_constraint | -65.0 | -58.13 | 6.87 | 3.25 | yes |
| fall | 2 | 0.3775 | 0.1325 | setup_rising fall_constraint | 169.0 | 173.62 | 4.63 | 8.45 | no |
| fall | 2 | 0.3775 | 0.3775 | hold_rising rise_constraint | -99.0 | -98.38 | 0.62 | 4.95 | no |
| fall | 2 | 0.3775 | 0.3775 | setup_rising fall_constraint | 271.0 | 269.50 | 1.50 | 13.55 | no |
| fall | 2 | 0.3775 | 1 | hold_rising rise_constraint | -130.5 | -123.00 | 7.50 | 6.52 | yes |
| fall | 2 | 0.3775 | 1 | setup_rising fall_constraint | 465.0 | 451.88 | 13.12 | 23.25 | no |
| fall | 2 | 0.75 | 0.1325 | hold_rising rise_constraint | -80.5 | -74.38 | 6.12 | 4.02 | yes |
| fall | 2 | 0.75 | 0.1325 | setup_rising fall_constraint | 161.5 | 167.38 | 5.88 | 8.08 | no |
| fall | 2 | 0.75 | 0.3775 | hold_rising rise_constraint | -114.5 | -114.00 | 0.50 | 5.72 | no |
| fall | 2 | 0.75 | 0.3775 | setup_rising fall_constraint | 263.5 | 263.38 | 0.12 | 13.17 | no |
| fall | 2 | 0.75 | 1 | hold_rising rise_constraint | -145.5 | -138.62 | 6.87 | 7.27 | yes |
| fall | 2 | 0.75 | 1 | setup_rising fall_constraint | 458.0 | 446.62 | 11.37 | 22.90 | no |
| fall | 2 | 1.25 | 0.1325 | hold_rising rise_constraint | -109.5 | -103.25 | 6.25 | 5.47 | yes |
| fall | 2 | 1.25 | 0.1325 | setup_rising fall_constraint | 168.5 | 173.00 | 4.50 | 8.42 | no |
| fall | 2 | 1.25 | 0.3775 | hold_rising rise_constraint | -143.5 | -142.50 | 1.00 | 7.18 | no |
| fall | 2 | 1.25 | 0.3775 | setup_rising fall_constraint | 270.0 | 268.87 | 1.13 | 13.50 | no |
| fall | 2 | 1.25 | 1 | hold_rising rise_constraint | -174.5 | -167.00 | 7.50 | 8.72 | yes |
| fall | 2 | 1.25 | 1 | setup_rising fall_constraint | 464.5 | 452.25 | 12.25 | 23.23 | no |
| fall | 3 | 0.07125 | 0.07125 | hold_rising rise_constraint | -50.0 | -51.50 | 1.50 | 3.00 | no |
| fall | 3 | 0.07125 | 0.07125 | setup_rising fall_constraint | 172.0 | 179.62 | 7.63 | 8.60 | yes |
| fall | 3 | 0.07125 | 0.19375 | hold_rising rise_constraint | -78.5 | -80.75 | 2.25 | 3.93 | no |
| fall | 3 | 0.07125 | 0.19375 | setup_rising fall_constraint | 222.0 | 227.75 | 5.75 | 11.10 | no |
| fall | 3 | 0.07125 | 0.3775 | hold_rising rise_constraint | -102.5 | -103.88 | 1.38 | 5.12 | no |
| fall | 3 | 0.07125 | 0.3775 | setup_rising fall_constraint | 298.0 | 300.88 | 2.88 | 14.90 | no |
| fall | 3 | 0.07125 | 0.75 | hold_rising rise_constraint | -126.5 | -125.87 | 0.63 | 6.33 | no |
| fall | 3 | 0.07125 | 0.75 | setup_rising fall_constraint | 421.5 | 422.00 | 0.50 | 21.08 | no |
| fall | 3 | 0.07125 | 1.25 | hold_rising rise_constraint | -136.0 | -136.88 | 0.88 | 6.80 | no |
| fall | 3 | 0.07125 | 1.25 | setup_rising fall_constraint | 551.5 | 554.50 | 3.00 | 27.58 | no |
| fall | 3 | 0.19375 | 0.07125 | hold_rising rise_constraint | -46.5 | -45.00 | 1.50 | 3.00 | no |
| fall | 3 | 0.19375 | 0.07125 | setup_rising fall_constraint | 156.0 | 158.75 | 2.75 | 7.80 | no |
| fall | 3 | 0.19375 | 0.19375 | hold_rising rise_constraint | -74.0 | -73.37 | 0.63 | 3.70 | no |
| fall | 3 | 0.19375 | 0.19375 | setup_rising fall_constraint | 206.0 | 207.00 | 1.00 | 10.30 | no |
| fall | 3 | 0.19375 | 0.3775 | hold_rising rise_constraint | -97.0 | -95.87 | 1.13 | 4.85 | no |
| fall | 3 | 0.19375 | 0.3775 | setup_rising fall_constraint | 282.5 | 280.50 | 2.00 | 14.13 | no |
| fall | 3 | 0.19375 | 0.75 | hold_rising rise_constraint | -121.0 | -118.62 | 2.38 | 6.05 | no |
| fall | 3 | 0.19375 | 0.75 | setup_rising fall_constraint | 406.5 | 402.12 | 4.37 | 20.33 | no |
| fall | 3 | 0.19375 | 1.25 | hold_rising rise_constraint | -132.0 | -130.75 | 1.25 | 6.60 | no |
| fall | 3 | 0.19375 | 1.25 | setup_rising fall_constraint | 537.5 | 535.75 | 1.75 | 26.87 | no |
| fall | 3 | 0.3775 | 0.07125 | hold_rising rise_constraint | -49.5 | -48.12 | 1.38 | 3.00 | no |
| fall | 3 | 0.3775 | 0.07125 | setup_rising fall_constraint | 144.0 | 147.62 | 3.63 | 7.20 | no |
| fall | 3 | 0.3775 | 0.19375 | hold_rising rise_constraint | -76.5 | -76.25 | 0.25 | 3.82 | no |
| fall | 3 | 0.3775 | 0.19375 | setup_rising fall_constraint | 194.5 | 196.00 | 1.50 | 9.73 | no |
| fall | 3 | 0.3775 | 0.3775 | hold_rising rise_constraint | -99.0 | -98.38 | 0.62 | 4.95 | no |
| fall | 3 | 0.3775 | 0.3775 | setup_rising fall_constraint | 271.0 | 269.50 | 1.50 | 13.55 | no |
| fall | 3 | 0.3775 | 0.75 | hold_rising rise_constraint | -123.5 | -121.00 | 2.50 | 6.17 | no |
| fall | 3 | 0.3775 | 0.75 | setup_rising fall_constraint | 395.0 | 391.50 | 3.50 | 19.75 | no |
| fall | 3 | 0.3775 | 1.25 | hold_rising rise_constraint | -134.0 | -133.50 | 0.50 | 6.70 | no |
| fall | 3 | 0.3775 | 1.25 | setup_rising fall_constraint | 528.0 | 526.38 | 1.62 | 26.40 | no |
| fall | 3 | 0.75 | 0.07125 | hold_rising rise_constraint | -65.0 | -64.25 | 0.75 | 3.25 | no |
| fall | 3 | 0.75 | 0.07125 | setup_rising fall_constraint | 136.5 | 141.38 | 4.88 | 6.82 | no |
| fall | 3 | 0.75 | 0.19375 | hold_rising rise_constraint | -92.0 | -92.12 | 0.13 | 4.60 | no |
| fall | 3 | 0.75 | 0.19375 | setup_rising fall_constraint | 187.5 | 190.00 | 2.50 | 9.38 | no |
| fall | 3 | 0.75 | 0.3775 | hold_rising rise_constraint | -114.5 | -114.00 | 0.50 | 5.72 | no |
| fall | 3 | 0.75 | 0.3775 | setup_rising fall_constraint | 263.5 | 263.38 | 0.12 | 13.17 | no |
| fall | 3 | 0.75 | 0.75 | hold_rising rise_constraint | -138.0 | -136.25 | 1.75 | 6.90 | no |
| fall | 3 | 0.75 | 0.75 | setup_rising fall_constraint | 388.0 | 385.50 | 2.50 | 19.40 | no |
| fall | 3 | 0.75 | 1.25 | hold_rising rise_constraint | -149.5 | -149.12 | 0.38 | 7.48 | no |
| fall | 3 | 0.75 | 1.25 | setup_rising fall_constraint | 521.5 | 521.38 | 0.13 | 26.08 | no |
| fall | 3 | 1.25 | 0.07125 | hold_rising rise_constraint | -94.0 | -93.00 | 1.00 | 4.70 | no |
| fall | 3 | 1.25 | 0.07125 | setup_rising fall_constraint | 143.5 | 147.00 | 3.50 | 7.18 | no |
| fall | 3 | 1.25 | 0.19375 | hold_rising rise_constraint | -121.5 | -120.75 | 0.75 | 6.08 | no |
| fall | 3 | 1.25 | 0.19375 | setup_rising fall_constraint | 194.5 | 195.75 | 1.25 | 9.73 | no |
| fall | 3 | 1.25 | 0.3775 | hold_rising rise_constraint | -143.5 | -142.50 | 1.00 | 7.18 | no |
| fall | 3 | 1.25 | 0.3775 | setup_rising fall_constraint | 270.0 | 268.87 | 1.13 | 13.50 | no |
| fall | 3 | 1.25 | 0.75 | hold_rising rise_constraint | -167.0 | -164.50 | 2.50 | 8.35 | no |
| fall | 3 | 1.25 | 0.75 | setup_rising fall_constraint | 394.0 | 390.75 | 3.25 | 19.70 | no |
| fall | 3 | 1.25 | 1.25 | hold_rising rise_constraint | -178.0 | -177.50 | 0.50 | 8.90 | no |
| fall | 3 | 1.25 | 1.25 | setup_rising fall_constraint | 528.5 | 527.00 | 1.50 | 26.43 | no |
| fall | 4 | 0.040625 | 0.07125 | hold_rising rise_constraint | -53.0 | -52.75 | 0.25 | 3.00 | no |
| fall | 4 | 0.040625 | 0.07125 | setup_rising fall_constraint | 180.5 | 184.50 | 4.00 | 9.03 | no |
| fall | 4 | 0.040625 | 0.19375 | hold_rising rise_constraint | -82.0 | -82.37 | 0.37 | 4.10 | no |
| fall | 4 | 0.040625 | 0.19375 | setup_rising fall_constraint | 230.5 | 232.62 | 2.13 | 11.53 | no |
| fall | 4 | 0.040625 | 0.3775 | hold_rising rise_constraint | -106.5 | -105.87 | 0.63 | 5.33 | no |
| fall | 4 | 0.040625 | 0.3775 | setup_rising fall_constraint | 306.5 | 305.50 | 1.00 | 15.32 | no |
| fall | 4 | 0.040625 | 0.75 | hold_rising rise_constraint | -129.5 | -127.87 | 1.63 | 6.47 | no |
| fall | 4 | 0.040625 | 0.75 | setup_rising fall_constraint | 430.0 | 426.38 | 3.63 | 21.50 | no |
| fall | 4 | 0.040625 | 1.25 | hold_rising rise_constraint | -139.0 | -138.75 | 0.25 | 6.95 | no |
| fall | 4 | 0.040625 | 1.25 | setup_rising fall_constraint | 559.5 | 558.62 | 0.87 | 27.97 | no |
| fall | 4 | 0.101875 | 0.07125 | hold_rising rise_constraint | -48.0 | -46.50 | 1.50 | 3.00 | no |
| fall | 4 | 0.101875 | 0.07125 | setup_rising fall_constraint | 166.5 | 169.12 | 2.63 | 8.32 | no |
| fall | 4 | 0.101875 | 0.19375 | hold_rising rise_constraint | -76.0 | -75.38 | 0.62 | 3.80 | no |
| fall | 4 | 0.101875 | 0.19375 | setup_rising fall_constraint | 216.5 | 217.38 | 0.87 | 10.83 | no |
| fall | 4 | 0.101875 | 0.3775 | hold_rising rise_constraint | -100.0 | -98.50 | 1.50 | 5.00 | no |
| fall | 4 | 0.101875 | 0.3775 | setup_rising fall_constraint | 292.5 | 290.62 | 1.88 | 14.62 | no |
| fall | 4 | 0.101875 | 0.75 | hold_rising rise_constraint | -124.0 | -121.25 | 2.75 | 6.20 | no |
| fall | 4 | 0.101875 | 0.75 | setup_rising fall_constraint | 416.5 | 411.87 | 4.63 | 20.83 | no |
| fall | 4 | 0.101875 | 1.25 | hold_rising rise_constraint | -134.5 | -133.12 | 1.38 | 6.73 | no |
| fall | 4 | 0.101875 | 1.25 | setup_rising fall_constraint | 546.5 | 544.62 | 1.88 | 27.33 | no |
| fall | 4 | 0.19375 | 0.07125 | hold_rising rise_constraint | -46.5 | -45.00 | 1.50 | 3.00 | no |
| fall | 4 | 0.19375 | 0.07125 | setup_rising fall_constraint | 156.0 | 158.75 | 2.75 | 7.80 | no |
| fall | 4 | 0.19375 | 0.19375 | hold_rising rise_constraint | -74.0 | -73.37 | 0.63 | 3.70 | no |
| fall | 4 | 0.19375 | 0.19375 | setup_rising fall_constraint | 206.0 | 207.00 | 1.00 | 10.30 | no |
| fall | 4 | 0.19375 | 0.3775 | hold_rising rise_constraint | -97.0 | -95.87 | 1.13 | 4.85 | no |
| fall | 4 | 0.19375 | 0.3775 | setup_rising fall_constraint | 282.5 | 280.50 | 2.00 | 14.13 | no |
| fall | 4 | 0.19375 | 0.75 | hold_rising rise_constraint | -121.0 | -118.62 | 2.38 | 6.05 | no |
| fall | 4 | 0.19375 | 0.75 | setup_rising fall_constraint | 406.5 | 402.12 | 4.37 | 20.33 | no |
| fall | 4 | 0.19375 | 1.25 | hold_rising rise_constraint | -132.0 | -130.75 | 1.25 | 6.60 | no |
| fall | 4 | 0.19375 | 1.25 | setup_rising fall_constraint | 537.5 | 535.75 | 1.75 | 26.87 | no |
| fall | 4 | 0.3775 | 0.07125 | hold_rising rise_constraint | -49.5 | -48.12 | 1.38 | 3.00 | no |
| fall | 4 | 0.3775 | 0.07125 | setup_rising fall_constraint | 144.0 | 147.62 | 3.63 | 7.20 | no |
| fall | 4 | 0.3775 | 0.19375 | hold_rising rise_constraint | -76.5 | -76.25 | 0.25 | 3.82 | no |
| fall | 4 | 0.3775 | 0.19375 | setup_rising fall_constraint | 194.5 | 196.00 | 1.50 | 9.73 | no |
| fall | 4 | 0.3775 | 0.3775 | hold_rising rise_constraint | -99.0 | -98.38 | 0.62 | 4.95 | no |
| fall | 4 | 0.3775 | 0.3775 | setup_rising fall_constraint | 271.0 | 269.50 | 1.50 | 13.55 | no |
| fall | 4 | 0.3775 | 0.75 | hold_rising rise_constraint | -123.5 | -121.00 | 2.50 | 6.17 | no |
| fall | 4 | 0.3775 | 0.75 | setup_rising fall_constraint | 395.0 | 391.50 | 3.50 | 19.75 | no |
| fall | 4 | 0.3775 | 1.25 | hold_rising rise_constraint | -134.0 | -133.50 | 0.50 | 6.70 | no |
| fall | 4 | 0.3775 | 1.25 | setup_rising fall_constraint | 528.0 | 526.38 | 1.62 | 26.40 | no |
| fall | 4 | 0.75 | 0.07125 | hold_rising rise_constraint | -65.0 | -64.25 | 0.75 | 3.25 | no |
| fall | 4 | 0.75 | 0.07125 | setup_rising fall_constraint | 136.5 | 141.38 | 4.88 | 6.82 | no |
| fall | 4 | 0.75 | 0.19375 | hold_rising rise_constraint | -92.0 | -92.12 | 0.13 | 4.60 | no |
| fall | 4 | 0.75 | 0.19375 | setup_rising fall_constraint | 187.5 | 190.00 | 2.50 | 9.38 | no |
| fall | 4 | 0.75 | 0.3775 | hold_rising rise_constraint | -114.5 | -114.00 | 0.50 | 5.72 | no |
| fall | 4 | 0.75 | 0.3775 | setup_rising fall_constraint | 263.5 | 263.38 | 0.12 | 13.17 | no |
| fall | 4 | 0.75 | 0.75 | hold_rising rise_constraint | -138.0 | -136.25 | 1.75 | 6.90 | no |
| fall | 4 | 0.75 | 0.75 | setup_rising fall_constraint | 388.0 | 385.50 | 2.50 | 19.40 | no |
| fall | 4 | 0.75 | 1.25 | hold_rising rise_constraint | -149.5 | -149.12 | 0.38 | 7.48 | no |
| fall | 4 | 0.75 | 1.25 | setup_rising fall_constraint | 521.5 | 521.38 | 0.13 | 26.08 | no |
| fall | 4 | 1.25 | 0.07125 | hold_rising rise_constraint | -94.0 | -93.00 | 1.00 | 4.70 | no |
| fall | 4 | 1.25 | 0.07125 | setup_rising fall_constraint | 143.5 | 147.00 | 3.50 | 7.18 | no |
| fall | 4 | 1.25 | 0.19375 | hold_rising rise_constraint | -121.5 | -120.75 | 0.75 | 6.08 | no |
| fall | 4 | 1.25 | 0.19375 | setup_rising fall_constraint | 194.5 | 195.75 | 1.25 | 9.73 | no |
| fall | 4 | 1.25 | 0.3775 | hold_rising rise_constraint | -143.5 | -142.50 | 1.00 | 7.18 | no |
| fall | 4 | 1.25 | 0.3775 | setup_rising fall_constraint | 270.0 | 268.87 | 1.13 | 13.50 | no |
| fall | 4 | 1.25 | 0.75 | hold_rising rise_constraint | -167.0 | -164.50 | 2.50 | 8.35 | no |
| fall | 4 | 1.25 | 0.75 | setup_rising fall_constraint | 394.0 | 390.75 | 3.25 | 19.70 | no |
| fall | 4 | 1.25 | 1.25 | hold_rising rise_constraint | -178.0 | -177.50 | 0.50 | 8.90 | no |
| fall | 4 | 1.25 | 1.25 | setup_rising fall_constraint | 528.5 | 527.00 | 1.50 | 26.43 | no |
| rise | 1 | 0.255 | 0.255 | hold_rising fall_constraint | -138.0 | -146.50 | 8.50 | 6.90 | yes |
| rise | 1 | 0.255 | 0.255 | setup_rising rise_constraint | 114.0 | 112.37 | 1.63 | 5.70 | no |
| rise | 1 | 0.255 | 1 | hold_rising fall_constraint | -372.0 | -366.75 | 5.25 | 18.60 | no |
| rise | 1 | 0.255 | 1 | setup_rising rise_constraint | 176.0 | 182.12 | 6.12 | 8.80 | no |
| rise | 1 | 1 | 0.255 | hold_rising fall_constraint | -102.0 | -97.12 | 4.87 | 5.10 | yes |
| rise | 1 | 1 | 0.255 | setup_rising rise_constraint | 137.0 | 125.62 | 11.38 | 6.85 | yes |
| rise | 1 | 1 | 1 | hold_rising fall_constraint | -346.5 | -334.75 | 11.75 | 17.32 | no |
| rise | 1 | 1 | 1 | setup_rising rise_constraint | 191.5 | 187.25 | 4.25 | 9.57 | no |
| rise | 2 | 0.1325 | 0.1325 | hold_rising fall_constraint | -104.5 | -113.88 | 9.38 | 5.22 | yes |
| rise | 2 | 0.1325 | 0.1325 | setup_rising rise_constraint | 91.0 | 94.00 | 3.00 | 4.55 | no |
| rise | 2 | 0.1325 | 0.3775 | hold_rising fall_constraint | -206.5 | -207.88 | 1.38 | 10.33 | no |
| rise | 2 | 0.1325 | 0.3775 | setup_rising rise_constraint | 135.5 | 142.87 | 7.37 | 6.78 | yes |
| rise | 2 | 0.1325 | 1 | hold_rising fall_constraint | -386.0 | -375.25 | 10.75 | 19.30 | no |
| rise | 2 | 0.1325 | 1 | setup_rising rise_constraint | 183.0 | 182.00 | 1.00 | 9.15 | no |
| rise | 2 | 0.3775 | 0.1325 | hold_rising fall_constraint | -68.0 | -74.00 | 6.00 | 3.40 | yes |
| rise | 2 | 0.3775 | 0.1325 | setup_rising rise_constraint | 91.0 | 85.25 | 5.75 | 4.55 | yes |
| rise | 2 | 0.3775 | 0.3775 | hold_rising fall_constraint | -174.0 | -173.50 | 0.50 | 8.70 | no |
| rise | 2 | 0.3775 | 0.3775 | setup_rising rise_constraint | 131.5 | 130.50 | 1.00 | 6.58 | no |
| rise | 2 | 0.3775 | 1 | hold_rising fall_constraint | -362.5 | -350.00 | 12.50 | 18.13 | no |
| rise | 2 | 0.3775 | 1 | setup_rising rise_constraint | 174.5 | 165.87 | 8.63 | 8.72 | yes |
| rise | 2 | 0.75 | 0.1325 | hold_rising fall_constraint | -49.5 | -54.50 | 5.00 | 3.00 | yes |
| rise | 2 | 0.75 | 0.1325 | setup_rising rise_constraint | 103.0 | 97.75 | 5.25 | 5.15 | yes |
| rise | 2 | 0.75 | 0.3775 | hold_rising fall_constraint | -159.0 | -155.50 | 3.50 | 7.95 | no |
| rise | 2 | 0.75 | 0.3775 | setup_rising rise_constraint | 141.0 | 141.13 | 0.13 | 7.05 | no |
| rise | 2 | 0.75 | 1 | hold_rising fall_constraint | -351.0 | -336.38 | 14.62 | 17.55 | yes |
| rise | 2 | 0.75 | 1 | setup_rising rise_constraint | 181.5 | 174.25 | 7.25 | 9.07 | no |
| rise | 2 | 1.25 | 0.1325 | hold_rising fall_constraint | -41.0 | -40.13 | 0.87 | 3.00 | no |
| rise | 2 | 1.25 | 0.1325 | setup_rising rise_constraint | 128.0 | 122.38 | 5.62 | 6.40 | yes |
| rise | 2 | 1.25 | 0.3775 | hold_rising fall_constraint | -148.5 | -140.75 | 7.75 | 7.43 | yes |
| rise | 2 | 1.25 | 0.3775 | setup_rising rise_constraint | 165.0 | 164.38 | 0.63 | 8.25 | no |
| rise | 2 | 1.25 | 1 | hold_rising fall_constraint | -344.5 | -329.62 | 14.88 | 17.23 | yes |
| rise | 2 | 1.25 | 1 | setup_rising rise_constraint | 203.5 | 195.50 | 8.00 | 10.17 | no |
| rise | 3 | 0.07125 | 0.07125 | hold_rising fall_constraint | -94.5 | -98.50 | 4.00 | 4.73 | yes |
| rise | 3 | 0.07125 | 0.07125 | setup_rising rise_constraint | 77.0 | 81.50 | 4.50 | 3.85 | yes |
| rise | 3 | 0.07125 | 0.19375 | hold_rising fall_constraint | -146.5 | -148.00 | 1.50 | 7.32 | no |
| rise | 3 | 0.07125 | 0.19375 | setup_rising rise_constraint | 110.5 | 114.25 | 3.75 | 5.53 | no |
| rise | 3 | 0.07125 | 0.31625 | hold_rising fall_constraint | -197.5 | -197.62 | 0.12 | 9.88 | no |
| rise | 3 | 0.07125 | 0.31625 | setup_rising rise_constraint | 133.0 | 137.38 | 4.37 | 6.65 | no |
| rise | 3 | 0.07125 | 0.43875 | hold_rising fall_constraint | -241.0 | -240.62 | 0.38 | 12.05 | no |
| rise | 3 | 0.07125 | 0.43875 | setup_rising rise_constraint | 150.0 | 154.63 | 4.63 | 7.50 | no |
| rise | 3 | 0.07125 | 0.75 | hold_rising fall_constraint | -331.5 | -327.88 | 3.62 | 16.58 | no |
| rise | 3 | 0.07125 | 0.75 | setup_rising rise_constraint | 178.5 | 179.12 | 0.62 | 8.93 | no |
| rise | 3 | 0.07125 | 1.25 | hold_rising fall_constraint | -451.5 | -449.88 | 1.62 | 22.57 | no |
| rise | 3 | 0.07125 | 1.25 | setup_rising rise_constraint | 199.5 | 202.25 | 2.75 | 9.97 | no |
| rise | 3 | 0.19375 | 0.07125 | hold_rising fall_constraint | -65.5 | -69.62 | 4.12 | 3.27 | yes |
| rise | 3 | 0.19375 | 0.07125 | setup_rising rise_constraint | 72.0 | 71.25 | 0.75 | 3.60 | no |
| rise | 3 | 0.19375 | 0.19375 | hold_rising fall_constraint | -120.5 | -121.00 | 0.50 | 6.02 | no |
| rise | 3 | 0.19375 | 0.19375 | setup_rising rise_constraint | 103.5 | 102.75 | 0.75 | 5.17 | no |
| rise | 3 | 0.19375 | 0.31625 | hold_rising fall_constraint | -173.5 | -172.75 | 0.75 | 8.68 | no |
| rise | 3 | 0.19375 | 0.31625 | setup_rising rise_constraint | 124.0 | 124.38 | 0.38 | 6.20 | no |
| rise | 3 | 0.19375 | 0.43875 | hold_rising fall_constraint | -218.5 | -218.12 | 0.38 | 10.93 | no |
| rise | 3 | 0.19375 | 0.43875 | setup_rising rise_constraint | 139.5 | 140.25 | 0.75 | 6.98 | no |
| rise | 3 | 0.19375 | 0.75 | hold_rising fall_constraint | -313.0 | -309.38 | 3.62 | 15.65 | no |
| rise | 3 | 0.19375 | 0.75 | setup_rising rise_constraint | 166.0 | 163.25 | 2.75 | 8.30 | no |
| rise | 3 | 0.19375 | 1.25 | hold_rising fall_constraint | -437.0 | -435.88 | 1.12 | 21.85 | no |
| rise | 3 | 0.19375 | 1.25 | setup_rising rise_constraint | 186.0 | 185.12 | 0.88 | 9.30 | no |
| rise | 3 | 0.3775 | 0.07125 | hold_rising fall_constraint | -39.0 | -45.12 | 6.12 | 3.00 | yes |
| rise | 3 | 0.3775 | 0.07125 | setup_rising rise_constraint | 74.5 | 73.37 | 1.13 | 3.73 | no |
| rise | 3 | 0.3775 | 0.19375 | hold_rising fall_constraint | -95.5 | -97.62 | 2.13 | 4.78 | no |
| rise | 3 | 0.3775 | 0.19375 | setup_rising rise_constraint | 104.5 | 103.88 | 0.62 | 5.22 | no |
| rise | 3 | 0.3775 | 0.31625 | hold_rising fall_constraint | -151.5 | -151.50 | 0.00 | 7.58 | no |
| rise | 3 | 0.3775 | 0.31625 | setup_rising rise_constraint | 123.5 | 124.12 | 0.63 | 6.17 | no |
| rise | 3 | 0.3775 | 0.43875 | hold_rising fall_constraint | -196.0 | -198.50 | 2.50 | 9.80 | no |
| rise | 3 | 0.3775 | 0.43875 | setup_rising rise_constraint | 138.5 | 138.88 | 0.38 | 6.92 | no |
| rise | 3 | 0.3775 | 0.75 | hold_rising fall_constraint | -295.0 | -292.38 | 2.63 | 14.75 | no |
| rise | 3 | 0.3775 | 0.75 | setup_rising rise_constraint | 163.0 | 160.50 | 2.50 | 8.15 | no |
| rise | 3 | 0.3775 | 1.25 | hold_rising fall_constraint | -422.5 | -421.88 | 0.62 | 21.12 | no |
| rise | 3 | 0.3775 | 1.25 | setup_rising rise_constraint | 181.5 | 181.12 | 0.38 | 9.07 | no |
| rise | 3 | 0.625 | 0.07125 | hold_rising fall_constraint | -23.5 | -28.12 | 4.62 | 3.00 | yes |
| rise | 3 | 0.625 | 0.07125 | setup_rising rise_constraint | 82.0 | 80.50 | 1.50 | 4.10 | no |
| rise | 3 | 0.625 | 0.19375 | hold_rising fall_constraint | -82.5 | -82.25 | 0.25 | 4.12 | no |
| rise | 3 | 0.625 | 0.19375 | setup_rising rise_constraint | 111.0 | 110.12 | 0.87 | 5.55 | no |
| rise | 3 | 0.625 | 0.31625 | hold_rising fall_constraint | -137.0 | -137.25 | 0.25 | 6.85 | no |
| rise | 3 | 0.625 | 0.31625 | setup_rising rise_constraint | 129.5 | 129.38 | 0.12 | 6.47 | no |
| rise | 3 | 0.625 | 0.43875 | hold_rising fall_constraint | -183.0 | -184.88 | 1.88 | 9.15 | no |
| rise | 3 | 0.625 | 0.43875 | setup_rising rise_constraint | 143.5 | 143.37 | 0.13 | 7.18 | no |
| rise | 3 | 0.625 | 0.75 | hold_rising fall_constraint | -283.5 | -280.38 | 3.13 | 14.18 | no |
| rise | 3 | 0.625 | 0.75 | setup_rising rise_constraint | 167.0 | 164.00 | 3.00 | 8.35 | no |
| rise | 3 | 0.625 | 1.25 | hold_rising fall_constraint | -413.0 | -411.88 | 1.12 | 20.65 | no |
| rise | 3 | 0.625 | 1.25 | setup_rising rise_constraint | 185.0 | 183.75 | 1.25 | 9.25 | no |
| rise | 3 | 0.875 | 0.07125 | hold_rising fall_constraint | -17.5 | -21.25 | 3.75 | 3.00 | yes |
| rise | 3 | 0.875 | 0.07125 | setup_rising rise_constraint | 92.5 | 90.87 | 1.63 | 4.62 | no |
| rise | 3 | 0.875 | 0.19375 | hold_rising fall_constraint | -77.5 | -76.38 | 1.13 | 3.88 | no |
| rise | 3 | 0.875 | 0.19375 | setup_rising rise_constraint | 121.0 | 120.00 | 1.00 | 6.05 | no |
| rise | 3 | 0.875 | 0.31625 | hold_rising fall_constraint | -132.0 | -130.62 | 1.38 | 6.60 | no |
| rise | 3 | 0.875 | 0.31625 | setup_rising rise_constraint | 139.0 | 138.87 | 0.13 | 6.95 | no |
| rise | 3 | 0.875 | 0.43875 | hold_rising fall_constraint | -178.0 | -177.50 | 0.50 | 8.90 | no |
| rise | 3 | 0.875 | 0.43875 | setup_rising rise_constraint | 152.5 | 152.50 | 0.00 | 7.62 | no |
| rise | 3 | 0.875 | 0.75 | hold_rising fall_constraint | -278.0 | -273.88 | 4.12 | 13.90 | no |
| rise | 3 | 0.875 | 0.75 | setup_rising rise_constraint | 175.5 | 172.50 | 3.00 | 8.78 | no |
| rise | 3 | 0.875 | 1.25 | hold_rising fall_constraint | -409.5 | -408.25 | 1.25 | 20.47 | no |
| rise | 3 | 0.875 | 1.25 | setup_rising rise_constraint | 193.0 | 191.50 | 1.50 | 9.65 | no |
| rise | 3 | 1.125 | 0.07125 | hold_rising fall_constraint | -15.5 | -17.50 | 2.00 | 3.00 | no |
| rise | 3 | 1.125 | 0.07125 | setup_rising rise_constraint | 105.0 | 103.50 | 1.50 | 5.25 | no |
| rise | 3 | 1.125 | 0.19375 | hold_rising fall_constraint | -72.5 | -70.75 | 1.75 | 3.62 | no |
| rise | 3 | 1.125 | 0.19375 | setup_rising rise_constraint | 133.5 | 132.50 | 1.00 | 6.68 | no |
| rise | 3 | 1.125 | 0.31625 | hold_rising fall_constraint | -125.0 | -124.50 | 0.50 | 6.25 | no |
| rise | 3 | 1.125 | 0.31625 | setup_rising rise_constraint | 151.5 | 151.12 | 0.38 | 7.58 | no |
| rise | 3 | 1.125 | 0.43875 | hold_rising fall_constraint | -172.5 | -172.00 | 0.50 | 8.63 | no |
| rise | 3 | 1.125 | 0.43875 | setup_rising rise_constraint | 164.5 | 164.38 | 0.12 | 8.23 | no |
| rise | 3 | 1.125 | 0.75 | hold_rising fall_constraint | -276.0 | -269.38 | 6.62 | 13.80 | no |
| rise | 3 | 1.125 | 0.75 | setup_rising rise_constraint | 186.5 | 183.88 | 2.63 | 9.33 | no |
| rise | 3 | 1.125 | 1.25 | hold_rising fall_constraint | -410.0 | -407.38 | 2.62 | 20.50 | no |
| rise | 3 | 1.125 | 1.25 | setup_rising rise_constraint | 203.5 | 202.12 | 1.37 | 10.17 | no |
| rise | 3 | 1.375 | 0.07125 | hold_rising fall_constraint | -10.0 | -12.75 | 2.75 | 3.00 | yes |
| rise | 3 | 1.375 | 0.07125 | setup_rising rise_constraint | 119.5 | 117.88 | 1.62 | 5.98 | no |
| rise | 3 | 1.375 | 0.19375 | hold_rising fall_constraint | -62.5 | -62.88 | 0.37 | 3.13 | no |
| rise | 3 | 1.375 | 0.19375 | setup_rising rise_constraint | 148.0 | 146.75 | 1.25 | 7.40 | no |
| rise | 3 | 1.375 | 0.31625 | hold_rising fall_constraint | -119.0 | -115.25 | 3.75 | 5.95 | no |
| rise | 3 | 1.375 | 0.31625 | setup_rising rise_constraint | 165.5 | 165.25 | 0.25 | 8.28 | no |
| rise | 3 | 1.375 | 0.43875 | hold_rising fall_constraint | -164.0 | -165.25 | 1.25 | 8.20 | no |
| rise | 3 | 1.375 | 0.43875 | setup_rising rise_constraint | 178.5 | 178.12 | 0.38 | 8.93 | no |
| rise | 3 | 1.375 | 0.75 | hold_rising fall_constraint | -269.5 | -266.25 | 3.25 | 13.48 | no |
| rise | 3 | 1.375 | 0.75 | setup_rising rise_constraint | 200.0 | 197.00 | 3.00 | 10.00 | no |
| rise | 3 | 1.375 | 1.25 | hold_rising fall_constraint | -411.5 | -407.62 | 3.87 | 20.57 | no |
| rise | 3 | 1.375 | 1.25 | setup_rising rise_constraint | 216.0 | 214.75 | 1.25 | 10.80 | no |
| rise | 4 | 0.040625 | 0.040625 | hold_rising fall_constraint | -93.5 | -93.75 | 0.25 | 4.67 | no |
| rise | 4 | 0.040625 | 0.040625 | setup_rising rise_constraint | 71.5 | 74.38 | 2.88 | 3.58 | yes |
| rise | 4 | 0.040625 | 0.101875 | hold_rising fall_constraint | -116.5 | -116.12 | 0.37 | 5.83 | no |
| rise | 4 | 0.040625 | 0.101875 | setup_rising rise_constraint | 91.5 | 94.00 | 2.50 | 4.58 | no |
| rise | 4 | 0.040625 | 0.19375 | hold_rising fall_constraint | -155.5 | -154.88 | 0.63 | 7.78 | no |
| rise | 4 | 0.040625 | 0.19375 | setup_rising rise_constraint | 116.0 | 117.00 | 1.00 | 5.80 | no |
| rise | 4 | 0.040625 | 0.31625 | hold_rising fall_constraint | -205.0 | -203.87 | 1.13 | 10.25 | no |
| rise | 4 | 0.040625 | 0.31625 | setup_rising rise_constraint | 139.5 | 140.75 | 1.25 | 6.98 | no |
| rise | 4 | 0.040625 | 0.43875 | hold_rising fall_constraint | -247.0 | -246.62 | 0.38 | 12.35 | no |
| rise | 4 | 0.040625 | 0.43875 | setup_rising rise_constraint | 157.0 | 158.25 | 1.25 | 7.85 | no |
| rise | 4 | 0.040625 | 0.75 | hold_rising fall_constraint | -337.5 | -332.88 | 4.62 | 16.88 | no |
| rise | 4 | 0.040625 | 0.75 | setup_rising rise_constraint | 185.5 | 183.12 | 2.38 | 9.28 | no |
| rise | 4 | 0.040625 | 1.25 | hold_rising fall_constraint | -455.0 | -453.50 | 1.50 | 22.75 | no |
| rise | 4 | 0.040625 | 1.25 | setup_rising rise_constraint | 207.0 | 206.62 | 0.37 | 10.35 | no |
| rise | 4 | 0.101875 | 0.040625 | hold_rising fall_constraint | -74.0 | -76.50 | 2.50 | 3.70 | no |
| rise | 4 | 0.101875 | 0.040625 | setup_rising rise_constraint | 64.5 | 64.75 | 0.25 | 3.23 | no |
| rise | 4 | 0.101875 | 0.101875 | hold_rising fall_constraint | -98.5 | -99.37 | 0.87 | 4.92 | no |
| rise | 4 | 0.101875 | 0.101875 | setup_rising rise_constraint | 84.0 | 84.12 | 0.12 | 4.20 | no |
| rise | 4 | 0.101875 | 0.19375 | hold_rising fall_constraint | -140.0 | -139.12 | 0.88 | 7.00 | no |
| rise | 4 | 0.101875 | 0.19375 | setup_rising rise_constraint | 107.0 | 106.50 | 0.50 | 5.35 | no |
| rise | 4 | 0.101875 | 0.31625 | hold_rising fall_constraint | -190.0 | -189.50 | 0.50 | 9.50 | no |
| rise | 4 | 0.101875 | 0.31625 | setup_rising rise_constraint | 129.5 | 129.37 | 0.13 | 6.47 | no |
| rise | 4 | 0.101875 | 0.43875 | hold_rising fall_constraint | -233.5 | -233.75 | 0.25 | 11.68 | no |
| rise | 4 | 0.101875 | 0.43875 | setup_rising rise_constraint | 146.0 | 146.12 | 0.13 | 7.30 | no |
| rise | 4 | 0.101875 | 0.75 | hold_rising fall_constraint | -326.5 | -322.50 | 4.00 | 16.33 | no |
| rise | 4 | 0.101875 | 0.75 | setup_rising rise_constraint | 173.5 | 170.25 | 3.25 | 8.68 | no |
| rise | 4 | 0.101875 | 1.25 | hold_rising fall_constraint | -447.5 | -446.13 | 1.37 | 22.38 | no |
| rise | 4 | 0.101875 | 1.25 | setup_rising rise_constraint | 194.5 | 193.12 | 1.38 | 9.73 | no |
| rise | 4 | 0.19375 | 0.040625 | hold_rising fall_constraint | -54.0 | -56.88 | 2.88 | 3.00 | yes |
| rise | 4 | 0.19375 | 0.040625 | setup_rising rise_constraint | 62.0 | 62.38 | 0.38 | 3.10 | no |
| rise | 4 | 0.19375 | 0.101875 | hold_rising fall_constraint | -79.0 | -80.25 | 1.25 | 3.95 | no |
| rise | 4 | 0.19375 | 0.101875 | setup_rising rise_constraint | 81.0 | 81.37 | 0.37 | 4.05 | no |
| rise | 4 | 0.19375 | 0.19375 | hold_rising fall_constraint | -120.5 | -121.00 | 0.50 | 6.02 | no |
| rise | 4 | 0.19375 | 0.19375 | setup_rising rise_constraint | 103.5 | 102.75 | 0.75 | 5.17 | no |
| rise | 4 | 0.19375 | 0.31625 | hold_rising fall_constraint | -173.5 | -172.75 | 0.75 | 8.68 | no |
| rise | 4 | 0.19375 | 0.31625 | setup_rising rise_constraint | 124.0 | 124.38 | 0.38 | 6.20 | no |
| rise | 4 | 0.19375 | 0.43875 | hold_rising fall_constraint | -218.5 | -218.12 | 0.38 | 10.93 | no |
| rise | 4 | 0.19375 | 0.43875 | setup_rising rise_constraint | 139.5 | 140.25 | 0.75 | 6.98 | no |
| rise | 4 | 0.19375 | 0.75 | hold_rising fall_constraint | -313.0 | -309.38 | 3.62 | 15.65 | no |
| rise | 4 | 0.19375 | 0.75 | setup_rising rise_constraint | 166.0 | 163.25 | 2.75 | 8.30 | no |
| rise | 4 | 0.19375 | 1.25 | hold_rising fall_constraint | -437.0 | -435.88 | 1.12 | 21.85 | no |
| rise | 4 | 0.19375 | 1.25 | setup_rising rise_constraint | 186.0 | 185.12 | 0.88 | 9.30 | no |
| rise | 4 | 0.31625 | 0.040625 | hold_rising fall_constraint | -35.5 | -37.13 | 1.63 | 3.00 | no |
| rise | 4 | 0.31625 | 0.040625 | setup_rising rise_constraint | 63.0 | 63.12 | 0.12 | 3.15 | no |
| rise | 4 | 0.31625 | 0.101875 | hold_rising fall_constraint | -60.0 | -61.13 | 1.13 | 3.00 | no |
| rise | 4 | 0.31625 | 0.101875 | setup_rising rise_constraint | 82.0 | 81.75 | 0.25 | 4.10 | no |
| rise | 4 | 0.31625 | 0.19375 | hold_rising fall_constraint | -102.5 | -102.75 | 0.25 | 5.12 | no |
| rise | 4 | 0.31625 | 0.19375 | setup_rising rise_constraint | 103.5 | 102.38 | 1.12 | 5.17 | no |
| rise | 4 | 0.31625 | 0.31625 | hold_rising fall_constraint | -157.0 | -155.50 | 1.50 | 7.85 | no |
| rise | 4 | 0.31625 | 0.31625 | setup_rising rise_constraint | 123.0 | 123.00 | 0.00 | 6.15 | no |
| rise | 4 | 0.31625 | 0.43875 | hold_rising fall_constraint | -202.5 | -202.12 | 0.38 | 10.12 | no |
| rise | 4 | 0.31625 | 0.43875 | setup_rising rise_constraint | 138.0 | 138.00 | 0.00 | 6.90 | no |
| rise | 4 | 0.31625 | 0.75 | hold_rising fall_constraint | -300.0 | -295.62 | 4.37 | 15.00 | no |
| rise | 4 | 0.31625 | 0.75 | setup_rising rise_constraint | 163.0 | 159.87 | 3.13 | 8.15 | no |
| rise | 4 | 0.31625 | 1.25 | hold_rising fall_constraint | -426.5 | -424.88 | 1.62 | 21.33 | no |
| rise | 4 | 0.31625 | 1.25 | setup_rising rise_constraint | 182.0 | 180.62 | 1.38 | 9.10 | no |
| rise | 4 | 0.43875 | 0.040625 | hold_rising fall_constraint | -22.5 | -24.75 | 2.25 | 3.00 | no |
| rise | 4 | 0.43875 | 0.040625 | setup_rising rise_constraint | 66.0 | 65.88 | 0.12 | 3.30 | no |
| rise | 4 | 0.43875 | 0.101875 | hold_rising fall_constraint | -46.0 | -48.62 | 2.63 | 3.00 | yes |
| rise | 4 | 0.43875 | 0.101875 | setup_rising rise_constraint | 85.0 | 84.38 | 0.62 | 4.25 | no |
| rise | 4 | 0.43875 | 0.19375 | hold_rising fall_constraint | -92.0 | -90.62 | 1.37 | 4.60 | no |
| rise | 4 | 0.43875 | 0.19375 | setup_rising rise_constraint | 105.5 | 104.50 | 1.00 | 5.28 | no |
| rise | 4 | 0.43875 | 0.31625 | hold_rising fall_constraint | -146.5 | -144.75 | 1.75 | 7.32 | no |
| rise | 4 | 0.43875 | 0.31625 | setup_rising rise_constraint | 124.5 | 124.38 | 0.13 | 6.23 | no |
| rise | 4 | 0.43875 | 0.43875 | hold_rising fall_constraint | -192.5 | -192.12 | 0.38 | 9.62 | no |
| rise | 4 | 0.43875 | 0.43875 | setup_rising rise_constraint | 139.0 | 138.88 | 0.12 | 6.95 | no |
| rise | 4 | 0.43875 | 0.75 | hold_rising fall_constraint | -293.0 | -286.75 | 6.25 | 14.65 | no |
| rise | 4 | 0.43875 | 0.75 | setup_rising rise_constraint | 163.0 | 160.12 | 2.88 | 8.15 | no |
| rise | 4 | 0.43875 | 1.25 | hold_rising fall_constraint | -418.5 | -417.50 | 1.00 | 20.93 | no |
| rise | 4 | 0.43875 | 1.25 | setup_rising rise_constraint | 182.0 | 180.25 | 1.75 | 9.10 | no |
| rise | 4 | 0.625 | 0.040625 | hold_rising fall_constraint | -13.0 | -14.50 | 1.50 | 3.00 | no |
| rise | 4 | 0.625 | 0.040625 | setup_rising rise_constraint | 72.0 | 72.25 | 0.25 | 3.60 | no |
| rise | 4 | 0.625 | 0.101875 | hold_rising fall_constraint | -39.0 | -39.12 | 0.12 | 3.00 | no |
| rise | 4 | 0.625 | 0.101875 | setup_rising rise_constraint | 90.5 | 90.50 | 0.00 | 4.53 | no |
| rise | 4 | 0.625 | 0.19375 | hold_rising fall_constraint | -82.5 | -82.25 | 0.25 | 4.12 | no |
| rise | 4 | 0.625 | 0.19375 | setup_rising rise_constraint | 111.0 | 110.12 | 0.87 | 5.55 | no |
| rise | 4 | 0.625 | 0.31625 | hold_rising fall_constraint | -137.0 | -137.25 | 0.25 | 6.85 | no |
| rise | 4 | 0.625 | 0.31625 | setup_rising rise_constraint | 129.5 | 129.38 | 0.12 | 6.47 | no |
| rise | 4 | 0.625 | 0.43875 | hold_rising fall_constraint | -183.0 | -184.88 | 1.88 | 9.15 | no |
| rise | 4 | 0.625 | 0.43875 | setup_rising rise_constraint | 143.5 | 143.37 | 0.13 | 7.18 | no |
| rise | 4 | 0.625 | 0.75 | hold_rising fall_constraint | -283.5 | -280.38 | 3.13 | 14.18 | no |
| rise | 4 | 0.625 | 0.75 | setup_rising rise_constraint | 167.0 | 164.00 | 3.00 | 8.35 | no |
| rise | 4 | 0.625 | 1.25 | hold_rising fall_constraint | -413.0 | -411.88 | 1.12 | 20.65 | no |
| rise | 4 | 0.625 | 1.25 | setup_rising rise_constraint | 185.0 | 183.75 | 1.25 | 9.25 | no |
| rise | 4 | 0.875 | 0.040625 | hold_rising fall_constraint | -7.5 | -6.50 | 1.00 | 3.00 | no |
| rise | 4 | 0.875 | 0.040625 | setup_rising rise_constraint | 82.5 | 82.88 | 0.37 | 4.12 | no |
| rise | 4 | 0.875 | 0.101875 | hold_rising fall_constraint | -32.0 | -32.75 | 0.75 | 3.00 | no |
| rise | 4 | 0.875 | 0.101875 | setup_rising rise_constraint | 101.0 | 100.75 | 0.25 | 5.05 | no |
| rise | 4 | 0.875 | 0.19375 | hold_rising fall_constraint | -77.5 | -76.38 | 1.13 | 3.88 | no |
| rise | 4 | 0.875 | 0.19375 | setup_rising rise_constraint | 121.0 | 120.00 | 1.00 | 6.05 | no |
| rise | 4 | 0.875 | 0.31625 | hold_rising fall_constraint | -132.0 | -130.62 | 1.38 | 6.60 | no |
| rise | 4 | 0.875 | 0.31625 | setup_rising rise_constraint | 139.0 | 138.87 | 0.13 | 6.95 | no |
| rise | 4 | 0.875 | 0.43875 | hold_rising fall_constraint | -178.0 | -177.50 | 0.50 | 8.90 | no |
| rise | 4 | 0.875 | 0.43875 | setup_rising rise_constraint | 152.5 | 152.50 | 0.00 | 7.62 | no |
| rise | 4 | 0.875 | 0.75 | hold_rising fall_constraint | -278.0 | -273.88 | 4.12 | 13.90 | no |
| rise | 4 | 0.875 | 0.75 | setup_rising rise_constraint | 175.5 | 172.50 | 3.00 | 8.78 | no |
| rise | 4 | 0.875 | 1.25 | hold_rising fall_constraint | -409.5 | -408.25 | 1.25 | 20.47 | no |
| rise | 4 | 0.875 | 1.25 | setup_rising rise_constraint | 193.0 | 191.50 | 1.50 | 9.65 | no |
| rise | 4 | 1.125 | 0.040625 | hold_rising fall_constraint | -2.5 | -3.50 | 1.00 | 3.00 | no |
| rise | 4 | 1.125 | 0.040625 | setup_rising rise_constraint | 95.5 | 95.50 | 0.00 | 4.78 | no |
| rise | 4 | 1.125 | 0.101875 | hold_rising fall_constraint | -29.5 | -29.25 | 0.25 | 3.00 | no |
| rise | 4 | 1.125 | 0.101875 | setup_rising rise_constraint | 113.5 | 113.25 | 0.25 | 5.67 | no |
| rise | 4 | 1.125 | 0.19375 | hold_rising fall_constraint | -72.5 | -70.75 | 1.75 | 3.62 | no |
| rise | 4 | 1.125 | 0.19375 | setup_rising rise_constraint | 133.5 | 132.50 | 1.00 | 6.68 | no |
| rise | 4 | 1.125 | 0.31625 | hold_rising fall_constraint | -125.0 | -124.50 | 0.50 | 6.25 | no |
| rise | 4 | 1.125 | 0.31625 | setup_rising rise_constraint | 151.5 | 151.12 | 0.38 | 7.58 | no |
| rise | 4 | 1.125 | 0.43875 | hold_rising fall_constraint | -172.5 | -172.00 | 0.50 | 8.63 | no |
| rise | 4 | 1.125 | 0.43875 | setup_rising rise_constraint | 164.5 | 164.38 | 0.12 | 8.23 | no |
| rise | 4 | 1.125 | 0.75 | hold_rising fall_constraint | -276.0 | -269.38 | 6.62 | 13.80 | no |
| rise | 4 | 1.125 | 0.75 | setup_rising rise_constraint | 186.5 | 183.88 | 2.63 | 9.33 | no |
| rise | 4 | 1.125 | 1.25 | hold_rising fall_constraint | -410.0 | -407.38 | 2.62 | 20.50 | no |
| rise | 4 | 1.125 | 1.25 | setup_rising rise_constraint | 203.5 | 202.12 | 1.37 | 10.17 | no |
| rise | 4 | 1.3125 | 0.040625 | hold_rising fall_constraint | -2.5 | -1.25 | 1.25 | 3.00 | no |
| rise | 4 | 1.3125 | 0.040625 | setup_rising rise_constraint | 106.0 | 106.00 | 0.00 | 5.30 | no |
| rise | 4 | 1.3125 | 0.101875 | hold_rising fall_constraint | -27.5 | -25.12 | 2.38 | 3.00 | no |
| rise | 4 | 1.3125 | 0.101875 | setup_rising rise_constraint | 124.0 | 123.75 | 0.25 | 6.20 | no |
| rise | 4 | 1.3125 | 0.19375 | hold_rising fall_constraint | -69.0 | -66.25 | 2.75 | 3.45 | no |
| rise | 4 | 1.3125 | 0.19375 | setup_rising rise_constraint | 144.0 | 142.87 | 1.13 | 7.20 | no |
| rise | 4 | 1.3125 | 0.31625 | hold_rising fall_constraint | -119.0 | -119.50 | 0.50 | 5.95 | no |
| rise | 4 | 1.3125 | 0.31625 | setup_rising rise_constraint | 162.0 | 161.38 | 0.62 | 8.10 | no |
| rise | 4 | 1.3125 | 0.43875 | hold_rising fall_constraint | -165.0 | -167.75 | 2.75 | 8.25 | no |
| rise | 4 | 1.3125 | 0.43875 | setup_rising rise_constraint | 175.0 | 174.38 | 0.62 | 8.75 | no |
| rise | 4 | 1.3125 | 0.75 | hold_rising fall_constraint | -271.0 | -267.75 | 3.25 | 13.55 | no |
| rise | 4 | 1.3125 | 0.75 | setup_rising rise_constraint | 196.5 | 193.38 | 3.13 | 9.83 | no |
| rise | 4 | 1.3125 | 1.25 | hold_rising fall_constraint | -412.5 | -407.88 | 4.62 | 20.62 | no |
| rise | 4 | 1.3125 | 1.25 | setup_rising rise_constraint | 212.5 | 211.25 | 1.25 | 10.62 | no |
| rise | 4 | 1.4375 | 0.040625 | hold_rising fall_constraint | 4.5 | 1.50 | 3.00 | 3.00 | yes |
| rise | 4 | 1.4375 | 0.040625 | setup_rising rise_constraint | 114.0 | 113.62 | 0.37 | 5.70 | no |
| rise | 4 | 1.4375 | 0.101875 | hold_rising fall_constraint | -25.0 | -22.37 | 2.63 | 3.00 | yes |
| rise | 4 | 1.4375 | 0.101875 | setup_rising rise_constraint | 131.5 | 131.25 | 0.25 | 6.58 | no |
| rise | 4 | 1.4375 | 0.19375 | hold_rising fall_constraint | -64.5 | -61.38 | 3.12 | 3.23 | yes |
| rise | 4 | 1.4375 | 0.19375 | setup_rising rise_constraint | 151.5 | 150.38 | 1.12 | 7.58 | no |
| rise | 4 | 1.4375 | 0.31625 | hold_rising fall_constraint | -112.5 | -113.25 | 0.75 | 5.62 | no |
| rise | 4 | 1.4375 | 0.31625 | setup_rising rise_constraint | 169.5 | 168.87 | 0.63 | 8.47 | no |
| rise | 4 | 1.4375 | 0.43875 | hold_rising fall_constraint | -164.5 | -162.75 | 1.75 | 8.23 | no |
| rise | 4 | 1.4375 | 0.43875 | setup_rising rise_constraint | 182.0 | 181.75 | 0.25 | 9.10 | no |
| rise | 4 | 1.4375 | 0.75 | hold_rising fall_constraint | -269.0 | -265.75 | 3.25 | 13.45 | no |
| rise | 4 | 1.4375 | 0.75 | setup_rising rise_constraint | 203.5 | 200.38 | 3.13 | 10.17 | no |
| rise | 4 | 1.4375 | 1.25 | hold_rising fall_constraint | -411.0 | -408.00 | 3.00 | 20.55 | no |
| rise | 4 | 1.4375 | 1.25 | setup_rising rise_constraint | 219.5 | 218.00 | 1.50 | 10.97 | no |
| rise | 5 | 0.0253125 | 0.0253125 | hold_rising fall_constraint | -93.0 | -93.50 | 0.50 | 4.65 | no |
| rise | 5 | 0.0253125 | 0.0253125 | setup_rising rise_constraint | 71.0 | 71.50 | 0.50 | 3.55 | no |
| rise | 5 | 0.0253125 | 0.0559375 | hold_rising fall_constraint | -103.0 | -103.25 | 0.25 | 5.15 | no |
| rise | 5 | 0.0253125 | 0.0559375 | setup_rising rise_constraint | 81.5 | 82.00 | 0.50 | 4.08 | no |
| rise | 5 | 0.0253125 | 0.0865625 | hold_rising fall_constraint | -115.5 | -114.62 | 0.87 | 5.78 | no |
| rise | 5 | 0.0253125 | 0.0865625 | setup_rising rise_constraint | 91.0 | 92.00 | 1.00 | 4.55 | no |
| rise | 5 | 0.0253125 | 0.117188 | hold_rising fall_constraint | -127.5 | -126.88 | 0.62 | 6.38 | no |
| rise | 5 | 0.0253125 | 0.117188 | setup_rising rise_constraint | 100.5 | 101.38 | 0.88 | 5.03 | no |
| rise | 5 | 0.0253125 | 0.19375 | hold_rising fall_constraint | -159.5 | -159.12 | 0.37 | 7.98 | no |
| rise | 5 | 0.0253125 | 0.19375 | setup_rising rise_constraint | 120.5 | 119.88 | 0.62 | 6.02 | no |
| rise | 5 | 0.0253125 | 0.31625 | hold_rising fall_constraint | -209.0 | -207.75 | 1.25 | 10.45 | no |
| rise | 5 | 0.0253125 | 0.31625 | setup_rising rise_constraint | 144.0 | 143.87 | 0.13 | 7.20 | no |
| rise | 5 | 0.0253125 | 0.43875 | hold_rising fall_constraint | -251.0 | -250.12 | 0.88 | 12.55 | no |
| rise | 5 | 0.0253125 | 0.43875 | setup_rising rise_constraint | 161.5 | 161.62 | 0.13 | 8.08 | no |
| rise | 5 | 0.0253125 | 0.75 | hold_rising fall_constraint | -339.5 | -335.50 | 4.00 | 16.98 | no |
| rise | 5 | 0.0253125 | 0.75 | setup_rising rise_constraint | 190.5 | 186.75 | 3.75 | 9.53 | no |
| rise | 5 | 0.0253125 | 1.25 | hold_rising fall_constraint | -456.5 | -455.00 | 1.50 | 22.82 | no |
| rise | 5 | 0.0253125 | 1.25 | setup_rising rise_constraint | 212.0 | 210.50 | 1.50 | 10.60 | no |
| rise | 5 | 0.0559375 | 0.0253125 | hold_rising fall_constraint | -83.0 | -83.75 | 0.75 | 4.15 | no |
| rise | 5 | 0.0559375 | 0.0253125 | setup_rising rise_constraint | 63.5 | 64.00 | 0.50 | 3.18 | no |
| rise | 5 | 0.0559375 | 0.0559375 | hold_rising fall_constraint | -93.5 | -93.75 | 0.25 | 4.67 | no |
| rise | 5 | 0.0559375 | 0.0559375 | setup_rising rise_constraint | 74.0 | 74.38 | 0.37 | 3.70 | no |
| rise | 5 | 0.0559375 | 0.0865625 | hold_rising fall_constraint | -105.0 | -105.50 | 0.50 | 5.25 | no |
| rise | 5 | 0.0559375 | 0.0865625 | setup_rising rise_constraint | 84.0 | 84.25 | 0.25 | 4.20 | no |
| rise | 5 | 0.0559375 | 0.117188 | hold_rising fall_constraint | -117.0 | -117.88 | 0.88 | 5.85 | no |
| rise | 5 | 0.0559375 | 0.117188 | setup_rising rise_constraint | 93.5 | 93.63 | 0.13 | 4.67 | no |
| rise | 5 | 0.0559375 | 0.19375 | hold_rising fall_constraint | -150.5 | -150.25 | 0.25 | 7.52 | no |
| rise | 5 | 0.0559375 | 0.19375 | setup_rising rise_constraint | 113.0 | 112.12 | 0.88 | 5.65 | no |
| rise | 5 | 0.0559375 | 0.31625 | hold_rising fall_constraint | -201.0 | -199.62 | 1.38 | 10.05 | no |
| rise | 5 | 0.0559375 | 0.31625 | setup_rising rise_constraint | 136.0 | 135.87 | 0.13 | 6.80 | no |
| rise | 5 | 0.0559375 | 0.43875 | hold_rising fall_constraint | -244.0 | -243.25 | 0.75 | 12.20 | no |
| rise | 5 | 0.0559375 | 0.43875 | setup_rising rise_constraint | 153.0 | 153.12 | 0.13 | 7.65 | no |
| rise | 5 | 0.0559375 | 0.75 | hold_rising fall_constraint | -334.5 | -330.12 | 4.37 | 16.72 | no |
| rise | 5 | 0.0559375 | 0.75 | setup_rising rise_constraint | 181.5 | 177.88 | 3.63 | 9.07 | no |
| rise | 5 | 0.0559375 | 1.25 | hold_rising fall_constraint | -453.0 | -451.25 | 1.75 | 22.65 | no |
| rise | 5 | 0.0559375 | 1.25 | setup_rising rise_constraint | 203.0 | 201.38 | 1.63 | 10.15 | no |
| rise | 5 | 0.101875 | 0.0253125 | hold_rising fall_constraint | -70.0 | -70.62 | 0.62 | 3.50 | no |
| rise | 5 | 0.101875 | 0.0253125 | setup_rising rise_constraint | 59.0 | 59.75 | 0.75 | 3.00 | no |
| rise | 5 | 0.101875 | 0.0559375 | hold_rising fall_constraint | -80.0 | -80.88 | 0.88 | 4.00 | no |
| rise | 5 | 0.101875 | 0.0559375 | setup_rising rise_constraint | 69.5 | 70.00 | 0.50 | 3.47 | no |
| rise | 5 | 0.101875 | 0.0865625 | hold_rising fall_constraint | -91.5 | -92.88 | 1.38 | 4.58 | no |
| rise | 5 | 0.101875 | 0.0865625 | setup_rising rise_constraint | 79.5 | 79.75 | 0.25 | 3.98 | no |
| rise | 5 | 0.101875 | 0.117188 | hold_rising fall_constraint | -104.5 | -105.50 | 1.00 | 5.22 | no |
| rise | 5 | 0.101875 | 0.117188 | setup_rising rise_constraint | 88.5 | 88.88 | 0.38 | 4.42 | no |
| rise | 5 | 0.101875 | 0.19375 | hold_rising fall_constraint | -140.0 | -139.12 | 0.88 | 7.00 | no |
| rise | 5 | 0.101875 | 0.19375 | setup_rising rise_constraint | 107.0 | 106.50 | 0.50 | 5.35 | no |
| rise | 5 | 0.101875 | 0.31625 | hold_rising fall_constraint | -190.0 | -189.50 | 0.50 | 9.50 | no |
| rise | 5 | 0.101875 | 0.31625 | setup_rising rise_constraint | 129.5 | 129.37 | 0.13 | 6.47 | no |
| rise | 5 | 0.101875 | 0.43875 | hold_rising fall_constraint | -233.5 | -233.75 | 0.25 | 11.68 | no |
| rise | 5 | 0.101875 | 0.43875 | setup_rising rise_constraint | 146.0 | 146.12 | 0.13 | 7.30 | no |
| rise | 5 | 0.101875 | 0.75 | hold_rising fall_constraint | -326.5 | -322.50 | 4.00 | 16.33 | no |
| rise | 5 | 0.101875 | 0.75 | setup_rising rise_constraint | 173.5 | 170.25 | 3.25 | 8.68 | no |
| rise | 5 | 0.101875 | 1.25 | hold_rising fall_constraint | -447.5 | -446.13 | 1.37 | 22.38 | no |
| rise | 5 | 0.101875 | 1.25 | setup_rising rise_constraint | 194.5 | 193.12 | 1.38 | 9.73 | no |
| rise | 5 | 0.19375 | 0.0253125 | hold_rising fall_constraint | -48.5 | -50.38 | 1.88 | 3.00 | no |
| rise | 5 | 0.19375 | 0.0253125 | setup_rising rise_constraint | 57.0 | 57.50 | 0.50 | 3.00 | no |
| rise | 5 | 0.19375 | 0.0559375 | hold_rising fall_constraint | -60.0 | -61.00 | 1.00 | 3.00 | no |
| rise | 5 | 0.19375 | 0.0559375 | setup_rising rise_constraint | 67.0 | 67.62 | 0.62 | 3.35 | no |
| rise | 5 | 0.19375 | 0.0865625 | hold_rising fall_constraint | -72.5 | -73.25 | 0.75 | 3.62 | no |
| rise | 5 | 0.19375 | 0.0865625 | setup_rising rise_constraint | 76.5 | 77.25 | 0.75 | 3.82 | no |
| rise | 5 | 0.19375 | 0.117188 | hold_rising fall_constraint | -85.0 | -86.00 | 1.00 | 4.25 | no |
| rise | 5 | 0.19375 | 0.117188 | setup_rising rise_constraint | 85.5 | 86.13 | 0.63 | 4.28 | no |
| rise | 5 | 0.19375 | 0.19375 | hold_rising fall_constraint | -120.5 | -121.00 | 0.50 | 6.02 | no |
| rise | 5 | 0.19375 | 0.19375 | setup_rising rise_constraint | 103.5 | 102.75 | 0.75 | 5.17 | no |
| rise | 5 | 0.19375 | 0.31625 | hold_rising fall_constraint | -173.5 | -172.75 | 0.75 | 8.68 | no |
| rise | 5 | 0.19375 | 0.31625 | setup_rising rise_constraint | 124.0 | 124.38 | 0.38 | 6.20 | no |
| rise | 5 | 0.19375 | 0.43875 | hold_rising fall_constraint | -218.5 | -218.12 | 0.38 | 10.93 | no |
| rise | 5 | 0.19375 | 0.43875 | setup_rising rise_constraint | 139.5 | 140.25 | 0.75 | 6.98 | no |
| rise | 5 | 0.19375 | 0.75 | hold_rising fall_constraint | -313.0 | -309.38 | 3.62 | 15.65 | no |
| rise | 5 | 0.19375 | 0.75 | setup_rising rise_constraint | 166.0 | 163.25 | 2.75 | 8.30 | no |
| rise | 5 | 0.19375 | 1.25 | hold_rising fall_constraint | -437.0 | -435.88 | 1.12 | 21.85 | no |
| rise | 5 | 0.19375 | 1.25 | setup_rising rise_constraint | 186.0 | 185.12 | 0.88 | 9.30 | no |
| rise | 5 | 0.31625 | 0.0253125 | hold_rising fall_constraint | -30.0 | -30.75 | 0.75 | 3.00 | no |
| rise | 5 | 0.31625 | 0.0253125 | setup_rising rise_constraint | 58.0 | 58.25 | 0.25 | 3.00 | no |
| rise | 5 | 0.31625 | 0.0559375 | hold_rising fall_constraint | -41.5 | -41.13 | 0.37 | 3.00 | no |
| rise | 5 | 0.31625 | 0.0559375 | setup_rising rise_constraint | 68.0 | 68.38 | 0.38 | 3.40 | no |
| rise | 5 | 0.31625 | 0.0865625 | hold_rising fall_constraint | -51.5 | -53.38 | 1.88 | 3.00 | no |
| rise | 5 | 0.31625 | 0.0865625 | setup_rising rise_constraint | 78.0 | 77.88 | 0.12 | 3.90 | no |
| rise | 5 | 0.31625 | 0.117188 | hold_rising fall_constraint | -67.5 | -67.00 | 0.50 | 3.38 | no |
| rise | 5 | 0.31625 | 0.117188 | setup_rising rise_constraint | 86.0 | 86.38 | 0.38 | 4.30 | no |
| rise | 5 | 0.31625 | 0.19375 | hold_rising fall_constraint | -102.5 | -102.75 | 0.25 | 5.12 | no |
| rise | 5 | 0.31625 | 0.19375 | setup_rising rise_constraint | 103.5 | 102.38 | 1.12 | 5.17 | no |
| rise | 5 | 0.31625 | 0.31625 | hold_rising fall_constraint | -157.0 | -155.50 | 1.50 | 7.85 | no |
| rise | 5 | 0.31625 | 0.31625 | setup_rising rise_constraint | 123.0 | 123.00 | 0.00 | 6.15 | no |
| rise | 5 | 0.31625 | 0.43875 | hold_rising fall_constraint | -202.5 | -202.12 | 0.38 | 10.12 | no |
| rise | 5 | 0.31625 | 0.43875 | setup_rising rise_constraint | 138.0 | 138.00 | 0.00 | 6.90 | no |
| rise | 5 | 0.31625 | 0.75 | hold_rising fall_constraint | -300.0 | -295.62 | 4.37 | 15.00 | no |
| rise | 5 | 0.31625 | 0.75 | setup_rising rise_constraint | 163.0 | 159.87 | 3.13 | 8.15 | no |
| rise | 5 | 0.31625 | 1.25 | hold_rising fall_constraint | -426.5 | -424.88 | 1.62 | 21.33 | no |
| rise | 5 | 0.31625 | 1.25 | setup_rising rise_constraint | 182.0 | 180.62 | 1.38 | 9.10 | no |
| rise | 5 | 0.408125 | 0.0253125 | hold_rising fall_constraint | -20.5 | -20.25 | 0.25 | 3.00 | no |
| rise | 5 | 0.408125 | 0.0253125 | setup_rising rise_constraint | 60.0 | 60.13 | 0.13 | 3.00 | no |
| rise | 5 | 0.408125 | 0.0559375 | hold_rising fall_constraint | -29.0 | -30.62 | 1.62 | 3.00 | no |
| rise | 5 | 0.408125 | 0.0559375 | setup_rising rise_constraint | 70.5 | 70.25 | 0.25 | 3.53 | no |
| rise | 5 | 0.408125 | 0.0865625 | hold_rising fall_constraint | -44.5 | -42.50 | 2.00 | 3.00 | no |
| rise | 5 | 0.408125 | 0.0865625 | setup_rising rise_constraint | 79.5 | 79.75 | 0.25 | 3.98 | no |
| rise | 5 | 0.408125 | 0.117188 | hold_rising fall_constraint | -57.0 | -57.00 | 0.00 | 3.00 | no |
| rise | 5 | 0.408125 | 0.117188 | setup_rising rise_constraint | 88.0 | 88.00 | 0.00 | 4.40 | no |
| rise | 5 | 0.408125 | 0.19375 | hold_rising fall_constraint | -93.5 | -93.37 | 0.13 | 4.67 | no |
| rise | 5 | 0.408125 | 0.19375 | setup_rising rise_constraint | 105.0 | 103.62 | 1.37 | 5.25 | no |
| rise | 5 | 0.408125 | 0.31625 | hold_rising fall_constraint | -148.5 | -146.50 | 2.00 | 7.43 | no |
| rise | 5 | 0.408125 | 0.31625 | setup_rising rise_constraint | 124.0 | 123.75 | 0.25 | 6.20 | no |
| rise | 5 | 0.408125 | 0.43875 | hold_rising fall_constraint | -195.0 | -193.62 | 1.38 | 9.75 | no |
| rise | 5 | 0.408125 | 0.43875 | setup_rising rise_constraint | 138.5 | 138.38 | 0.12 | 6.92 | no |
| rise | 5 | 0.408125 | 0.75 | hold_rising fall_constraint | -293.5 | -288.12 | 5.37 | 14.68 | no |
| rise | 5 | 0.408125 | 0.75 | setup_rising rise_constraint | 163.0 | 159.75 | 3.25 | 8.15 | no |
| rise | 5 | 0.408125 | 1.25 | hold_rising fall_constraint | -421.0 | -418.50 | 2.50 | 21.05 | no |
| rise | 5 | 0.408125 | 1.25 | setup_rising rise_constraint | 181.5 | 180.00 | 1.50 | 9.07 | no |
| rise | 5 | 0.469375 | 0.0253125 | hold_rising fall_constraint | -13.5 | -15.00 | 1.50 | 3.00 | no |
| rise | 5 | 0.469375 | 0.0253125 | setup_rising rise_constraint | 62.0 | 61.88 | 0.12 | 3.10 | no |
| rise | 5 | 0.469375 | 0.0559375 | hold_rising fall_constraint | -25.5 | -26.13 | 0.63 | 3.00 | no |
| rise | 5 | 0.469375 | 0.0559375 | setup_rising rise_constraint | 72.0 | 71.88 | 0.12 | 3.60 | no |
| rise | 5 | 0.469375 | 0.0865625 | hold_rising fall_constraint | -37.5 | -38.63 | 1.13 | 3.00 | no |
| rise | 5 | 0.469375 | 0.0865625 | setup_rising rise_constraint | 81.5 | 81.25 | 0.25 | 4.08 | no |
| rise | 5 | 0.469375 | 0.117188 | hold_rising fall_constraint | -53.0 | -52.00 | 1.00 | 3.00 | no |
| rise | 5 | 0.469375 | 0.117188 | setup_rising rise_constraint | 89.5 | 89.63 | 0.13 | 4.48 | no |
| rise | 5 | 0.469375 | 0.19375 | hold_rising fall_constraint | -88.5 | -88.25 | 0.25 | 4.42 | no |
| rise | 5 | 0.469375 | 0.19375 | setup_rising rise_constraint | 106.5 | 105.12 | 1.37 | 5.33 | no |
| rise | 5 | 0.469375 | 0.31625 | hold_rising fall_constraint | -145.5 | -142.50 | 3.00 | 7.27 | no |
| rise | 5 | 0.469375 | 0.31625 | setup_rising rise_constraint | 125.0 | 124.88 | 0.13 | 6.25 | no |
| rise | 5 | 0.469375 | 0.43875 | hold_rising fall_constraint | -191.0 | -190.00 | 1.00 | 9.55 | no |
| rise | 5 | 0.469375 | 0.43875 | setup_rising rise_constraint | 139.5 | 139.25 | 0.25 | 6.98 | no |
| rise | 5 | 0.469375 | 0.75 | hold_rising fall_constraint | -291.0 | -284.88 | 6.12 | 14.55 | no |
| rise | 5 | 0.469375 | 0.75 | setup_rising rise_constraint | 163.5 | 160.37 | 3.13 | 8.18 | no |
| rise | 5 | 0.469375 | 1.25 | hold_rising fall_constraint | -418.5 | -415.50 | 3.00 | 20.93 | no |
| rise | 5 | 0.469375 | 1.25 | setup_rising rise_constraint | 182.0 | 180.50 | 1.50 | 9.10 | no |
| rise | 5 | 0.625 | 0.0253125 | hold_rising fall_constraint | -7.0 | -8.25 | 1.25 | 3.00 | no |
| rise | 5 | 0.625 | 0.0253125 | setup_rising rise_constraint | 67.0 | 67.38 | 0.37 | 3.35 | no |
| rise | 5 | 0.625 | 0.0559375 | hold_rising fall_constraint | -19.0 | -19.25 | 0.25 | 3.00 | no |
| rise | 5 | 0.625 | 0.0559375 | setup_rising rise_constraint | 77.0 | 77.38 | 0.38 | 3.85 | no |
| rise | 5 | 0.625 | 0.0865625 | hold_rising fall_constraint | -30.0 | -32.25 | 2.25 | 3.00 | no |
| rise | 5 | 0.625 | 0.0865625 | setup_rising rise_constraint | 86.5 | 86.62 | 0.12 | 4.33 | no |
| rise | 5 | 0.625 | 0.117188 | hold_rising fall_constraint | -45.5 | -45.88 | 0.38 | 3.00 | no |
| rise | 5 | 0.625 | 0.117188 | setup_rising rise_constraint | 94.5 | 94.88 | 0.38 | 4.73 | no |
| rise | 5 | 0.625 | 0.19375 | hold_rising fall_constraint | -82.5 | -82.25 | 0.25 | 4.12 | no |
| rise | 5 | 0.625 | 0.19375 | setup_rising rise_constraint | 111.0 | 110.12 | 0.87 | 5.55 | no |
| rise | 5 | 0.625 | 0.31625 | hold_rising fall_constraint | -137.0 | -137.25 | 0.25 | 6.85 | no |
| rise | 5 | 0.625 | 0.31625 | setup_rising rise_constraint | 129.5 | 129.38 | 0.12 | 6.47 | no |
| rise | 5 | 0.625 | 0.43875 | hold_rising fall_constraint | -183.0 | -184.88 | 1.88 | 9.15 | no |
| rise | 5 | 0.625 | 0.43875 | setup_rising rise_constraint | 143.5 | 143.37 | 0.13 | 7.18 | no |
| rise | 5 | 0.625 | 0.75 | hold_rising fall_constraint | -283.5 | -280.38 | 3.13 | 14.18 | no |
| rise | 5 | 0.625 | 0.75 | setup_rising rise_constraint | 167.0 | 164.00 | 3.00 | 8.35 | no |
| rise | 5 | 0.625 | 1.25 | hold_rising fall_constraint | -413.0 | -411.88 | 1.12 | 20.65 | no |
| rise | 5 | 0.625 | 1.25 | setup_rising rise_constraint | 185.0 | 183.75 | 1.25 | 9.25 | no |
| rise | 5 | 0.875 | 0.0253125 | hold_rising fall_constraint | 2.5 | -0.38 | 2.88 | 3.00 | yes |
| rise | 5 | 0.875 | 0.0253125 | setup_rising rise_constraint | 78.0 | 78.00 | 0.00 | 3.90 | no |
| rise | 5 | 0.875 | 0.0559375 | hold_rising fall_constraint | -13.5 | -11.88 | 1.62 | 3.00 | no |
| rise | 5 | 0.875 | 0.0559375 | setup_rising rise_constraint | 87.5 | 87.88 | 0.37 | 4.38 | no |
| rise | 5 | 0.875 | 0.0865625 | hold_rising fall_constraint | -23.5 | -25.25 | 1.75 | 3.00 | no |
| rise | 5 | 0.875 | 0.0865625 | setup_rising rise_constraint | 97.0 | 97.00 | 0.00 | 4.85 | no |
| rise | 5 | 0.875 | 0.117188 | hold_rising fall_constraint | -38.5 | -40.00 | 1.50 | 3.00 | no |
| rise | 5 | 0.875 | 0.117188 | setup_rising rise_constraint | 105.0 | 105.00 | 0.00 | 5.25 | no |
| rise | 5 | 0.875 | 0.19375 | hold_rising fall_constraint | -77.5 | -76.38 | 1.13 | 3.88 | no |
| rise | 5 | 0.875 | 0.19375 | setup_rising rise_constraint | 121.0 | 120.00 | 1.00 | 6.05 | no |
| rise | 5 | 0.875 | 0.31625 | hold_rising fall_constraint | -132.0 | -130.62 | 1.38 | 6.60 | no |
| rise | 5 | 0.875 | 0.31625 | setup_rising rise_constraint | 139.0 | 138.87 | 0.13 | 6.95 | no |
| rise | 5 | 0.875 | 0.43875 | hold_rising fall_constraint | -178.0 | -177.50 | 0.50 | 8.90 | no |
| rise | 5 | 0.875 | 0.43875 | setup_rising rise_constraint | 152.5 | 152.50 | 0.00 | 7.62 | no |
| rise | 5 | 0.875 | 0.75 | hold_rising fall_constraint | -278.0 | -273.88 | 4.12 | 13.90 | no |
| rise | 5 | 0.875 | 0.75 | setup_rising rise_constraint | 175.5 | 172.50 | 3.00 | 8.78 | no |
| rise | 5 | 0.875 | 1.25 | hold_rising fall_constraint | -409.5 | -408.25 | 1.25 | 20.47 | no |
| rise | 5 | 0.875 | 1.25 | setup_rising rise_constraint | 193.0 | 191.50 | 1.50 | 9.65 | no |
| rise | 5 | 1.125 | 0.0253125 | hold_rising fall_constraint | 2.5 | 3.12 | 0.62 | 3.00 | no |
| rise | 5 | 1.125 | 0.0253125 | setup_rising rise_constraint | 90.5 | 90.75 | 0.25 | 4.53 | no |
| rise | 5 | 1.125 | 0.0559375 | hold_rising fall_constraint | -7.5 | -8.63 | 1.13 | 3.00 | no |
| rise | 5 | 1.125 | 0.0559375 | setup_rising rise_constraint | 100.5 | 100.50 | 0.00 | 5.03 | no |
| rise | 5 | 1.125 | 0.0865625 | hold_rising fall_constraint | -21.0 | -22.00 | 1.00 | 3.00 | no |
| rise | 5 | 1.125 | 0.0865625 | setup_rising rise_constraint | 109.5 | 109.50 | 0.00 | 5.47 | no |
| rise | 5 | 1.125 | 0.117188 | hold_rising fall_constraint | -35.0 | -36.00 | 1.00 | 3.00 | no |
| rise | 5 | 1.125 | 0.117188 | setup_rising rise_constraint | 117.5 | 117.50 | 0.00 | 5.88 | no |
| rise | 5 | 1.125 | 0.19375 | hold_rising fall_constraint | -72.5 | -70.75 | 1.75 | 3.62 | no |
| rise | 5 | 1.125 | 0.19375 | setup_rising rise_constraint | 133.5 | 132.50 | 1.00 | 6.68 | no |
| rise | 5 | 1.125 | 0.31625 | hold_rising fall_constraint | -125.0 | -124.50 | 0.50 | 6.25 | no |
| rise | 5 | 1.125 | 0.31625 | setup_rising rise_constraint | 151.5 | 151.12 | 0.38 | 7.58 | no |
| rise | 5 | 1.125 | 0.43875 | hold_rising fall_constraint | -172.5 | -172.00 | 0.50 | 8.63 | no |
| rise | 5 | 1.125 | 0.43875 | setup_rising rise_constraint | 164.5 | 164.38 | 0.12 | 8.23 | no |
| rise | 5 | 1.125 | 0.75 | hold_rising fall_constraint | -276.0 | -269.38 | 6.62 | 13.80 | no |
| rise | 5 | 1.125 | 0.75 | setup_rising rise_constraint | 186.5 | 183.88 | 2.63 | 9.33 | no |
| rise | 5 | 1.125 | 1.25 | hold_rising fall_constraint | -410.0 | -407.38 | 2.62 | 20.50 | no |
| rise | 5 | 1.125 | 1.25 | setup_rising rise_constraint | 203.5 | 202.12 | 1.37 | 10.17 | no |
| rise | 5 | 1.3125 | 0.0253125 | hold_rising fall_constraint | 7.5 | 4.75 | 2.75 | 3.00 | yes |
| rise | 5 | 1.3125 | 0.0253125 | setup_rising rise_constraint | 101.5 | 101.25 | 0.25 | 5.08 | no |
| rise | 5 | 1.3125 | 0.0559375 | hold_rising fall_constraint | -6.5 | -6.00 | 0.50 | 3.00 | no |
| rise | 5 | 1.3125 | 0.0559375 | setup_rising rise_constraint | 111.0 | 111.00 | 0.00 | 5.55 | no |
| rise | 5 | 1.3125 | 0.0865625 | hold_rising fall_constraint | -19.5 | -18.38 | 1.12 | 3.00 | no |
| rise | 5 | 1.3125 | 0.0865625 | setup_rising rise_constraint | 120.0 | 120.00 | 0.00 | 6.00 | no |
| rise | 5 | 1.3125 | 0.117188 | hold_rising fall_constraint | -32.5 | -31.50 | 1.00 | 3.00 | no |
| rise | 5 | 1.3125 | 0.117188 | setup_rising rise_constraint | 128.0 | 128.00 | 0.00 | 6.40 | no |
| rise | 5 | 1.3125 | 0.19375 | hold_rising fall_constraint | -69.0 | -66.25 | 2.75 | 3.45 | no |
| rise | 5 | 1.3125 | 0.19375 | setup_rising rise_constraint | 144.0 | 142.87 | 1.13 | 7.20 | no |
| rise | 5 | 1.3125 | 0.31625 | hold_rising fall_constraint | -119.0 | -119.50 | 0.50 | 5.95 | no |
| rise | 5 | 1.3125 | 0.31625 | setup_rising rise_constraint | 162.0 | 161.38 | 0.62 | 8.10 | no |
| rise | 5 | 1.3125 | 0.43875 | hold_rising fall_constraint | -165.0 | -167.75 | 2.75 | 8.25 | no |
| rise | 5 | 1.3125 | 0.43875 | setup_rising rise_constraint | 175.0 | 174.38 | 0.62 | 8.75 | no |
| rise | 5 | 1.3125 | 0.75 | hold_rising fall_constraint | -271.0 | -267.75 | 3.25 | 13.55 | no |
| rise | 5 | 1.3125 | 0.75 | setup_rising rise_constraint | 196.5 | 193.38 | 3.13 | 9.83 | no |
| rise | 5 | 1.3125 | 1.25 | hold_rising fall_constraint | -412.5 | -407.88 | 4.62 | 20.62 | no |
| rise | 5 | 1.3125 | 1.25 | setup_rising rise_constraint | 212.5 | 211.25 | 1.25 | 10.62 | no |
| rise | 5 | 1.40625 | 0.0253125 | hold_rising fall_constraint | 7.0 | 7.50 | 0.50 | 3.00 | no |
| rise | 5 | 1.40625 | 0.0253125 | setup_rising rise_constraint | 107.0 | 107.00 | 0.00 | 5.35 | no |
| rise | 5 | 1.40625 | 0.0559375 | hold_rising fall_constraint | -7.0 | -4.25 | 2.75 | 3.00 | yes |
| rise | 5 | 1.40625 | 0.0559375 | setup_rising rise_constraint | 116.5 | 116.62 | 0.13 | 5.83 | no |
| rise | 5 | 1.40625 | 0.0865625 | hold_rising fall_constraint | -19.0 | -17.63 | 1.37 | 3.00 | no |
| rise | 5 | 1.40625 | 0.0865625 | setup_rising rise_constraint | 125.5 | 125.50 | 0.00 | 6.28 | no |
| rise | 5 | 1.40625 | 0.117188 | hold_rising fall_constraint | -31.5 | -30.25 | 1.25 | 3.00 | no |
| rise | 5 | 1.40625 | 0.117188 | setup_rising rise_constraint | 133.5 | 133.50 | 0.00 | 6.68 | no |
| rise | 5 | 1.40625 | 0.19375 | hold_rising fall_constraint | -59.5 | -63.88 | 4.37 | 3.00 | yes |
| rise | 5 | 1.40625 | 0.19375 | setup_rising rise_constraint | 150.0 | 148.38 | 1.63 | 7.50 | no |
| rise | 5 | 1.40625 | 0.31625 | hold_rising fall_constraint | -115.5 | -116.12 | 0.62 | 5.78 | no |
| rise | 5 | 1.40625 | 0.31625 | setup_rising rise_constraint | 167.5 | 166.87 | 0.63 | 8.38 | no |
| rise | 5 | 1.40625 | 0.43875 | hold_rising fall_constraint | -167.5 | -163.88 | 3.63 | 8.38 | no |
| rise | 5 | 1.40625 | 0.43875 | setup_rising rise_constraint | 180.0 | 179.88 | 0.13 | 9.00 | no |
| rise | 5 | 1.40625 | 0.75 | hold_rising fall_constraint | -271.5 | -265.62 | 5.87 | 13.58 | no |
| rise | 5 | 1.40625 | 0.75 | setup_rising rise_constraint | 201.5 | 198.62 | 2.88 | 10.08 | no |
| rise | 5 | 1.40625 | 1.25 | hold_rising fall_constraint | -413.0 | -408.12 | 4.87 | 20.65 | no |
| rise | 5 | 1.40625 | 1.25 | setup_rising rise_constraint | 217.5 | 216.25 | 1.25 | 10.88 | no |
| rise | 5 | 1.46875 | 0.0253125 | hold_rising fall_constraint | 9.5 | 8.50 | 1.00 | 3.00 | no |
| rise | 5 | 1.46875 | 0.0253125 | setup_rising rise_constraint | 111.0 | 110.87 | 0.12 | 5.55 | no |
| rise | 5 | 1.46875 | 0.0559375 | hold_rising fall_constraint | -4.0 | -4.50 | 0.50 | 3.00 | no |
| rise | 5 | 1.46875 | 0.0559375 | setup_rising rise_constraint | 120.5 | 120.38 | 0.12 | 6.02 | no |
| rise | 5 | 1.46875 | 0.0865625 | hold_rising fall_constraint | -15.5 | -17.38 | 1.88 | 3.00 | no |
| rise | 5 | 1.46875 | 0.0865625 | setup_rising rise_constraint | 129.5 | 129.25 | 0.25 | 6.47 | no |
| rise | 5 | 1.46875 | 0.117188 | hold_rising fall_constraint | -27.5 | -29.63 | 2.13 | 3.00 | no |
| rise | 5 | 1.46875 | 0.117188 | setup_rising rise_constraint | 137.5 | 137.25 | 0.25 | 6.88 | no |
| rise | 5 | 1.46875 | 0.19375 | hold_rising fall_constraint | -62.0 | -60.50 | 1.50 | 3.10 | no |
| rise | 5 | 1.46875 | 0.19375 | setup_rising rise_constraint | 153.5 | 152.25 | 1.25 | 7.68 | no |
| rise | 5 | 1.46875 | 0.31625 | hold_rising fall_constraint | -117.5 | -111.87 | 5.63 | 5.88 | yes |
| rise | 5 | 1.46875 | 0.31625 | setup_rising rise_constraint | 171.0 | 170.75 | 0.25 | 8.55 | no |
| rise | 5 | 1.46875 | 0.43875 | hold_rising fall_constraint | -161.5 | -161.38 | 0.12 | 8.08 | no |
| rise | 5 | 1.46875 | 0.43875 | setup_rising rise_constraint | 184.0 | 183.62 | 0.38 | 9.20 | no |
| rise | 5 | 1.46875 | 0.75 | hold_rising fall_constraint | -271.5 | -264.12 | 7.37 | 13.58 | no |
| rise | 5 | 1.46875 | 0.75 | setup_rising rise_constraint | 205.0 | 202.25 | 2.75 | 10.25 | no |
| rise | 5 | 1.46875 | 1.25 | hold_rising fall_constraint | -412.5 | -407.88 | 4.62 | 20.62 | no |
| rise | 5 | 1.46875 | 1.25 | setup_rising rise_constraint | 221.0 | 219.75 | 1.25 | 11.05 | no |

| setup move | round | missing cell, CLK (ns) | D (ns) | CLK side error | D side error | split |
|---|---|---|---|---|---|---|
| fall | 1 | 0.01 to 0.5 | 0.01 to 0.5 | 3.25 | 3.59 | CLK, D |
| fall | 1 | 0.5 to 1.5 | 0.01 to 0.5 | 1.00 | 3.58 | CLK, D |
| fall | 2 | 0.01 to 0.255 | 0.01 to 0.255 | 1.37 | 0.43 | CLK |
| fall | 2 | 0.01 to 0.255 | 0.255 to 0.5 | 1.67 | 0.40 | CLK |
| fall | 2 | 0.255 to 0.5 | 0.01 to 0.255 | 0.18 | 2.62 | D |
| fall | 2 | 0.255 to 0.5 | 0.5 to 1.5 | 0.18 | 1.36 | D |
| fall | 2 | 0.5 to 1 | 0.01 to 0.255 | 0.33 | 2.30 | D |
| fall | 2 | 0.5 to 1 | 0.5 to 1.5 | 0.20 | 1.23 | D |
| fall | 2 | 1 to 1.5 | 0.01 to 0.255 | 0.13 | 1.53 | D |
| fall | 2 | 1 to 1.5 | 0.5 to 1.5 | 0.07 | 1.01 | D |
| fall | 3 | 0.01 to 0.1325 | 0.01 to 0.1325 | 0.76 | 0.28 | CLK |
| rise | 1 | 0.01 to 0.5 | 0.01 to 0.5 | 5.75 | 0.91 | CLK, D |
| rise | 1 | 0.5 to 1.5 | 0.01 to 0.5 | 1.58 | 2.68 | CLK, D |
| rise | 2 | 0.01 to 0.255 | 0.01 to 0.255 | 1.75 | 1.10 | CLK, D |
| rise | 2 | 0.01 to 0.255 | 0.255 to 0.5 | 1.67 | 0.34 | CLK |
| rise | 2 | 0.255 to 0.5 | 0.01 to 0.255 | 0.67 | 2.00 | D |
| rise | 2 | 0.255 to 0.5 | 0.5 to 1.5 | 0.16 | 1.16 | D |
| rise | 2 | 0.5 to 1 | 0.01 to 0.255 | 0.83 | 2.00 | CLK, D |
| rise | 2 | 0.5 to 1 | 0.5 to 1.5 | 0.12 | 0.88 | D |
| rise | 2 | 1 to 1.5 | 0.01 to 0.255 | 0.22 | 1.14 | D |
| rise | 2 | 1 to 1.5 | 0.255 to 0.5 | 0.53 | 0.62 | CLK, D |
| rise | 2 | 1 to 1.5 | 0.5 to 1.5 | 0.26 | 0.93 | D |
| rise | 3 | 0.01 to 0.1325 | 0.01 to 0.1325 | 1.83 | 0.63 | CLK |
| rise | 3 | 0.1325 to 0.255 | 0.01 to 0.1325 | 0.25 | 0.63 | D |
| rise | 3 | 0.255 to 0.5 | 0.01 to 0.1325 | 0.67 | 0.58 | CLK, D |
| rise | 3 | 0.5 to 0.75 | 0.01 to 0.1325 | 0.75 | 1.42 | D |
| rise | 3 | 0.75 to 1 | 0.01 to 0.1325 | 0.50 | 1.42 | D |
| rise | 3 | 1.25 to 1.5 | 0.01 to 0.1325 | 0.67 | 0.75 | CLK, D |
| rise | 4 | 0.01 to 0.07125 | 0.01 to 0.07125 | 0.98 | 0.07 | CLK |
| rise | 4 | 0.1325 to 0.255 | 0.01 to 0.07125 | 0.61 | 1.00 | D |
| rise | 4 | 0.3775 to 0.5 | 0.07125 to 0.1325 | 0.58 | 0.67 | CLK, D |
| rise | 4 | 1.375 to 1.5 | 0.01 to 0.07125 | 1.00 | 0.75 | CLK |
| rise | 4 | 1.375 to 1.5 | 0.07125 to 0.1325 | 1.08 | 0.17 | CLK |
| rise | 4 | 1.375 to 1.5 | 0.1325 to 0.255 | 1.08 | 0.72 | CLK |

## Grids of pin SCD


| SCD's setup move | CLK index (ns) | SCD index (ns) |
|---|---|---|
| fall | 0.01, 0.1325, 0.255, 0.5, 1.5 | 0.01, 0.255, 0.5, 1, 1.5 |
| rise | 0.01, 0.5, 1.5 | 0.01, 0.5, 1.5 |

Screening of D at the kit's pairs: the levels disagree (largest difference 41.500 ps, tolerance 0.5 ps; hold weste_harris differs by 41.500 ps at SCE rise CLK 0.01 ns, D 1.5 ns). Off the kit's pairs the grid runs SCE=1 D=0, SCE=1 D=1.

Each round measures the grid and the centre of every cell. A centre further than 0.8 of the bound (5 % or 3 ps) from the bilinear value of a written table misses; each missing cell is split at its centre in the axis whose side midpoints need it (errors as a share of the bound).

| setup move | round | CLK (ns) | SCD (ns) | table | figure (ps) | bilinear (ps) | error (ps) | bound (ps) | miss |
|---|---|---|---|---|---|---|---|---|---|
| fall | 1 | 0.255 | 0.255 | hold_rising rise_constraint | -142.5 | -139.38 | 3.13 | 7.12 | no |
| fall | 1 | 0.255 | 0.255 | setup_rising fall_constraint | 324.0 | 337.75 | 13.75 | 16.20 | yes |
| fall | 1 | 0.255 | 1 | hold_rising rise_constraint | -214.0 | -210.25 | 3.75 | 10.70 | no |
| fall | 1 | 0.255 | 1 | setup_rising fall_constraint | 571.5 | 574.00 | 2.50 | 28.57 | no |
| fall | 1 | 1 | 0.255 | hold_rising rise_constraint | -185.5 | -178.62 | 6.88 | 9.28 | no |
| fall | 1 | 1 | 0.255 | setup_rising fall_constraint | 314.0 | 319.62 | 5.63 | 15.70 | no |
| fall | 1 | 1 | 1 | hold_rising rise_constraint | -261.5 | -255.38 | 6.12 | 13.07 | no |
| fall | 1 | 1 | 1 | setup_rising fall_constraint | 564.5 | 558.12 | 6.37 | 28.22 | no |
| fall | 2 | 0.1325 | 0.255 | hold_rising rise_constraint | -139.0 | -133.25 | 5.75 | 6.95 | yes |
| fall | 2 | 0.1325 | 0.255 | setup_rising fall_constraint | 334.0 | 342.50 | 8.50 | 16.70 | no |
| fall | 2 | 0.1325 | 1 | hold_rising rise_constraint | -207.0 | -202.62 | 4.37 | 10.35 | no |
| fall | 2 | 0.1325 | 1 | setup_rising fall_constraint | 581.0 | 578.25 | 2.75 | 29.05 | no |
| fall | 2 | 0.3775 | 0.255 | hold_rising rise_constraint | -148.0 | -139.12 | 8.88 | 7.40 | yes |
| fall | 2 | 0.3775 | 0.255 | setup_rising fall_constraint | 318.0 | 317.75 | 0.25 | 15.90 | no |
| fall | 2 | 0.3775 | 1 | hold_rising rise_constraint | -221.5 | -212.38 | 9.12 | 11.07 | yes |
| fall | 2 | 0.3775 | 1 | setup_rising fall_constraint | 566.0 | 554.75 | 11.25 | 28.30 | no |
| fall | 2 | 1 | 0.255 | hold_rising rise_constraint | -185.5 | -178.62 | 6.88 | 9.28 | no |
| fall | 2 | 1 | 0.255 | setup_rising fall_constraint | 314.0 | 319.62 | 5.63 | 15.70 | no |
| fall | 2 | 1 | 1 | hold_rising rise_constraint | -261.5 | -255.38 | 6.12 | 13.07 | no |
| fall | 2 | 1 | 1 | setup_rising fall_constraint | 564.5 | 558.12 | 6.37 | 28.22 | no |
| fall | 3 | 0.07125 | 0.1325 | hold_rising rise_constraint | -116.5 | -115.50 | 1.00 | 5.83 | no |
| fall | 3 | 0.07125 | 0.1325 | setup_rising fall_constraint | 298.5 | 303.62 | 5.12 | 14.92 | no |
| fall | 3 | 0.07125 | 0.3775 | hold_rising rise_constraint | -155.5 | -157.00 | 1.50 | 7.78 | no |
| fall | 3 | 0.07125 | 0.3775 | setup_rising fall_constraint | 387.5 | 393.12 | 5.63 | 19.38 | no |
| fall | 3 | 0.07125 | 0.75 | hold_rising rise_constraint | -191.0 | -190.25 | 0.75 | 9.55 | no |
| fall | 3 | 0.07125 | 0.75 | setup_rising fall_constraint | 514.5 | 516.38 | 1.87 | 25.73 | no |
| fall | 3 | 0.07125 | 1.25 | hold_rising rise_constraint | -215.0 | -217.00 | 2.00 | 10.75 | no |
| fall | 3 | 0.07125 | 1.25 | setup_rising fall_constraint | 658.5 | 662.12 | 3.62 | 32.92 | no |
| fall | 3 | 0.19375 | 0.1325 | hold_rising rise_constraint | -118.0 | -114.62 | 3.38 | 5.90 | no |
| fall | 3 | 0.19375 | 0.1325 | setup_rising fall_constraint | 284.0 | 283.62 | 0.38 | 14.20 | no |
| fall | 3 | 0.19375 | 0.3775 | hold_rising rise_constraint | -158.5 | -156.88 | 1.63 | 7.92 | no |
| fall | 3 | 0.19375 | 0.3775 | setup_rising fall_constraint | 372.5 | 373.12 | 0.62 | 18.62 | no |
| fall | 3 | 0.19375 | 0.75 | hold_rising rise_constraint | -195.5 | -191.75 | 3.75 | 9.78 | no |
| fall | 3 | 0.19375 | 0.75 | setup_rising fall_constraint | 500.0 | 496.75 | 3.25 | 25.00 | no |
| fall | 3 | 0.19375 | 1.25 | hold_rising rise_constraint | -221.5 | -220.12 | 1.37 | 11.07 | no |
| fall | 3 | 0.19375 | 1.25 | setup_rising fall_constraint | 645.0 | 643.25 | 1.75 | 32.25 | no |
| fall | 3 | 0.3775 | 0.1325 | hold_rising rise_constraint | -125.0 | -122.38 | 2.63 | 6.25 | no |
| fall | 3 | 0.3775 | 0.1325 | setup_rising fall_constraint | 273.5 | 273.62 | 0.12 | 13.68 | no |
| fall | 3 | 0.3775 | 0.3775 | hold_rising rise_constraint | -166.5 | -165.25 | 1.25 | 8.32 | no |
| fall | 3 | 0.3775 | 0.3775 | setup_rising fall_constraint | 362.0 | 363.12 | 1.13 | 18.10 | no |
| fall | 3 | 0.3775 | 0.75 | hold_rising rise_constraint | -205.0 | -201.62 | 3.38 | 10.25 | no |
| fall | 3 | 0.3775 | 0.75 | setup_rising fall_constraint | 490.5 | 487.25 | 3.25 | 24.53 | no |
| fall | 3 | 0.3775 | 1.25 | hold_rising rise_constraint | -234.0 | -232.00 | 2.00 | 11.70 | no |
| fall | 3 | 0.3775 | 1.25 | setup_rising fall_constraint | 636.0 | 634.75 | 1.25 | 31.80 | no |
| fall | 3 | 1 | 0.1325 | hold_rising rise_constraint | -162.0 | -161.25 | 0.75 | 8.10 | no |
| fall | 3 | 1 | 0.1325 | setup_rising fall_constraint | 269.5 | 275.25 | 5.75 | 13.48 | no |
| fall | 3 | 1 | 0.3775 | hold_rising rise_constraint | -204.5 | -205.12 | 0.63 | 10.23 | no |
| fall | 3 | 1 | 0.3775 | setup_rising fall_constraint | 359.0 | 365.12 | 6.13 | 17.95 | no |
| fall | 3 | 1 | 0.75 | hold_rising rise_constraint | -244.5 | -243.25 | 1.25 | 12.22 | no |
| fall | 3 | 1 | 0.75 | setup_rising fall_constraint | 488.0 | 490.12 | 2.13 | 24.40 | no |
| fall | 3 | 1 | 1.25 | hold_rising rise_constraint | -276.5 | -276.12 | 0.37 | 13.82 | no |
| fall | 3 | 1 | 1.25 | setup_rising fall_constraint | 635.0 | 638.75 | 3.75 | 31.75 | no |
| rise | 1 | 0.255 | 0.255 | hold_rising fall_constraint | -211.5 | -217.12 | 5.63 | 10.57 | no |
| rise | 1 | 0.255 | 0.255 | setup_rising rise_constraint | 182.0 | 188.75 | 6.75 | 9.10 | no |
| rise | 1 | 0.255 | 1 | hold_rising fall_constraint | -449.5 | -443.38 | 6.13 | 22.48 | no |
| rise | 1 | 0.255 | 1 | setup_rising rise_constraint | 270.0 | 275.88 | 5.87 | 13.50 | no |
| rise | 1 | 1 | 0.255 | hold_rising fall_constraint | -180.5 | -178.00 | 2.50 | 9.03 | no |
| rise | 1 | 1 | 0.255 | setup_rising rise_constraint | 213.0 | 208.12 | 4.87 | 10.65 | no |
| rise | 1 | 1 | 1 | hold_rising fall_constraint | -432.5 | -418.25 | 14.25 | 21.63 | no |
| rise | 1 | 1 | 1 | setup_rising rise_constraint | 300.5 | 294.00 | 6.50 | 15.03 | no |

| setup move | round | missing cell, CLK (ns) | SCD (ns) | CLK side error | SCD side error | split |
|---|---|---|---|---|---|---|
| fall | 1 | 0.01 to 0.5 | 0.01 to 0.5 | 1.31 | 0.08 | CLK |
| fall | 2 | 0.01 to 0.255 | 0.01 to 0.5 | 1.16 | 1.46 | CLK, SCD |
| fall | 2 | 0.255 to 0.5 | 0.01 to 0.5 | 0.16 | 1.33 | SCD |
| fall | 2 | 0.255 to 0.5 | 0.5 to 1.5 | 0.06 | 0.86 | SCD |

## Grids of pin SCE


| SCE's setup move | CLK index (ns) | SCE index (ns) |
|---|---|---|
| fall | 0.01, 0.07125, 0.1325, 0.255, 0.285625, 0.31625, 0.3775, 0.5, 0.625, 0.6875, 0.75, 0.8125, 0.875, 0.9375, 1, 1.0625, 1.125, 1.1875, 1.25, 1.3125, 1.375, 1.4375, 1.5 | 0.01, 0.040625, 0.07125, 0.101875, 0.1325, 0.163125, 0.19375, 0.224375, 0.255, 0.285625, 0.31625, 0.346875, 0.3775, 0.43875, 0.469375, 0.5, 0.625, 0.6875, 0.75, 0.875, 1, 1.125, 1.25, 1.5 |
| rise | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 |

Left out: SCE hold_rising rise_constraint: still missed after round 5 at the centre CLK 0.346875 ns, D 0.0253125 ns: 2.88 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.346875 ns, D 0.117188 ns: 3.00 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.43875 ns, D 0.147813 ns: 3.25 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.43875 ns, D 0.71875 ns: 3.62 ps from the bilinear value, bound 4.48 ps; still missed after round 5 at the centre CLK 0.5625 ns, D 0.147813 ns: 3.62 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.5625 ns, D 0.239687 ns: 2.75 ps from the bilinear value, bound 3.13 ps; still missed after round 5 at the centre CLK 0.5625 ns, D 0.270313 ns: 2.63 ps from the bilinear value, bound 3.25 ps; still missed after round 5 at the centre CLK 0.5625 ns, D 0.65625 ns: 3.87 ps from the bilinear value, bound 4.05 ps; still missed after round 5 at the centre CLK 0.65625 ns, D 0.147813 ns: 3.50 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.65625 ns, D 0.239687 ns: 2.87 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.65625 ns, D 0.270313 ns: 3.88 ps from the bilinear value, bound 3.38 ps; still missed after round 5 at the centre CLK 0.65625 ns, D 0.300937 ns: 3.50 ps from the bilinear value, bound 3.50 ps; still missed after round 5 at the centre CLK 0.65625 ns, D 0.331562 ns: 3.00 ps from the bilinear value, bound 3.40 ps; still missed after round 5 at the centre CLK 0.65625 ns, D 0.362187 ns: 2.75 ps from the bilinear value, bound 3.43 ps; still missed after round 5 at the centre CLK 0.71875 ns, D 0.239687 ns: 3.00 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.71875 ns, D 0.270313 ns: 4.00 ps from the bilinear value, bound 3.30 ps; still missed after round 5 at the centre CLK 0.71875 ns, D 0.300937 ns: 3.63 ps from the bilinear value, bound 3.43 ps; still missed after round 5 at the centre CLK 0.71875 ns, D 0.331562 ns: 3.00 ps from the bilinear value, bound 3.33 ps; still missed after round 5 at the centre CLK 0.71875 ns, D 0.362187 ns: 3.25 ps from the bilinear value, bound 3.33 ps; still missed after round 5 at the centre CLK 0.71875 ns, D 0.408125 ns: 3.00 ps from the bilinear value, bound 3.68 ps; still missed after round 5 at the centre CLK 0.71875 ns, D 0.484687 ns: 3.13 ps from the bilinear value, bound 3.70 ps; still missed after round 5 at the centre CLK 0.71875 ns, D 0.8125 ns: 4.25 ps from the bilinear value, bound 4.10 ps; still missed after round 5 at the centre CLK 0.78125 ns, D 0.147813 ns: 4.13 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.78125 ns, D 0.408125 ns: 4.75 ps from the bilinear value, bound 3.73 ps; still missed after round 5 at the centre CLK 0.84375 ns, D 0.0253125 ns: 3.38 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.84375 ns, D 0.178437 ns: 2.50 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.84375 ns, D 0.209062 ns: 2.62 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.84375 ns, D 0.239687 ns: 4.87 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.84375 ns, D 0.331562 ns: 3.25 ps from the bilinear value, bound 3.18 ps; still missed after round 5 at the centre CLK 0.84375 ns, D 0.5625 ns: 3.13 ps from the bilinear value, bound 3.62 ps; still missed after round 5 at the centre CLK 0.84375 ns, D 0.9375 ns: 3.25 ps from the bilinear value, bound 3.70 ps; still missed after round 5 at the centre CLK 0.90625 ns, D 0.0253125 ns: 5.38 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.90625 ns, D 0.0559375 ns: 3.62 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.90625 ns, D 0.178437 ns: 2.50 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.90625 ns, D 0.209062 ns: 3.00 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.90625 ns, D 0.484687 ns: 3.75 ps from the bilinear value, bound 3.80 ps; still missed after round 5 at the centre CLK 0.90625 ns, D 1.1875 ns: 4.12 ps from the bilinear value, bound 3.75 ps; still missed after round 5 at the centre CLK 0.96875 ns, D 0.0253125 ns: 3.50 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.96875 ns, D 0.178437 ns: 2.50 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.96875 ns, D 0.209062 ns: 3.00 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.96875 ns, D 0.239687 ns: 5.50 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 0.96875 ns, D 0.270313 ns: 2.87 ps from the bilinear value, bound 3.13 ps; still missed after round 5 at the centre CLK 0.96875 ns, D 0.300937 ns: 2.75 ps from the bilinear value, bound 3.25 ps; still missed after round 5 at the centre CLK 0.96875 ns, D 0.331562 ns: 3.62 ps from the bilinear value, bound 3.07 ps; still missed after round 5 at the centre CLK 0.96875 ns, D 0.5625 ns: 3.25 ps from the bilinear value, bound 3.53 ps; still missed after round 5 at the centre CLK 1.03125 ns, D 0.147813 ns: 4.63 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.03125 ns, D 0.270313 ns: 3.38 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.03125 ns, D 0.300937 ns: 3.38 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.03125 ns, D 0.408125 ns: 3.87 ps from the bilinear value, bound 3.55 ps; still missed after round 5 at the centre CLK 1.03125 ns, D 0.65625 ns: 3.25 ps from the bilinear value, bound 3.55 ps; still missed after round 5 at the centre CLK 1.03125 ns, D 0.8125 ns: 3.25 ps from the bilinear value, bound 3.62 ps; still missed after round 5 at the centre CLK 1.09375 ns, D 0.117188 ns: 4.00 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.09375 ns, D 0.178437 ns: 2.75 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.09375 ns, D 0.209062 ns: 3.25 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.09375 ns, D 0.239687 ns: 5.50 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.09375 ns, D 0.331562 ns: 4.75 ps from the bilinear value, bound 3.38 ps; still missed after round 5 at the centre CLK 1.09375 ns, D 0.454062 ns: 4.00 ps from the bilinear value, bound 3.27 ps; still missed after round 5 at the centre CLK 1.09375 ns, D 0.484687 ns: 4.25 ps from the bilinear value, bound 3.30 ps; still missed after round 5 at the centre CLK 1.09375 ns, D 0.5625 ns: 3.50 ps from the bilinear value, bound 3.40 ps; still missed after round 5 at the centre CLK 1.09375 ns, D 0.71875 ns: 3.13 ps from the bilinear value, bound 3.60 ps; still missed after round 5 at the centre CLK 1.09375 ns, D 0.9375 ns: 5.50 ps from the bilinear value, bound 3.85 ps; still missed after round 5 at the centre CLK 1.09375 ns, D 1.1875 ns: 4.63 ps from the bilinear value, bound 3.68 ps; still missed after round 5 at the centre CLK 1.15625 ns, D 0.0253125 ns: 3.38 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.15625 ns, D 0.0559375 ns: 4.25 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.15625 ns, D 0.0865625 ns: 6.13 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.15625 ns, D 0.117188 ns: 5.88 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.15625 ns, D 0.178437 ns: 4.00 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.15625 ns, D 0.209062 ns: 3.63 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.15625 ns, D 0.239687 ns: 3.00 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.15625 ns, D 0.331562 ns: 5.00 ps from the bilinear value, bound 3.25 ps; still missed after round 5 at the centre CLK 1.15625 ns, D 0.408125 ns: 2.75 ps from the bilinear value, bound 3.18 ps; still missed after round 5 at the centre CLK 1.15625 ns, D 0.454062 ns: 4.38 ps from the bilinear value, bound 3.55 ps; still missed after round 5 at the centre CLK 1.15625 ns, D 0.484687 ns: 4.25 ps from the bilinear value, bound 3.58 ps; still missed after round 5 at the centre CLK 1.15625 ns, D 0.5625 ns: 5.00 ps from the bilinear value, bound 3.68 ps; still missed after round 5 at the centre CLK 1.15625 ns, D 0.71875 ns: 3.38 ps from the bilinear value, bound 3.45 ps; still missed after round 5 at the centre CLK 1.15625 ns, D 0.9375 ns: 3.75 ps from the bilinear value, bound 3.73 ps; still missed after round 5 at the centre CLK 1.15625 ns, D 1.375 ns: 3.50 ps from the bilinear value, bound 3.40 ps; still missed after round 5 at the centre CLK 1.21875 ns, D 0.0253125 ns: 3.38 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.21875 ns, D 0.0559375 ns: 4.38 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.21875 ns, D 0.0865625 ns: 4.25 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.21875 ns, D 0.117188 ns: 3.75 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.21875 ns, D 0.178437 ns: 5.00 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.21875 ns, D 0.209062 ns: 5.75 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.21875 ns, D 0.239687 ns: 3.25 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.21875 ns, D 0.331562 ns: 5.25 ps from the bilinear value, bound 3.20 ps; still missed after round 5 at the centre CLK 1.21875 ns, D 0.408125 ns: 2.87 ps from the bilinear value, bound 3.10 ps; still missed after round 5 at the centre CLK 1.21875 ns, D 0.454062 ns: 4.88 ps from the bilinear value, bound 3.50 ps; still missed after round 5 at the centre CLK 1.21875 ns, D 0.484687 ns: 4.87 ps from the bilinear value, bound 3.53 ps; still missed after round 5 at the centre CLK 1.21875 ns, D 0.5625 ns: 5.13 ps from the bilinear value, bound 3.60 ps; still missed after round 5 at the centre CLK 1.21875 ns, D 0.71875 ns: 4.00 ps from the bilinear value, bound 3.35 ps; still missed after round 5 at the centre CLK 1.21875 ns, D 0.9375 ns: 4.25 ps from the bilinear value, bound 3.68 ps; still missed after round 5 at the centre CLK 1.21875 ns, D 1.375 ns: 4.25 ps from the bilinear value, bound 3.38 ps; still missed after round 5 at the centre CLK 1.28125 ns, D 0.239687 ns: 3.75 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.28125 ns, D 0.270313 ns: 3.37 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.28125 ns, D 0.300937 ns: 3.38 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.28125 ns, D 0.331562 ns: 4.50 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.28125 ns, D 0.362187 ns: 3.00 ps from the bilinear value, bound 3.18 ps; still missed after round 5 at the centre CLK 1.28125 ns, D 0.454062 ns: 4.75 ps from the bilinear value, bound 3.03 ps; still missed after round 5 at the centre CLK 1.28125 ns, D 0.484687 ns: 4.75 ps from the bilinear value, bound 3.05 ps; still missed after round 5 at the centre CLK 1.28125 ns, D 0.5625 ns: 5.63 ps from the bilinear value, bound 3.62 ps; still missed after round 5 at the centre CLK 1.28125 ns, D 0.71875 ns: 4.00 ps from the bilinear value, bound 3.35 ps; still missed after round 5 at the centre CLK 1.28125 ns, D 0.9375 ns: 6.38 ps from the bilinear value, bound 3.68 ps; still missed after round 5 at the centre CLK 1.28125 ns, D 1.0625 ns: 2.75 ps from the bilinear value, bound 3.30 ps; still missed after round 5 at the centre CLK 1.28125 ns, D 1.1875 ns: 3.38 ps from the bilinear value, bound 3.50 ps; still missed after round 5 at the centre CLK 1.34375 ns, D 0.0253125 ns: 3.37 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.34375 ns, D 0.0865625 ns: 2.62 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.34375 ns, D 0.147813 ns: 5.25 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.34375 ns, D 0.408125 ns: 4.87 ps from the bilinear value, bound 3.20 ps; still missed after round 5 at the centre CLK 1.34375 ns, D 0.65625 ns: 6.25 ps from the bilinear value, bound 3.60 ps; still missed after round 5 at the centre CLK 1.34375 ns, D 0.8125 ns: 4.37 ps from the bilinear value, bound 3.20 ps; still missed after round 5 at the centre CLK 1.34375 ns, D 1.375 ns: 2.62 ps from the bilinear value, bound 3.03 ps; still missed after round 5 at the centre CLK 1.40625 ns, D 0.147813 ns: 2.50 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.40625 ns, D 0.178437 ns: 3.25 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.40625 ns, D 0.209062 ns: 3.62 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.40625 ns, D 0.239687 ns: 3.75 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.40625 ns, D 0.270313 ns: 3.50 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.40625 ns, D 0.300937 ns: 3.25 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.40625 ns, D 0.331562 ns: 4.50 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.40625 ns, D 0.362187 ns: 3.00 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.40625 ns, D 0.454062 ns: 4.87 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.40625 ns, D 0.484687 ns: 5.50 ps from the bilinear value, bound 3.30 ps; still missed after round 5 at the centre CLK 1.40625 ns, D 0.5625 ns: 5.88 ps from the bilinear value, bound 3.38 ps; still missed after round 5 at the centre CLK 1.40625 ns, D 0.71875 ns: 4.25 ps from the bilinear value, bound 3.07 ps; still missed after round 5 at the centre CLK 1.40625 ns, D 1.0625 ns: 3.38 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.40625 ns, D 1.1875 ns: 6.75 ps from the bilinear value, bound 3.27 ps; still missed after round 5 at the centre CLK 1.46875 ns, D 0.0253125 ns: 3.88 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.46875 ns, D 0.117188 ns: 4.38 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.46875 ns, D 0.178437 ns: 3.25 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.46875 ns, D 0.209062 ns: 7.00 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.46875 ns, D 0.408125 ns: 3.25 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.46875 ns, D 0.65625 ns: 4.25 ps from the bilinear value, bound 3.00 ps; still missed after round 5 at the centre CLK 1.46875 ns, D 1.0625 ns: 4.75 ps from the bilinear value, bound 3.25 ps; still missed after round 5 at the centre CLK 1.46875 ns, D 1.375 ns: 2.88 ps from the bilinear value, bound 3.00 ps.

Left out: SCE setup_rising fall_constraint: its grid has 506 interval centres, over the 100 that the direct runs judge for one table.

Each round measures the grid and the centre of every cell. A centre further than 0.8 of the bound (5 % or 3 ps) from the bilinear value of a written table misses; each missing cell is split at its centre in the axis whose side midpoints need it (errors as a share of the bound).

| setup move | round | CLK (ns) | SCE (ns) | table | figure (ps) | bilinear (ps) | error (ps) | bound (ps) | miss |
|---|---|---|---|---|---|---|---|---|---|
| fall | 1 | 0.255 | 0.255 | hold_rising rise_constraint | -97.0 | -86.12 | 10.88 | 4.85 | yes |
| fall | 1 | 0.255 | 0.255 | setup_rising fall_constraint | 239.0 | 256.50 | 17.50 | 11.95 | yes |
| fall | 1 | 0.255 | 1 | hold_rising rise_constraint | -112.5 | -121.62 | 9.13 | 5.62 | yes |
| fall | 1 | 0.255 | 1 | setup_rising fall_constraint | 454.5 | 458.12 | 3.63 | 22.73 | no |
| fall | 1 | 1 | 0.255 | hold_rising rise_constraint | -55.5 | -34.87 | 20.62 | 3.00 | yes |
| fall | 1 | 1 | 0.255 | setup_rising fall_constraint | 227.0 | 236.25 | 9.25 | 11.35 | yes |
| fall | 1 | 1 | 1 | hold_rising rise_constraint | -78.0 | -65.75 | 12.25 | 3.90 | yes |
| fall | 1 | 1 | 1 | setup_rising fall_constraint | 445.5 | 440.50 | 5.00 | 22.28 | no |
| fall | 2 | 0.1325 | 0.1325 | hold_rising rise_constraint | -106.0 | -95.00 | 11.00 | 5.30 | yes |
| fall | 2 | 0.1325 | 0.1325 | setup_rising fall_constraint | 209.0 | 221.75 | 12.75 | 10.45 | yes |
| fall | 2 | 0.1325 | 0.3775 | hold_rising rise_constraint | -134.0 | -134.75 | 0.75 | 6.70 | no |
| fall | 2 | 0.1325 | 0.3775 | setup_rising fall_constraint | 292.0 | 300.00 | 8.00 | 14.60 | no |
| fall | 2 | 0.1325 | 0.75 | hold_rising rise_constraint | -140.0 | -141.75 | 1.75 | 7.00 | no |
| fall | 2 | 0.1325 | 0.75 | setup_rising fall_constraint | 401.5 | 407.12 | 5.62 | 20.08 | no |
| fall | 2 | 0.1325 | 1.25 | hold_rising rise_constraint | -133.5 | -135.75 | 2.25 | 6.68 | no |
| fall | 2 | 0.1325 | 1.25 | setup_rising fall_constraint | 522.0 | 529.50 | 7.50 | 26.10 | no |
| fall | 2 | 0.3775 | 0.1325 | hold_rising rise_constraint | -59.0 | -54.50 | 4.50 | 3.00 | yes |
| fall | 2 | 0.3775 | 0.1325 | setup_rising fall_constraint | 191.0 | 195.38 | 4.38 | 9.55 | no |
| fall | 2 | 0.3775 | 0.3775 | hold_rising rise_constraint | -87.5 | -89.62 | 2.12 | 4.38 | no |
| fall | 2 | 0.3775 | 0.3775 | setup_rising fall_constraint | 274.5 | 274.12 | 0.38 | 13.72 | no |
| fall | 2 | 0.3775 | 0.75 | hold_rising rise_constraint | -99.5 | -97.75 | 1.75 | 4.98 | no |
| fall | 2 | 0.3775 | 0.75 | setup_rising fall_constraint | 385.0 | 382.38 | 2.63 | 19.25 | no |
| fall | 2 | 0.3775 | 1.25 | hold_rising rise_constraint | -93.0 | -92.88 | 0.12 | 4.65 | no |
| fall | 2 | 0.3775 | 1.25 | setup_rising fall_constraint | 507.0 | 506.37 | 0.63 | 25.35 | no |
| fall | 2 | 0.75 | 0.1325 | hold_rising rise_constraint | -45.5 | -33.88 | 11.62 | 3.00 | yes |
| fall | 2 | 0.75 | 0.1325 | setup_rising fall_constraint | 183.5 | 189.12 | 5.63 | 9.18 | no |
| fall | 2 | 0.75 | 0.3775 | hold_rising rise_constraint | -69.0 | -68.62 | 0.37 | 3.45 | no |
| fall | 2 | 0.75 | 0.3775 | setup_rising fall_constraint | 267.0 | 268.25 | 1.25 | 13.35 | no |
| fall | 2 | 0.75 | 0.75 | hold_rising rise_constraint | -76.5 | -78.50 | 2.00 | 3.82 | no |
| fall | 2 | 0.75 | 0.75 | setup_rising fall_constraint | 379.0 | 377.25 | 1.75 | 18.95 | no |
| fall | 2 | 0.75 | 1.25 | hold_rising rise_constraint | -71.0 | -74.38 | 3.38 | 3.55 | yes |
| fall | 2 | 0.75 | 1.25 | setup_rising fall_constraint | 502.0 | 502.38 | 0.38 | 25.10 | no |
| fall | 2 | 1.25 | 0.1325 | hold_rising rise_constraint | -38.5 | -23.88 | 14.62 | 3.00 | yes |
| fall | 2 | 1.25 | 0.1325 | setup_rising fall_constraint | 190.5 | 195.62 | 5.13 | 9.53 | no |
| fall | 2 | 1.25 | 0.3775 | hold_rising rise_constraint | -65.5 | -56.75 | 8.75 | 3.27 | yes |
| fall | 2 | 1.25 | 0.3775 | setup_rising fall_constraint | 274.0 | 274.75 | 0.75 | 13.70 | no |
| fall | 2 | 1.25 | 0.75 | hold_rising rise_constraint | -72.0 | -65.50 | 6.50 | 3.60 | yes |
| fall | 2 | 1.25 | 0.75 | setup_rising fall_constraint | 386.0 | 383.25 | 2.75 | 19.30 | no |
| fall | 2 | 1.25 | 1.25 | hold_rising rise_constraint | -67.5 | -62.12 | 5.38 | 3.38 | yes |
| fall | 2 | 1.25 | 1.25 | setup_rising fall_constraint | 509.5 | 508.88 | 0.62 | 25.47 | no |
| fall | 3 | 0.07125 | 0.07125 | hold_rising rise_constraint | -94.5 | -95.87 | 1.37 | 4.73 | no |
| fall | 3 | 0.07125 | 0.07125 | setup_rising fall_constraint | 200.5 | 206.75 | 6.25 | 10.03 | no |
| fall | 3 | 0.07125 | 0.19375 | hold_rising rise_constraint | -133.5 | -128.75 | 4.75 | 6.68 | no |
| fall | 3 | 0.07125 | 0.19375 | setup_rising fall_constraint | 239.0 | 244.75 | 5.75 | 11.95 | no |
| fall | 3 | 0.07125 | 0.31625 | hold_rising rise_constraint | -147.5 | -146.50 | 1.00 | 7.38 | no |
| fall | 3 | 0.07125 | 0.31625 | setup_rising fall_constraint | 280.5 | 286.12 | 5.62 | 14.03 | no |
| fall | 3 | 0.07125 | 0.43875 | hold_rising rise_constraint | -152.0 | -153.12 | 1.12 | 7.60 | no |
| fall | 3 | 0.07125 | 0.43875 | setup_rising fall_constraint | 321.0 | 326.25 | 5.25 | 16.05 | no |
| fall | 3 | 0.07125 | 0.625 | hold_rising rise_constraint | -155.5 | -156.12 | 0.62 | 7.78 | no |
| fall | 3 | 0.07125 | 0.625 | setup_rising fall_constraint | 376.5 | 380.88 | 4.37 | 18.82 | no |
| fall | 3 | 0.07125 | 0.875 | hold_rising rise_constraint | -156.0 | -155.88 | 0.13 | 7.80 | no |
| fall | 3 | 0.07125 | 0.875 | setup_rising fall_constraint | 442.5 | 447.62 | 5.13 | 22.12 | no |
| fall | 3 | 0.07125 | 1.125 | hold_rising rise_constraint | -152.0 | -152.25 | 0.25 | 7.60 | no |
| fall | 3 | 0.07125 | 1.125 | setup_rising fall_constraint | 502.0 | 507.62 | 5.62 | 25.10 | no |
| fall | 3 | 0.07125 | 1.375 | hold_rising rise_constraint | -146.0 | -145.88 | 0.12 | 7.30 | no |
| fall | 3 | 0.07125 | 1.375 | setup_rising fall_constraint | 557.0 | 562.88 | 5.88 | 27.85 | no |
| fall | 3 | 0.19375 | 0.07125 | hold_rising rise_constraint | -79.5 | -74.37 | 5.13 | 3.98 | yes |
| fall | 3 | 0.19375 | 0.07125 | setup_rising fall_constraint | 184.0 | 186.00 | 2.00 | 9.20 | no |
| fall | 3 | 0.19375 | 0.19375 | hold_rising rise_constraint | -104.0 | -101.00 | 3.00 | 5.20 | no |
| fall | 3 | 0.19375 | 0.19375 | setup_rising fall_constraint | 223.0 | 224.00 | 1.00 | 11.15 | no |
| fall | 3 | 0.19375 | 0.31625 | hold_rising rise_constraint | -117.5 | -116.50 | 1.00 | 5.88 | no |
| fall | 3 | 0.19375 | 0.31625 | setup_rising fall_constraint | 265.0 | 265.50 | 0.50 | 13.25 | no |
| fall | 3 | 0.19375 | 0.43875 | hold_rising rise_constraint | -121.5 | -123.38 | 1.88 | 6.08 | no |
| fall | 3 | 0.19375 | 0.43875 | setup_rising fall_constraint | 305.5 | 305.87 | 0.37 | 15.28 | no |
| fall | 3 | 0.19375 | 0.625 | hold_rising rise_constraint | -127.5 | -126.50 | 1.00 | 6.38 | no |
| fall | 3 | 0.19375 | 0.625 | setup_rising fall_constraint | 361.0 | 360.75 | 0.25 | 18.05 | no |
| fall | 3 | 0.19375 | 0.875 | hold_rising rise_constraint | -126.5 | -126.75 | 0.25 | 6.33 | no |
| fall | 3 | 0.19375 | 0.875 | setup_rising fall_constraint | 428.0 | 427.88 | 0.12 | 21.40 | no |
| fall | 3 | 0.19375 | 1.125 | hold_rising rise_constraint | -122.0 | -123.50 | 1.50 | 6.10 | no |
| fall | 3 | 0.19375 | 1.125 | setup_rising fall_constraint | 488.0 | 488.38 | 0.38 | 24.40 | no |
| fall | 3 | 0.19375 | 1.375 | hold_rising rise_constraint | -118.0 | -117.38 | 0.63 | 5.90 | no |
| fall | 3 | 0.19375 | 1.375 | setup_rising fall_constraint | 544.0 | 544.12 | 0.13 | 27.20 | no |
| fall | 3 | 0.31625 | 0.07125 | hold_rising rise_constraint | -47.0 | -50.25 | 3.25 | 3.00 | yes |
| fall | 3 | 0.31625 | 0.07125 | setup_rising fall_constraint | 175.5 | 177.00 | 1.50 | 8.78 | no |
| fall | 3 | 0.31625 | 0.19375 | hold_rising rise_constraint | -78.0 | -77.62 | 0.37 | 3.90 | no |
| fall | 3 | 0.31625 | 0.19375 | setup_rising fall_constraint | 214.5 | 215.12 | 0.63 | 10.72 | no |
| fall | 3 | 0.31625 | 0.31625 | hold_rising rise_constraint | -95.5 | -93.25 | 2.25 | 4.78 | no |
| fall | 3 | 0.31625 | 0.31625 | setup_rising fall_constraint | 256.5 | 256.75 | 0.25 | 12.82 | no |
| fall | 3 | 0.31625 | 0.43875 | hold_rising rise_constraint | -99.0 | -100.62 | 1.63 | 4.95 | no |
| fall | 3 | 0.31625 | 0.43875 | setup_rising fall_constraint | 297.5 | 297.25 | 0.25 | 14.88 | no |
| fall | 3 | 0.31625 | 0.625 | hold_rising rise_constraint | -103.5 | -105.25 | 1.75 | 5.17 | no |
| fall | 3 | 0.31625 | 0.625 | setup_rising fall_constraint | 353.5 | 352.38 | 1.12 | 17.68 | no |
| fall | 3 | 0.31625 | 0.875 | hold_rising rise_constraint | -105.5 | -105.88 | 0.38 | 5.28 | no |
| fall | 3 | 0.31625 | 0.875 | setup_rising fall_constraint | 420.5 | 419.88 | 0.62 | 21.02 | no |
| fall | 3 | 0.31625 | 1.125 | hold_rising rise_constraint | -101.0 | -102.62 | 1.62 | 5.05 | no |
| fall | 3 | 0.31625 | 1.125 | setup_rising fall_constraint | 481.0 | 480.75 | 0.25 | 24.05 | no |
| fall | 3 | 0.31625 | 1.375 | hold_rising rise_constraint | -98.0 | -96.88 | 1.12 | 4.90 | no |
| fall | 3 | 0.31625 | 1.375 | setup_rising fall_constraint | 537.0 | 536.88 | 0.13 | 26.85 | no |
| fall | 3 | 0.43875 | 0.07125 | hold_rising rise_constraint | -36.5 | -34.87 | 1.63 | 3.00 | no |
| fall | 3 | 0.43875 | 0.07125 | setup_rising fall_constraint | 170.0 | 171.25 | 1.25 | 8.50 | no |
| fall | 3 | 0.43875 | 0.19375 | hold_rising rise_constraint | -68.0 | -63.50 | 4.50 | 3.40 | yes |
| fall | 3 | 0.43875 | 0.19375 | setup_rising fall_constraint | 209.0 | 209.50 | 0.50 | 10.45 | no |
| fall | 3 | 0.43875 | 0.31625 | hold_rising rise_constraint | -80.5 | -78.75 | 1.75 | 4.02 | no |
| fall | 3 | 0.43875 | 0.31625 | setup_rising fall_constraint | 251.0 | 251.25 | 0.25 | 12.55 | no |
| fall | 3 | 0.43875 | 0.43875 | hold_rising rise_constraint | -87.5 | -86.25 | 1.25 | 4.38 | no |
| fall | 3 | 0.43875 | 0.43875 | setup_rising fall_constraint | 292.0 | 291.88 | 0.12 | 14.60 | no |
| fall | 3 | 0.43875 | 0.625 | hold_rising rise_constraint | -92.5 | -91.12 | 1.38 | 4.62 | no |
| fall | 3 | 0.43875 | 0.625 | setup_rising fall_constraint | 348.5 | 347.38 | 1.12 | 17.43 | no |
| fall | 3 | 0.43875 | 0.875 | hold_rising rise_constraint | -91.0 | -92.00 | 1.00 | 4.55 | no |
| fall | 3 | 0.43875 | 0.875 | setup_rising fall_constraint | 416.0 | 415.25 | 0.75 | 20.80 | no |
| fall | 3 | 0.43875 | 1.125 | hold_rising rise_constraint | -90.5 | -88.88 | 1.62 | 4.53 | no |
| fall | 3 | 0.43875 | 1.125 | setup_rising fall_constraint | 476.5 | 476.38 | 0.12 | 23.82 | no |
| fall | 3 | 0.43875 | 1.375 | hold_rising rise_constraint | -84.0 | -83.25 | 0.75 | 4.20 | no |
| fall | 3 | 0.43875 | 1.375 | setup_rising fall_constraint | 533.0 | 532.88 | 0.13 | 26.65 | no |
| fall | 3 | 0.625 | 0.07125 | hold_rising rise_constraint | -23.0 | -25.75 | 2.75 | 3.00 | yes |
| fall | 3 | 0.625 | 0.07125 | setup_rising fall_constraint | 165.5 | 167.37 | 1.87 | 8.28 | no |
| fall | 3 | 0.625 | 0.19375 | hold_rising rise_constraint | -53.0 | -55.88 | 2.88 | 3.00 | yes |
| fall | 3 | 0.625 | 0.19375 | setup_rising fall_constraint | 204.5 | 205.75 | 1.25 | 10.23 | no |
| fall | 3 | 0.625 | 0.31625 | hold_rising rise_constraint | -71.5 | -69.88 | 1.62 | 3.58 | no |
| fall | 3 | 0.625 | 0.31625 | setup_rising fall_constraint | 247.0 | 247.50 | 0.50 | 12.35 | no |
| fall | 3 | 0.625 | 0.43875 | hold_rising rise_constraint | -72.0 | -77.25 | 5.25 | 3.60 | yes |
| fall | 3 | 0.625 | 0.43875 | setup_rising fall_constraint | 288.0 | 288.38 | 0.38 | 14.40 | no |
| fall | 3 | 0.625 | 0.625 | hold_rising rise_constraint | -83.0 | -81.00 | 2.00 | 4.15 | no |
| fall | 3 | 0.625 | 0.625 | setup_rising fall_constraint | 344.5 | 344.25 | 0.25 | 17.23 | no |
| fall | 3 | 0.625 | 0.875 | hold_rising rise_constraint | -81.5 | -81.87 | 0.37 | 4.08 | no |
| fall | 3 | 0.625 | 0.875 | setup_rising fall_constraint | 412.5 | 412.25 | 0.25 | 20.62 | no |
| fall | 3 | 0.625 | 1.125 | hold_rising rise_constraint | -76.5 | -79.00 | 2.50 | 3.82 | no |
| fall | 3 | 0.625 | 1.125 | setup_rising fall_constraint | 473.5 | 473.62 | 0.13 | 23.67 | no |
| fall | 3 | 0.625 | 1.375 | hold_rising rise_constraint | -75.5 | -73.62 | 1.88 | 3.78 | no |
| fall | 3 | 0.625 | 1.375 | setup_rising fall_constraint | 530.5 | 530.50 | 0.00 | 26.52 | no |
| fall | 3 | 0.875 | 0.07125 | hold_rising rise_constraint | -23.0 | -22.12 | 0.88 | 3.00 | no |
| fall | 3 | 0.875 | 0.07125 | setup_rising fall_constraint | 165.0 | 166.62 | 1.63 | 8.25 | no |
| fall | 3 | 0.875 | 0.19375 | hold_rising rise_constraint | -50.5 | -50.88 | 0.37 | 3.00 | no |
| fall | 3 | 0.875 | 0.19375 | setup_rising fall_constraint | 204.0 | 205.12 | 1.13 | 10.20 | no |
| fall | 3 | 0.875 | 0.31625 | hold_rising rise_constraint | -68.0 | -63.75 | 4.25 | 3.40 | yes |
| fall | 3 | 0.875 | 0.31625 | setup_rising fall_constraint | 246.5 | 247.00 | 0.50 | 12.32 | no |
| fall | 3 | 0.875 | 0.43875 | hold_rising rise_constraint | -74.5 | -70.75 | 3.75 | 3.73 | yes |
| fall | 3 | 0.875 | 0.43875 | setup_rising fall_constraint | 288.0 | 287.88 | 0.12 | 14.40 | no |
| fall | 3 | 0.875 | 0.625 | hold_rising rise_constraint | -79.0 | -74.37 | 4.63 | 3.95 | yes |
| fall | 3 | 0.875 | 0.625 | setup_rising fall_constraint | 344.5 | 343.88 | 0.62 | 17.23 | no |
| fall | 3 | 0.875 | 0.875 | hold_rising rise_constraint | -77.5 | -77.00 | 0.50 | 3.88 | no |
| fall | 3 | 0.875 | 0.875 | setup_rising fall_constraint | 412.5 | 412.12 | 0.38 | 20.62 | no |
| fall | 3 | 0.875 | 1.125 | hold_rising rise_constraint | -72.5 | -74.38 | 1.88 | 3.62 | no |
| fall | 3 | 0.875 | 1.125 | setup_rising fall_constraint | 474.0 | 473.75 | 0.25 | 23.70 | no |
| fall | 3 | 0.875 | 1.375 | hold_rising rise_constraint | -66.0 | -67.62 | 1.62 | 3.30 | no |
| fall | 3 | 0.875 | 1.375 | setup_rising fall_constraint | 531.0 | 530.75 | 0.25 | 26.55 | no |
| fall | 3 | 1.125 | 0.07125 | hold_rising rise_constraint | -26.5 | -18.87 | 7.63 | 3.00 | yes |
| fall | 3 | 1.125 | 0.07125 | setup_rising fall_constraint | 168.5 | 170.25 | 1.75 | 8.42 | no |
| fall | 3 | 1.125 | 0.19375 | hold_rising rise_constraint | -51.5 | -46.62 | 4.88 | 3.00 | yes |
| fall | 3 | 1.125 | 0.19375 | setup_rising fall_constraint | 208.0 | 208.62 | 0.62 | 10.40 | no |
| fall | 3 | 1.125 | 0.31625 | hold_rising rise_constraint | -60.0 | -60.38 | 0.37 | 3.00 | no |
| fall | 3 | 1.125 | 0.31625 | setup_rising fall_constraint | 250.0 | 250.50 | 0.50 | 12.50 | no |
| fall | 3 | 1.125 | 0.43875 | hold_rising rise_constraint | -66.5 | -66.75 | 0.25 | 3.33 | no |
| fall | 3 | 1.125 | 0.43875 | setup_rising fall_constraint | 291.5 | 291.37 | 0.13 | 14.57 | no |
| fall | 3 | 1.125 | 0.625 | hold_rising rise_constraint | -71.5 | -70.12 | 1.37 | 3.58 | no |
| fall | 3 | 1.125 | 0.625 | setup_rising fall_constraint | 348.0 | 347.37 | 0.63 | 17.40 | no |
| fall | 3 | 1.125 | 0.875 | hold_rising rise_constraint | -69.5 | -73.00 | 3.50 | 3.47 | yes |
| fall | 3 | 1.125 | 0.875 | setup_rising fall_constraint | 416.0 | 415.75 | 0.25 | 20.80 | no |
| fall | 3 | 1.125 | 1.125 | hold_rising rise_constraint | -72.0 | -70.62 | 1.37 | 3.60 | no |
| fall | 3 | 1.125 | 1.125 | setup_rising fall_constraint | 478.0 | 477.50 | 0.50 | 23.90 | no |
| fall | 3 | 1.125 | 1.375 | hold_rising rise_constraint | -65.5 | -64.38 | 1.12 | 3.27 | no |
| fall | 3 | 1.125 | 1.375 | setup_rising fall_constraint | 535.0 | 534.62 | 0.38 | 26.75 | no |
| fall | 3 | 1.375 | 0.07125 | hold_rising rise_constraint | -21.5 | -14.37 | 7.13 | 3.00 | yes |
| fall | 3 | 1.375 | 0.07125 | setup_rising fall_constraint | 175.0 | 177.75 | 2.75 | 8.75 | no |
| fall | 3 | 1.375 | 0.19375 | hold_rising rise_constraint | -44.0 | -42.75 | 1.25 | 3.00 | no |
| fall | 3 | 1.375 | 0.19375 | setup_rising fall_constraint | 216.0 | 216.75 | 0.75 | 10.80 | no |
| fall | 3 | 1.375 | 0.31625 | hold_rising rise_constraint | -51.0 | -53.00 | 2.00 | 3.00 | no |
| fall | 3 | 1.375 | 0.31625 | setup_rising fall_constraint | 256.5 | 257.50 | 1.00 | 12.82 | no |
| fall | 3 | 1.375 | 0.43875 | hold_rising rise_constraint | -56.5 | -58.62 | 2.12 | 3.00 | no |
| fall | 3 | 1.375 | 0.43875 | setup_rising fall_constraint | 298.0 | 297.62 | 0.38 | 14.90 | no |
| fall | 3 | 1.375 | 0.625 | hold_rising rise_constraint | -61.5 | -64.25 | 2.75 | 3.07 | yes |
| fall | 3 | 1.375 | 0.625 | setup_rising fall_constraint | 354.5 | 353.62 | 0.88 | 17.73 | no |
| fall | 3 | 1.375 | 0.875 | hold_rising rise_constraint | -69.0 | -65.38 | 3.63 | 3.45 | yes |
| fall | 3 | 1.375 | 0.875 | setup_rising fall_constraint | 422.5 | 422.00 | 0.50 | 21.12 | no |
| fall | 3 | 1.375 | 1.125 | hold_rising rise_constraint | -63.0 | -63.25 | 0.25 | 3.15 | no |
| fall | 3 | 1.375 | 1.125 | setup_rising fall_constraint | 484.0 | 483.87 | 0.13 | 24.20 | no |
| fall | 3 | 1.375 | 1.375 | hold_rising rise_constraint | -57.0 | -59.12 | 2.13 | 3.00 | no |
| fall | 3 | 1.375 | 1.375 | setup_rising fall_constraint | 541.5 | 541.12 | 0.37 | 27.07 | no |
| fall | 4 | 0.07125 | 0.040625 | hold_rising rise_constraint | -83.5 | -87.25 | 3.75 | 4.18 | yes |
| fall | 4 | 0.07125 | 0.040625 | setup_rising fall_constraint | 192.0 | 197.50 | 5.50 | 9.60 | no |
| fall | 4 | 0.07125 | 0.101875 | hold_rising rise_constraint | -105.5 | -106.62 | 1.13 | 5.28 | no |
| fall | 4 | 0.07125 | 0.101875 | setup_rising fall_constraint | 209.5 | 215.00 | 5.50 | 10.48 | no |
| fall | 4 | 0.07125 | 0.163125 | hold_rising rise_constraint | -128.0 | -123.38 | 4.62 | 6.40 | no |
| fall | 4 | 0.07125 | 0.163125 | setup_rising fall_constraint | 228.5 | 234.50 | 6.00 | 11.43 | no |
| fall | 4 | 0.07125 | 0.224375 | hold_rising rise_constraint | -137.5 | -136.88 | 0.62 | 6.88 | no |
| fall | 4 | 0.07125 | 0.224375 | setup_rising fall_constraint | 249.0 | 255.00 | 6.00 | 12.45 | no |
| fall | 4 | 0.07125 | 0.285625 | hold_rising rise_constraint | -144.0 | -145.12 | 1.13 | 7.20 | no |
| fall | 4 | 0.07125 | 0.285625 | setup_rising fall_constraint | 270.0 | 275.75 | 5.75 | 13.50 | no |
| fall | 4 | 0.07125 | 0.346875 | hold_rising rise_constraint | -149.5 | -149.38 | 0.13 | 7.48 | no |
| fall | 4 | 0.07125 | 0.346875 | setup_rising fall_constraint | 291.0 | 296.62 | 5.63 | 14.55 | no |
| fall | 4 | 0.07125 | 0.408125 | hold_rising rise_constraint | -151.5 | -152.38 | 0.88 | 7.58 | no |
| fall | 4 | 0.07125 | 0.408125 | setup_rising fall_constraint | 311.5 | 317.00 | 5.50 | 15.58 | no |
| fall | 4 | 0.07125 | 0.469375 | hold_rising rise_constraint | -153.0 | -154.75 | 1.75 | 7.65 | no |
| fall | 4 | 0.07125 | 0.469375 | setup_rising fall_constraint | 330.5 | 336.25 | 5.75 | 16.52 | no |
| fall | 4 | 0.07125 | 0.5625 | hold_rising rise_constraint | -155.0 | -156.12 | 1.12 | 7.75 | no |
| fall | 4 | 0.07125 | 0.5625 | setup_rising fall_constraint | 358.5 | 363.75 | 5.25 | 17.93 | no |
| fall | 4 | 0.07125 | 0.6875 | hold_rising rise_constraint | -156.0 | -156.75 | 0.75 | 7.80 | no |
| fall | 4 | 0.07125 | 0.6875 | setup_rising fall_constraint | 393.5 | 399.12 | 5.63 | 19.68 | no |
| fall | 4 | 0.07125 | 0.8125 | hold_rising rise_constraint | -155.5 | -156.88 | 1.38 | 7.78 | no |
| fall | 4 | 0.07125 | 0.8125 | setup_rising fall_constraint | 426.5 | 432.25 | 5.75 | 21.33 | no |
| fall | 4 | 0.07125 | 0.9375 | hold_rising rise_constraint | -154.5 | -156.00 | 1.50 | 7.73 | no |
| fall | 4 | 0.07125 | 0.9375 | setup_rising fall_constraint | 458.0 | 463.62 | 5.62 | 22.90 | no |
| fall | 4 | 0.07125 | 1.125 | hold_rising rise_constraint | -152.0 | -152.25 | 0.25 | 7.60 | no |
| fall | 4 | 0.07125 | 1.125 | setup_rising fall_constraint | 502.0 | 507.62 | 5.62 | 25.10 | no |
| fall | 4 | 0.07125 | 1.375 | hold_rising rise_constraint | -146.0 | -145.88 | 0.12 | 7.30 | no |
| fall | 4 | 0.07125 | 1.375 | setup_rising fall_constraint | 557.0 | 562.88 | 5.88 | 27.85 | no |
| fall | 4 | 0.19375 | 0.040625 | hold_rising rise_constraint | -71.0 | -67.88 | 3.13 | 3.55 | yes |
| fall | 4 | 0.19375 | 0.040625 | setup_rising fall_constraint | 176.0 | 176.75 | 0.75 | 8.80 | no |
| fall | 4 | 0.19375 | 0.101875 | hold_rising rise_constraint | -81.5 | -84.00 | 2.50 | 4.08 | no |
| fall | 4 | 0.19375 | 0.101875 | setup_rising fall_constraint | 193.0 | 194.25 | 1.25 | 9.65 | no |
| fall | 4 | 0.19375 | 0.163125 | hold_rising rise_constraint | -96.0 | -97.12 | 1.12 | 4.80 | no |
| fall | 4 | 0.19375 | 0.163125 | setup_rising fall_constraint | 212.5 | 213.62 | 1.12 | 10.62 | no |
| fall | 4 | 0.19375 | 0.224375 | hold_rising rise_constraint | -107.0 | -107.62 | 0.63 | 5.35 | no |
| fall | 4 | 0.19375 | 0.224375 | setup_rising fall_constraint | 233.5 | 234.12 | 0.62 | 11.68 | no |
| fall | 4 | 0.19375 | 0.285625 | hold_rising rise_constraint | -113.0 | -114.38 | 1.38 | 5.65 | no |
| fall | 4 | 0.19375 | 0.285625 | setup_rising fall_constraint | 254.5 | 255.00 | 0.50 | 12.72 | no |
| fall | 4 | 0.19375 | 0.346875 | hold_rising rise_constraint | -119.5 | -119.37 | 0.13 | 5.98 | no |
| fall | 4 | 0.19375 | 0.346875 | setup_rising fall_constraint | 275.5 | 276.00 | 0.50 | 13.77 | no |
| fall | 4 | 0.19375 | 0.408125 | hold_rising rise_constraint | -121.5 | -122.62 | 1.13 | 6.08 | no |
| fall | 4 | 0.19375 | 0.408125 | setup_rising fall_constraint | 295.5 | 296.50 | 1.00 | 14.78 | no |
| fall | 4 | 0.19375 | 0.469375 | hold_rising rise_constraint | -122.5 | -124.50 | 2.00 | 6.12 | no |
| fall | 4 | 0.19375 | 0.469375 | setup_rising fall_constraint | 315.0 | 315.88 | 0.88 | 15.75 | no |
| fall | 4 | 0.19375 | 0.5625 | hold_rising rise_constraint | -127.0 | -126.00 | 1.00 | 6.35 | no |
| fall | 4 | 0.19375 | 0.5625 | setup_rising fall_constraint | 343.0 | 343.50 | 0.50 | 17.15 | no |
| fall | 4 | 0.19375 | 0.6875 | hold_rising rise_constraint | -128.0 | -127.25 | 0.75 | 6.40 | no |
| fall | 4 | 0.19375 | 0.6875 | setup_rising fall_constraint | 378.5 | 379.00 | 0.50 | 18.93 | no |
| fall | 4 | 0.19375 | 0.8125 | hold_rising rise_constraint | -127.5 | -128.00 | 0.50 | 6.38 | no |
| fall | 4 | 0.19375 | 0.8125 | setup_rising fall_constraint | 412.0 | 412.38 | 0.38 | 20.60 | no |
| fall | 4 | 0.19375 | 0.9375 | hold_rising rise_constraint | -126.5 | -127.00 | 0.50 | 6.33 | no |
| fall | 4 | 0.19375 | 0.9375 | setup_rising fall_constraint | 443.5 | 444.00 | 0.50 | 22.18 | no |
| fall | 4 | 0.19375 | 1.125 | hold_rising rise_constraint | -122.0 | -123.50 | 1.50 | 6.10 | no |
| fall | 4 | 0.19375 | 1.125 | setup_rising fall_constraint | 488.0 | 488.38 | 0.38 | 24.40 | no |
| fall | 4 | 0.19375 | 1.375 | hold_rising rise_constraint | -118.0 | -117.38 | 0.63 | 5.90 | no |
| fall | 4 | 0.19375 | 1.375 | setup_rising fall_constraint | 544.0 | 544.12 | 0.13 | 27.20 | no |
| fall | 4 | 0.285625 | 0.040625 | hold_rising rise_constraint | -49.0 | -45.25 | 3.75 | 3.00 | yes |
| fall | 4 | 0.285625 | 0.040625 | setup_rising fall_constraint | 169.0 | 169.25 | 0.25 | 8.45 | no |
| fall | 4 | 0.285625 | 0.101875 | hold_rising rise_constraint | -61.0 | -62.88 | 1.88 | 3.05 | no |
| fall | 4 | 0.285625 | 0.101875 | setup_rising fall_constraint | 186.5 | 186.75 | 0.25 | 9.33 | no |
| fall | 4 | 0.285625 | 0.163125 | hold_rising rise_constraint | -78.0 | -77.75 | 0.25 | 3.90 | no |
| fall | 4 | 0.285625 | 0.163125 | setup_rising fall_constraint | 206.0 | 206.12 | 0.13 | 10.30 | no |
| fall | 4 | 0.285625 | 0.224375 | hold_rising rise_constraint | -89.5 | -88.62 | 0.87 | 4.48 | no |
| fall | 4 | 0.285625 | 0.224375 | setup_rising fall_constraint | 226.5 | 226.75 | 0.25 | 11.33 | no |
| fall | 4 | 0.285625 | 0.285625 | hold_rising rise_constraint | -95.5 | -96.37 | 0.87 | 4.78 | no |
| fall | 4 | 0.285625 | 0.285625 | setup_rising fall_constraint | 247.5 | 247.75 | 0.25 | 12.38 | no |
| fall | 4 | 0.285625 | 0.346875 | hold_rising rise_constraint | -99.0 | -101.38 | 2.38 | 4.95 | no |
| fall | 4 | 0.285625 | 0.346875 | setup_rising fall_constraint | 268.5 | 268.62 | 0.12 | 13.43 | no |
| fall | 4 | 0.285625 | 0.408125 | hold_rising rise_constraint | -104.0 | -104.00 | 0.00 | 5.20 | no |
| fall | 4 | 0.285625 | 0.408125 | setup_rising fall_constraint | 289.0 | 289.12 | 0.13 | 14.45 | no |
| fall | 4 | 0.285625 | 0.469375 | hold_rising rise_constraint | -105.5 | -106.25 | 0.75 | 5.28 | no |
| fall | 4 | 0.285625 | 0.469375 | setup_rising fall_constraint | 308.5 | 308.75 | 0.25 | 15.42 | no |
| fall | 4 | 0.285625 | 0.5625 | hold_rising rise_constraint | -107.5 | -108.38 | 0.87 | 5.38 | no |
| fall | 4 | 0.285625 | 0.5625 | setup_rising fall_constraint | 337.0 | 336.62 | 0.37 | 16.85 | no |
| fall | 4 | 0.285625 | 0.6875 | hold_rising rise_constraint | -108.5 | -109.50 | 1.00 | 5.42 | no |
| fall | 4 | 0.285625 | 0.6875 | setup_rising fall_constraint | 372.5 | 372.12 | 0.38 | 18.62 | no |
| fall | 4 | 0.285625 | 0.8125 | hold_rising rise_constraint | -111.0 | -110.50 | 0.50 | 5.55 | no |
| fall | 4 | 0.285625 | 0.8125 | setup_rising fall_constraint | 406.0 | 405.62 | 0.38 | 20.30 | no |
| fall | 4 | 0.285625 | 0.9375 | hold_rising rise_constraint | -110.5 | -109.75 | 0.75 | 5.53 | no |
| fall | 4 | 0.285625 | 0.9375 | setup_rising fall_constraint | 437.5 | 437.50 | 0.00 | 21.88 | no |
| fall | 4 | 0.285625 | 1.125 | hold_rising rise_constraint | -105.5 | -106.25 | 0.75 | 5.28 | no |
| fall | 4 | 0.285625 | 1.125 | setup_rising fall_constraint | 482.5 | 482.00 | 0.50 | 24.13 | no |
| fall | 4 | 0.285625 | 1.375 | hold_rising rise_constraint | -102.5 | -100.50 | 2.00 | 5.12 | no |
| fall | 4 | 0.285625 | 1.375 | setup_rising fall_constraint | 538.5 | 538.12 | 0.38 | 26.93 | no |
| fall | 4 | 0.346875 | 0.040625 | hold_rising rise_constraint | -39.0 | -35.25 | 3.75 | 3.00 | yes |
| fall | 4 | 0.346875 | 0.040625 | setup_rising fall_constraint | 165.5 | 165.75 | 0.25 | 8.28 | no |
| fall | 4 | 0.346875 | 0.101875 | hold_rising rise_constraint | -53.0 | -54.12 | 1.12 | 3.00 | no |
| fall | 4 | 0.346875 | 0.101875 | setup_rising fall_constraint | 183.0 | 183.25 | 0.25 | 9.15 | no |
| fall | 4 | 0.346875 | 0.163125 | hold_rising rise_constraint | -70.0 | -69.50 | 0.50 | 3.50 | no |
| fall | 4 | 0.346875 | 0.163125 | setup_rising fall_constraint | 202.5 | 202.62 | 0.12 | 10.12 | no |
| fall | 4 | 0.346875 | 0.224375 | hold_rising rise_constraint | -81.5 | -80.00 | 1.50 | 4.08 | no |
| fall | 4 | 0.346875 | 0.224375 | setup_rising fall_constraint | 223.0 | 223.38 | 0.37 | 11.15 | no |
| fall | 4 | 0.346875 | 0.285625 | hold_rising rise_constraint | -87.0 | -87.75 | 0.75 | 4.35 | no |
| fall | 4 | 0.346875 | 0.285625 | setup_rising fall_constraint | 244.5 | 244.50 | 0.00 | 12.22 | no |
| fall | 4 | 0.346875 | 0.346875 | hold_rising rise_constraint | -90.5 | -91.75 | 1.25 | 4.53 | no |
| fall | 4 | 0.346875 | 0.346875 | setup_rising fall_constraint | 265.5 | 265.38 | 0.13 | 13.28 | no |
| fall | 4 | 0.346875 | 0.408125 | hold_rising rise_constraint | -96.0 | -94.38 | 1.63 | 4.80 | no |
| fall | 4 | 0.346875 | 0.408125 | setup_rising fall_constraint | 286.0 | 285.88 | 0.12 | 14.30 | no |
| fall | 4 | 0.346875 | 0.469375 | hold_rising rise_constraint | -97.0 | -97.75 | 0.75 | 4.85 | no |
| fall | 4 | 0.346875 | 0.469375 | setup_rising fall_constraint | 305.5 | 305.50 | 0.00 | 15.28 | no |
| fall | 4 | 0.346875 | 0.5625 | hold_rising rise_constraint | -99.0 | -100.00 | 1.00 | 4.95 | no |
| fall | 4 | 0.346875 | 0.5625 | setup_rising fall_constraint | 333.5 | 333.50 | 0.00 | 16.68 | no |
| fall | 4 | 0.346875 | 0.6875 | hold_rising rise_constraint | -100.5 | -101.38 | 0.87 | 5.03 | no |
| fall | 4 | 0.346875 | 0.6875 | setup_rising fall_constraint | 369.5 | 369.12 | 0.38 | 18.48 | no |
| fall | 4 | 0.346875 | 0.8125 | hold_rising rise_constraint | -103.0 | -101.62 | 1.37 | 5.15 | no |
| fall | 4 | 0.346875 | 0.8125 | setup_rising fall_constraint | 403.0 | 402.75 | 0.25 | 20.15 | no |
| fall | 4 | 0.346875 | 0.9375 | hold_rising rise_constraint | -99.5 | -100.75 | 1.25 | 4.98 | no |
| fall | 4 | 0.346875 | 0.9375 | setup_rising fall_constraint | 434.5 | 434.75 | 0.25 | 21.73 | no |
| fall | 4 | 0.346875 | 1.125 | hold_rising rise_constraint | -97.5 | -98.12 | 0.62 | 4.88 | no |
| fall | 4 | 0.346875 | 1.125 | setup_rising fall_constraint | 479.5 | 479.25 | 0.25 | 23.98 | no |
| fall | 4 | 0.346875 | 1.375 | hold_rising rise_constraint | -91.0 | -92.38 | 1.38 | 4.55 | no |
| fall | 4 | 0.346875 | 1.375 | setup_rising fall_constraint | 536.0 | 535.50 | 0.50 | 26.80 | no |
| fall | 4 | 0.43875 | 0.040625 | hold_rising rise_constraint | -24.5 | -26.13 | 1.63 | 3.00 | no |
| fall | 4 | 0.43875 | 0.040625 | setup_rising fall_constraint | 161.5 | 162.00 | 0.50 | 8.08 | no |
| fall | 4 | 0.43875 | 0.101875 | hold_rising rise_constraint | -41.5 | -44.75 | 3.25 | 3.00 | yes |
| fall | 4 | 0.43875 | 0.101875 | setup_rising fall_constraint | 179.0 | 179.50 | 0.50 | 8.95 | no |
| fall | 4 | 0.43875 | 0.163125 | hold_rising rise_constraint | -58.0 | -60.12 | 2.12 | 3.00 | no |
| fall | 4 | 0.43875 | 0.163125 | setup_rising fall_constraint | 198.5 | 198.88 | 0.38 | 9.93 | no |
| fall | 4 | 0.43875 | 0.224375 | hold_rising rise_constraint | -68.5 | -70.12 | 1.62 | 3.43 | no |
| fall | 4 | 0.43875 | 0.224375 | setup_rising fall_constraint | 219.5 | 219.62 | 0.13 | 10.97 | no |
| fall | 4 | 0.43875 | 0.285625 | hold_rising rise_constraint | -74.0 | -76.62 | 2.63 | 3.70 | no |
| fall | 4 | 0.43875 | 0.285625 | setup_rising fall_constraint | 240.5 | 240.75 | 0.25 | 12.03 | no |
| fall | 4 | 0.43875 | 0.346875 | hold_rising rise_constraint | -82.5 | -81.88 | 0.62 | 4.12 | no |
| fall | 4 | 0.43875 | 0.346875 | setup_rising fall_constraint | 261.5 | 261.75 | 0.25 | 13.07 | no |
| fall | 4 | 0.43875 | 0.408125 | hold_rising rise_constraint | -83.5 | -85.50 | 2.00 | 4.18 | no |
| fall | 4 | 0.43875 | 0.408125 | setup_rising fall_constraint | 282.0 | 282.37 | 0.37 | 14.10 | no |
| fall | 4 | 0.43875 | 0.469375 | hold_rising rise_constraint | -89.5 | -87.75 | 1.75 | 4.48 | no |
| fall | 4 | 0.43875 | 0.469375 | setup_rising fall_constraint | 302.0 | 302.00 | 0.00 | 15.10 | no |
| fall | 4 | 0.43875 | 0.5625 | hold_rising rise_constraint | -91.5 | -90.12 | 1.37 | 4.58 | no |
| fall | 4 | 0.43875 | 0.5625 | setup_rising fall_constraint | 330.0 | 330.00 | 0.00 | 16.50 | no |
| fall | 4 | 0.43875 | 0.6875 | hold_rising rise_constraint | -93.0 | -92.75 | 0.25 | 4.65 | no |
| fall | 4 | 0.43875 | 0.6875 | setup_rising fall_constraint | 366.0 | 365.88 | 0.12 | 18.30 | no |
| fall | 4 | 0.43875 | 0.8125 | hold_rising rise_constraint | -92.0 | -93.37 | 1.37 | 4.60 | no |
| fall | 4 | 0.43875 | 0.8125 | setup_rising fall_constraint | 399.5 | 399.75 | 0.25 | 19.98 | no |
| fall | 4 | 0.43875 | 0.9375 | hold_rising rise_constraint | -92.0 | -91.62 | 0.37 | 4.60 | no |
| fall | 4 | 0.43875 | 0.9375 | setup_rising fall_constraint | 431.5 | 431.75 | 0.25 | 21.57 | no |
| fall | 4 | 0.43875 | 1.125 | hold_rising rise_constraint | -90.5 | -88.88 | 1.62 | 4.53 | no |
| fall | 4 | 0.43875 | 1.125 | setup_rising fall_constraint | 476.5 | 476.38 | 0.12 | 23.82 | no |
| fall | 4 | 0.43875 | 1.375 | hold_rising rise_constraint | -84.0 | -83.25 | 0.75 | 4.20 | no |
| fall | 4 | 0.43875 | 1.375 | setup_rising fall_constraint | 533.0 | 532.88 | 0.13 | 26.65 | no |
| fall | 4 | 0.5625 | 0.040625 | hold_rising rise_constraint | -15.0 | -16.00 | 1.00 | 3.00 | no |
| fall | 4 | 0.5625 | 0.040625 | setup_rising fall_constraint | 158.0 | 158.50 | 0.50 | 7.90 | no |
| fall | 4 | 0.5625 | 0.101875 | hold_rising rise_constraint | -39.5 | -35.38 | 4.12 | 3.00 | yes |
| fall | 4 | 0.5625 | 0.101875 | setup_rising fall_constraint | 175.5 | 176.00 | 0.50 | 8.78 | no |
| fall | 4 | 0.5625 | 0.163125 | hold_rising rise_constraint | -55.0 | -50.62 | 4.38 | 3.00 | yes |
| fall | 4 | 0.5625 | 0.163125 | setup_rising fall_constraint | 195.0 | 195.50 | 0.50 | 9.75 | no |
| fall | 4 | 0.5625 | 0.224375 | hold_rising rise_constraint | -65.5 | -61.75 | 3.75 | 3.27 | yes |
| fall | 4 | 0.5625 | 0.224375 | setup_rising fall_constraint | 216.0 | 216.25 | 0.25 | 10.80 | no |
| fall | 4 | 0.5625 | 0.285625 | hold_rising rise_constraint | -70.0 | -69.50 | 0.50 | 3.50 | no |
| fall | 4 | 0.5625 | 0.285625 | setup_rising fall_constraint | 237.0 | 237.38 | 0.38 | 11.85 | no |
| fall | 4 | 0.5625 | 0.346875 | hold_rising rise_constraint | -73.0 | -74.38 | 1.38 | 3.65 | no |
| fall | 4 | 0.5625 | 0.346875 | setup_rising fall_constraint | 258.5 | 258.50 | 0.00 | 12.93 | no |
| fall | 4 | 0.5625 | 0.408125 | hold_rising rise_constraint | -79.5 | -76.38 | 3.13 | 3.98 | no |
| fall | 4 | 0.5625 | 0.408125 | setup_rising fall_constraint | 279.0 | 279.12 | 0.12 | 13.95 | no |
| fall | 4 | 0.5625 | 0.469375 | hold_rising rise_constraint | -80.0 | -78.87 | 1.13 | 4.00 | no |
| fall | 4 | 0.5625 | 0.469375 | setup_rising fall_constraint | 299.0 | 298.88 | 0.12 | 14.95 | no |
| fall | 4 | 0.5625 | 0.5625 | hold_rising rise_constraint | -82.0 | -82.88 | 0.88 | 4.10 | no |
| fall | 4 | 0.5625 | 0.5625 | setup_rising fall_constraint | 327.5 | 327.00 | 0.50 | 16.38 | no |
| fall | 4 | 0.5625 | 0.6875 | hold_rising rise_constraint | -83.5 | -84.25 | 0.75 | 4.18 | no |
| fall | 4 | 0.5625 | 0.6875 | setup_rising fall_constraint | 363.0 | 363.00 | 0.00 | 18.15 | no |
| fall | 4 | 0.5625 | 0.8125 | hold_rising rise_constraint | -82.5 | -84.75 | 2.25 | 4.12 | no |
| fall | 4 | 0.5625 | 0.8125 | setup_rising fall_constraint | 397.0 | 397.00 | 0.00 | 19.85 | no |
| fall | 4 | 0.5625 | 0.9375 | hold_rising rise_constraint | -83.0 | -84.25 | 1.25 | 4.15 | no |
| fall | 4 | 0.5625 | 0.9375 | setup_rising fall_constraint | 429.0 | 429.00 | 0.00 | 21.45 | no |
| fall | 4 | 0.5625 | 1.125 | hold_rising rise_constraint | -81.5 | -80.50 | 1.00 | 4.08 | no |
| fall | 4 | 0.5625 | 1.125 | setup_rising fall_constraint | 474.5 | 473.88 | 0.62 | 23.73 | no |
| fall | 4 | 0.5625 | 1.375 | hold_rising rise_constraint | -75.0 | -75.12 | 0.12 | 3.75 | no |
| fall | 4 | 0.5625 | 1.375 | setup_rising fall_constraint | 531.0 | 530.75 | 0.25 | 26.55 | no |
| fall | 4 | 0.6875 | 0.040625 | hold_rising rise_constraint | -14.5 | -11.50 | 3.00 | 3.00 | yes |
| fall | 4 | 0.6875 | 0.040625 | setup_rising fall_constraint | 156.5 | 156.75 | 0.25 | 7.83 | no |
| fall | 4 | 0.6875 | 0.101875 | hold_rising rise_constraint | -32.5 | -32.62 | 0.12 | 3.00 | no |
| fall | 4 | 0.6875 | 0.101875 | setup_rising fall_constraint | 174.0 | 174.37 | 0.37 | 8.70 | no |
| fall | 4 | 0.6875 | 0.163125 | hold_rising rise_constraint | -47.0 | -47.38 | 0.37 | 3.00 | no |
| fall | 4 | 0.6875 | 0.163125 | setup_rising fall_constraint | 193.5 | 193.87 | 0.37 | 9.68 | no |
| fall | 4 | 0.6875 | 0.224375 | hold_rising rise_constraint | -57.0 | -57.87 | 0.87 | 3.00 | no |
| fall | 4 | 0.6875 | 0.224375 | setup_rising fall_constraint | 214.5 | 214.62 | 0.12 | 10.72 | no |
| fall | 4 | 0.6875 | 0.285625 | hold_rising rise_constraint | -61.5 | -67.00 | 5.50 | 3.07 | yes |
| fall | 4 | 0.6875 | 0.285625 | setup_rising fall_constraint | 235.5 | 235.87 | 0.37 | 11.78 | no |
| fall | 4 | 0.6875 | 0.346875 | hold_rising rise_constraint | -70.5 | -70.25 | 0.25 | 3.53 | no |
| fall | 4 | 0.6875 | 0.346875 | setup_rising fall_constraint | 257.0 | 257.00 | 0.00 | 12.85 | no |
| fall | 4 | 0.6875 | 0.408125 | hold_rising rise_constraint | -70.5 | -70.38 | 0.12 | 3.53 | no |
| fall | 4 | 0.6875 | 0.408125 | setup_rising fall_constraint | 277.5 | 277.62 | 0.13 | 13.87 | no |
| fall | 4 | 0.6875 | 0.469375 | hold_rising rise_constraint | -77.5 | -74.37 | 3.13 | 3.88 | yes |
| fall | 4 | 0.6875 | 0.469375 | setup_rising fall_constraint | 297.5 | 297.50 | 0.00 | 14.88 | no |
| fall | 4 | 0.6875 | 0.5625 | hold_rising rise_constraint | -79.5 | -80.00 | 0.50 | 3.98 | no |
| fall | 4 | 0.6875 | 0.5625 | setup_rising fall_constraint | 326.0 | 325.75 | 0.25 | 16.30 | no |
| fall | 4 | 0.6875 | 0.6875 | hold_rising rise_constraint | -81.0 | -79.88 | 1.13 | 4.05 | no |
| fall | 4 | 0.6875 | 0.6875 | setup_rising fall_constraint | 362.0 | 361.75 | 0.25 | 18.10 | no |
| fall | 4 | 0.6875 | 0.8125 | hold_rising rise_constraint | -80.0 | -79.12 | 0.87 | 4.00 | no |
| fall | 4 | 0.6875 | 0.8125 | setup_rising fall_constraint | 395.5 | 395.75 | 0.25 | 19.78 | no |
| fall | 4 | 0.6875 | 0.9375 | hold_rising rise_constraint | -80.5 | -80.00 | 0.50 | 4.02 | no |
| fall | 4 | 0.6875 | 0.9375 | setup_rising fall_constraint | 428.0 | 427.75 | 0.25 | 21.40 | no |
| fall | 4 | 0.6875 | 1.125 | hold_rising rise_constraint | -74.0 | -76.25 | 2.25 | 3.70 | no |
| fall | 4 | 0.6875 | 1.125 | setup_rising fall_constraint | 473.5 | 472.75 | 0.75 | 23.67 | no |
| fall | 4 | 0.6875 | 1.375 | hold_rising rise_constraint | -73.0 | -71.00 | 2.00 | 3.65 | no |
| fall | 4 | 0.6875 | 1.375 | setup_rising fall_constraint | 530.0 | 529.75 | 0.25 | 26.50 | no |
| fall | 4 | 0.8125 | 0.040625 | hold_rising rise_constraint | -11.0 | -11.38 | 0.38 | 3.00 | no |
| fall | 4 | 0.8125 | 0.040625 | setup_rising fall_constraint | 156.0 | 156.50 | 0.50 | 7.80 | no |
| fall | 4 | 0.8125 | 0.101875 | hold_rising rise_constraint | -36.0 | -32.12 | 3.87 | 3.00 | yes |
| fall | 4 | 0.8125 | 0.101875 | setup_rising fall_constraint | 173.5 | 174.12 | 0.62 | 8.68 | no |
| fall | 4 | 0.8125 | 0.163125 | hold_rising rise_constraint | -50.5 | -46.25 | 4.25 | 3.00 | yes |
| fall | 4 | 0.8125 | 0.163125 | setup_rising fall_constraint | 193.5 | 193.62 | 0.12 | 9.68 | no |
| fall | 4 | 0.8125 | 0.224375 | hold_rising rise_constraint | -60.0 | -56.50 | 3.50 | 3.00 | yes |
| fall | 4 | 0.8125 | 0.224375 | setup_rising fall_constraint | 214.5 | 214.50 | 0.00 | 10.72 | no |
| fall | 4 | 0.8125 | 0.285625 | hold_rising rise_constraint | -63.5 | -65.38 | 1.88 | 3.18 | no |
| fall | 4 | 0.8125 | 0.285625 | setup_rising fall_constraint | 235.5 | 235.75 | 0.25 | 11.78 | no |
| fall | 4 | 0.8125 | 0.346875 | hold_rising rise_constraint | -65.5 | -68.38 | 2.88 | 3.27 | yes |
| fall | 4 | 0.8125 | 0.346875 | setup_rising fall_constraint | 256.5 | 256.75 | 0.25 | 12.82 | no |
| fall | 4 | 0.8125 | 0.408125 | hold_rising rise_constraint | -72.5 | -70.00 | 2.50 | 3.62 | no |
| fall | 4 | 0.8125 | 0.408125 | setup_rising fall_constraint | 277.5 | 277.50 | 0.00 | 13.87 | no |
| fall | 4 | 0.8125 | 0.469375 | hold_rising rise_constraint | -72.5 | -74.00 | 1.50 | 3.62 | no |
| fall | 4 | 0.8125 | 0.469375 | setup_rising fall_constraint | 297.5 | 297.50 | 0.00 | 14.88 | no |
| fall | 4 | 0.8125 | 0.5625 | hold_rising rise_constraint | -74.5 | -78.00 | 3.50 | 3.73 | yes |
| fall | 4 | 0.8125 | 0.5625 | setup_rising fall_constraint | 326.0 | 325.75 | 0.25 | 16.30 | no |
| fall | 4 | 0.8125 | 0.6875 | hold_rising rise_constraint | -76.5 | -77.75 | 1.25 | 3.82 | no |
| fall | 4 | 0.8125 | 0.6875 | setup_rising fall_constraint | 362.0 | 361.75 | 0.25 | 18.10 | no |
| fall | 4 | 0.8125 | 0.8125 | hold_rising rise_constraint | -75.0 | -77.00 | 2.00 | 3.75 | no |
| fall | 4 | 0.8125 | 0.8125 | setup_rising fall_constraint | 395.5 | 395.75 | 0.25 | 19.78 | no |
| fall | 4 | 0.8125 | 0.9375 | hold_rising rise_constraint | -75.5 | -78.00 | 2.50 | 3.78 | no |
| fall | 4 | 0.8125 | 0.9375 | setup_rising fall_constraint | 428.0 | 427.88 | 0.12 | 21.40 | no |
| fall | 4 | 0.8125 | 1.125 | hold_rising rise_constraint | -75.0 | -74.25 | 0.75 | 3.75 | no |
| fall | 4 | 0.8125 | 1.125 | setup_rising fall_constraint | 473.5 | 473.00 | 0.50 | 23.67 | no |
| fall | 4 | 0.8125 | 1.375 | hold_rising rise_constraint | -68.5 | -69.12 | 0.63 | 3.43 | no |
| fall | 4 | 0.8125 | 1.375 | setup_rising fall_constraint | 530.5 | 530.00 | 0.50 | 26.52 | no |
| fall | 4 | 0.9375 | 0.040625 | hold_rising rise_constraint | -17.0 | -13.00 | 4.00 | 3.00 | yes |
| fall | 4 | 0.9375 | 0.040625 | setup_rising fall_constraint | 157.0 | 157.50 | 0.50 | 7.85 | no |
| fall | 4 | 0.9375 | 0.101875 | hold_rising rise_constraint | -33.5 | -31.62 | 1.88 | 3.00 | no |
| fall | 4 | 0.9375 | 0.101875 | setup_rising fall_constraint | 174.5 | 175.00 | 0.50 | 8.72 | no |
| fall | 4 | 0.9375 | 0.163125 | hold_rising rise_constraint | -47.5 | -45.12 | 2.37 | 3.00 | no |
| fall | 4 | 0.9375 | 0.163125 | setup_rising fall_constraint | 194.5 | 194.50 | 0.00 | 9.73 | no |
| fall | 4 | 0.9375 | 0.224375 | hold_rising rise_constraint | -56.5 | -55.00 | 1.50 | 3.00 | no |
| fall | 4 | 0.9375 | 0.224375 | setup_rising fall_constraint | 215.5 | 215.50 | 0.00 | 10.78 | no |
| fall | 4 | 0.9375 | 0.285625 | hold_rising rise_constraint | -60.0 | -61.63 | 1.63 | 3.00 | no |
| fall | 4 | 0.9375 | 0.285625 | setup_rising fall_constraint | 236.5 | 236.75 | 0.25 | 11.83 | no |
| fall | 4 | 0.9375 | 0.346875 | hold_rising rise_constraint | -69.5 | -66.12 | 3.38 | 3.47 | yes |
| fall | 4 | 0.9375 | 0.346875 | setup_rising fall_constraint | 257.5 | 257.75 | 0.25 | 12.88 | no |
| fall | 4 | 0.9375 | 0.408125 | hold_rising rise_constraint | -68.5 | -69.50 | 1.00 | 3.43 | no |
| fall | 4 | 0.9375 | 0.408125 | setup_rising fall_constraint | 278.5 | 278.50 | 0.00 | 13.92 | no |
| fall | 4 | 0.9375 | 0.469375 | hold_rising rise_constraint | -68.5 | -71.75 | 3.25 | 3.43 | yes |
| fall | 4 | 0.9375 | 0.469375 | setup_rising fall_constraint | 298.5 | 298.37 | 0.13 | 14.92 | no |
| fall | 4 | 0.9375 | 0.5625 | hold_rising rise_constraint | -70.5 | -74.12 | 3.63 | 3.53 | yes |
| fall | 4 | 0.9375 | 0.5625 | setup_rising fall_constraint | 327.0 | 326.62 | 0.38 | 16.35 | no |
| fall | 4 | 0.9375 | 0.6875 | hold_rising rise_constraint | -72.5 | -75.50 | 3.00 | 3.62 | yes |
| fall | 4 | 0.9375 | 0.6875 | setup_rising fall_constraint | 363.0 | 362.75 | 0.25 | 18.15 | no |
| fall | 4 | 0.9375 | 0.8125 | hold_rising rise_constraint | -78.0 | -76.38 | 1.63 | 3.90 | no |
| fall | 4 | 0.9375 | 0.8125 | setup_rising fall_constraint | 397.0 | 396.75 | 0.25 | 19.85 | no |
| fall | 4 | 0.9375 | 0.9375 | hold_rising rise_constraint | -78.5 | -77.62 | 0.87 | 3.93 | no |
| fall | 4 | 0.9375 | 0.9375 | setup_rising fall_constraint | 429.0 | 429.00 | 0.00 | 21.45 | no |
| fall | 4 | 0.9375 | 1.125 | hold_rising rise_constraint | -71.5 | -73.88 | 2.38 | 3.58 | no |
| fall | 4 | 0.9375 | 1.125 | setup_rising fall_constraint | 474.5 | 474.25 | 0.25 | 23.73 | no |
| fall | 4 | 0.9375 | 1.375 | hold_rising rise_constraint | -65.5 | -67.25 | 1.75 | 3.27 | no |
| fall | 4 | 0.9375 | 1.375 | setup_rising fall_constraint | 531.5 | 531.25 | 0.25 | 26.57 | no |
| fall | 4 | 1.0625 | 0.040625 | hold_rising rise_constraint | -15.0 | -12.50 | 2.50 | 3.00 | yes |
| fall | 4 | 1.0625 | 0.040625 | setup_rising fall_constraint | 159.0 | 159.37 | 0.37 | 7.95 | no |
| fall | 4 | 1.0625 | 0.101875 | hold_rising rise_constraint | -31.0 | -33.00 | 2.00 | 3.00 | no |
| fall | 4 | 1.0625 | 0.101875 | setup_rising fall_constraint | 176.5 | 176.87 | 0.37 | 8.82 | no |
| fall | 4 | 1.0625 | 0.163125 | hold_rising rise_constraint | -44.0 | -45.88 | 1.88 | 3.00 | no |
| fall | 4 | 1.0625 | 0.163125 | setup_rising fall_constraint | 196.5 | 196.50 | 0.00 | 9.83 | no |
| fall | 4 | 1.0625 | 0.224375 | hold_rising rise_constraint | -53.0 | -53.38 | 0.37 | 3.00 | no |
| fall | 4 | 1.0625 | 0.224375 | setup_rising fall_constraint | 217.0 | 217.38 | 0.37 | 10.85 | no |
| fall | 4 | 1.0625 | 0.285625 | hold_rising rise_constraint | -64.5 | -57.75 | 6.75 | 3.23 | yes |
| fall | 4 | 1.0625 | 0.285625 | setup_rising fall_constraint | 238.5 | 238.50 | 0.00 | 11.93 | no |
| fall | 4 | 1.0625 | 0.346875 | hold_rising rise_constraint | -65.5 | -64.12 | 1.37 | 3.27 | no |
| fall | 4 | 1.0625 | 0.346875 | setup_rising fall_constraint | 259.5 | 259.50 | 0.00 | 12.97 | no |
| fall | 4 | 1.0625 | 0.408125 | hold_rising rise_constraint | -64.5 | -67.50 | 3.00 | 3.23 | yes |
| fall | 4 | 1.0625 | 0.408125 | setup_rising fall_constraint | 280.0 | 280.25 | 0.25 | 14.00 | no |
| fall | 4 | 1.0625 | 0.469375 | hold_rising rise_constraint | -72.5 | -67.75 | 4.75 | 3.62 | yes |
| fall | 4 | 1.0625 | 0.469375 | setup_rising fall_constraint | 300.0 | 300.12 | 0.12 | 15.00 | no |
| fall | 4 | 1.0625 | 0.5625 | hold_rising rise_constraint | -74.0 | -70.25 | 3.75 | 3.70 | yes |
| fall | 4 | 1.0625 | 0.5625 | setup_rising fall_constraint | 328.5 | 328.38 | 0.12 | 16.43 | no |
| fall | 4 | 1.0625 | 0.6875 | hold_rising rise_constraint | -76.0 | -73.37 | 2.63 | 3.80 | no |
| fall | 4 | 1.0625 | 0.6875 | setup_rising fall_constraint | 364.5 | 364.50 | 0.00 | 18.23 | no |
| fall | 4 | 1.0625 | 0.8125 | hold_rising rise_constraint | -74.0 | -74.12 | 0.12 | 3.70 | no |
| fall | 4 | 1.0625 | 0.8125 | setup_rising fall_constraint | 398.5 | 398.50 | 0.00 | 19.92 | no |
| fall | 4 | 1.0625 | 0.9375 | hold_rising rise_constraint | -75.5 | -73.75 | 1.75 | 3.78 | no |
| fall | 4 | 1.0625 | 0.9375 | setup_rising fall_constraint | 431.0 | 430.75 | 0.25 | 21.55 | no |
| fall | 4 | 1.0625 | 1.125 | hold_rising rise_constraint | -68.0 | -72.00 | 4.00 | 3.40 | yes |
| fall | 4 | 1.0625 | 1.125 | setup_rising fall_constraint | 476.5 | 476.12 | 0.38 | 23.82 | no |
| fall | 4 | 1.0625 | 1.375 | hold_rising rise_constraint | -68.5 | -65.62 | 2.88 | 3.43 | yes |
| fall | 4 | 1.0625 | 1.375 | setup_rising fall_constraint | 533.5 | 533.25 | 0.25 | 26.68 | no |
| fall | 4 | 1.1875 | 0.040625 | hold_rising rise_constraint | -11.0 | -10.38 | 0.62 | 3.00 | no |
| fall | 4 | 1.1875 | 0.040625 | setup_rising fall_constraint | 161.5 | 162.00 | 0.50 | 8.08 | no |
| fall | 4 | 1.1875 | 0.101875 | hold_rising rise_constraint | -35.5 | -32.75 | 2.75 | 3.00 | yes |
| fall | 4 | 1.1875 | 0.101875 | setup_rising fall_constraint | 179.0 | 179.50 | 0.50 | 8.95 | no |
| fall | 4 | 1.1875 | 0.163125 | hold_rising rise_constraint | -48.0 | -45.00 | 3.00 | 3.00 | yes |
| fall | 4 | 1.1875 | 0.163125 | setup_rising fall_constraint | 199.0 | 199.25 | 0.25 | 9.95 | no |
| fall | 4 | 1.1875 | 0.224375 | hold_rising rise_constraint | -56.5 | -52.12 | 4.38 | 3.00 | yes |
| fall | 4 | 1.1875 | 0.224375 | setup_rising fall_constraint | 220.0 | 220.00 | 0.00 | 11.00 | no |
| fall | 4 | 1.1875 | 0.285625 | hold_rising rise_constraint | -59.0 | -56.25 | 2.75 | 3.00 | yes |
| fall | 4 | 1.1875 | 0.285625 | setup_rising fall_constraint | 241.0 | 241.00 | 0.00 | 12.05 | no |
| fall | 4 | 1.1875 | 0.346875 | hold_rising rise_constraint | -60.0 | -62.75 | 2.75 | 3.00 | yes |
| fall | 4 | 1.1875 | 0.346875 | setup_rising fall_constraint | 262.0 | 262.00 | 0.00 | 13.10 | no |
| fall | 4 | 1.1875 | 0.408125 | hold_rising rise_constraint | -67.0 | -65.87 | 1.13 | 3.35 | no |
| fall | 4 | 1.1875 | 0.408125 | setup_rising fall_constraint | 283.0 | 282.75 | 0.25 | 14.15 | no |
| fall | 4 | 1.1875 | 0.469375 | hold_rising rise_constraint | -66.5 | -65.62 | 0.87 | 3.33 | no |
| fall | 4 | 1.1875 | 0.469375 | setup_rising fall_constraint | 302.5 | 302.75 | 0.25 | 15.12 | no |
| fall | 4 | 1.1875 | 0.5625 | hold_rising rise_constraint | -68.0 | -68.13 | 0.13 | 3.40 | no |
| fall | 4 | 1.1875 | 0.5625 | setup_rising fall_constraint | 331.0 | 331.00 | 0.00 | 16.55 | no |
| fall | 4 | 1.1875 | 0.6875 | hold_rising rise_constraint | -70.0 | -71.62 | 1.62 | 3.50 | no |
| fall | 4 | 1.1875 | 0.6875 | setup_rising fall_constraint | 367.5 | 367.00 | 0.50 | 18.38 | no |
| fall | 4 | 1.1875 | 0.8125 | hold_rising rise_constraint | -76.5 | -70.62 | 5.87 | 3.82 | yes |
| fall | 4 | 1.1875 | 0.8125 | setup_rising fall_constraint | 401.5 | 401.00 | 0.50 | 20.08 | no |
| fall | 4 | 1.1875 | 0.9375 | hold_rising rise_constraint | -70.0 | -68.25 | 1.75 | 3.50 | no |
| fall | 4 | 1.1875 | 0.9375 | setup_rising fall_constraint | 433.5 | 433.25 | 0.25 | 21.68 | no |
| fall | 4 | 1.1875 | 1.125 | hold_rising rise_constraint | -70.0 | -68.63 | 1.37 | 3.50 | no |
| fall | 4 | 1.1875 | 1.125 | setup_rising fall_constraint | 479.0 | 478.62 | 0.38 | 23.95 | no |
| fall | 4 | 1.1875 | 1.375 | hold_rising rise_constraint | -64.0 | -64.25 | 0.25 | 3.20 | no |
| fall | 4 | 1.1875 | 1.375 | setup_rising fall_constraint | 536.0 | 535.88 | 0.13 | 26.80 | no |
| fall | 4 | 1.3125 | 0.040625 | hold_rising rise_constraint | -13.5 | -7.75 | 5.75 | 3.00 | yes |
| fall | 4 | 1.3125 | 0.040625 | setup_rising fall_constraint | 165.0 | 165.25 | 0.25 | 8.25 | no |
| fall | 4 | 1.3125 | 0.101875 | hold_rising rise_constraint | -28.0 | -29.75 | 1.75 | 3.00 | no |
| fall | 4 | 1.3125 | 0.101875 | setup_rising fall_constraint | 182.5 | 182.88 | 0.38 | 9.12 | no |
| fall | 4 | 1.3125 | 0.163125 | hold_rising rise_constraint | -40.0 | -41.38 | 1.38 | 3.00 | no |
| fall | 4 | 1.3125 | 0.163125 | setup_rising fall_constraint | 202.0 | 203.00 | 1.00 | 10.10 | no |
| fall | 4 | 1.3125 | 0.224375 | hold_rising rise_constraint | -48.0 | -48.12 | 0.12 | 3.00 | no |
| fall | 4 | 1.3125 | 0.224375 | setup_rising fall_constraint | 223.0 | 223.62 | 0.62 | 11.15 | no |
| fall | 4 | 1.3125 | 0.285625 | hold_rising rise_constraint | -50.0 | -51.88 | 1.88 | 3.00 | no |
| fall | 4 | 1.3125 | 0.285625 | setup_rising fall_constraint | 244.0 | 244.25 | 0.25 | 12.20 | no |
| fall | 4 | 1.3125 | 0.346875 | hold_rising rise_constraint | -60.5 | -58.25 | 2.25 | 3.03 | no |
| fall | 4 | 1.3125 | 0.346875 | setup_rising fall_constraint | 265.5 | 265.25 | 0.25 | 13.28 | no |
| fall | 4 | 1.3125 | 0.408125 | hold_rising rise_constraint | -58.0 | -61.12 | 3.12 | 3.00 | yes |
| fall | 4 | 1.3125 | 0.408125 | setup_rising fall_constraint | 286.0 | 286.00 | 0.00 | 14.30 | no |
| fall | 4 | 1.3125 | 0.469375 | hold_rising rise_constraint | -67.0 | -60.62 | 6.38 | 3.35 | yes |
| fall | 4 | 1.3125 | 0.469375 | setup_rising fall_constraint | 306.0 | 306.00 | 0.00 | 15.30 | no |
| fall | 4 | 1.3125 | 0.5625 | hold_rising rise_constraint | -68.5 | -63.12 | 5.37 | 3.43 | yes |
| fall | 4 | 1.3125 | 0.5625 | setup_rising fall_constraint | 334.5 | 334.25 | 0.25 | 16.72 | no |
| fall | 4 | 1.3125 | 0.6875 | hold_rising rise_constraint | -70.0 | -66.75 | 3.25 | 3.50 | yes |
| fall | 4 | 1.3125 | 0.6875 | setup_rising fall_constraint | 370.5 | 370.25 | 0.25 | 18.53 | no |
| fall | 4 | 1.3125 | 0.8125 | hold_rising rise_constraint | -68.0 | -68.12 | 0.12 | 3.40 | no |
| fall | 4 | 1.3125 | 0.8125 | setup_rising fall_constraint | 404.5 | 404.25 | 0.25 | 20.23 | no |
| fall | 4 | 1.3125 | 0.9375 | hold_rising rise_constraint | -70.0 | -68.12 | 1.88 | 3.50 | no |
| fall | 4 | 1.3125 | 0.9375 | setup_rising fall_constraint | 436.5 | 436.50 | 0.00 | 21.82 | no |
| fall | 4 | 1.3125 | 1.125 | hold_rising rise_constraint | -70.5 | -66.37 | 4.13 | 3.53 | yes |
| fall | 4 | 1.3125 | 1.125 | setup_rising fall_constraint | 482.5 | 481.87 | 0.63 | 24.13 | no |
| fall | 4 | 1.3125 | 1.375 | hold_rising rise_constraint | -64.0 | -59.75 | 4.25 | 3.20 | yes |
| fall | 4 | 1.3125 | 1.375 | setup_rising fall_constraint | 539.5 | 539.12 | 0.38 | 26.97 | no |
| fall | 4 | 1.4375 | 0.040625 | hold_rising rise_constraint | -2.0 | -3.75 | 1.75 | 3.00 | no |
| fall | 4 | 1.4375 | 0.040625 | setup_rising fall_constraint | 169.0 | 169.12 | 0.13 | 8.45 | no |
| fall | 4 | 1.4375 | 0.101875 | hold_rising rise_constraint | -26.0 | -25.37 | 0.63 | 3.00 | no |
| fall | 4 | 1.4375 | 0.101875 | setup_rising fall_constraint | 186.0 | 187.75 | 1.75 | 9.30 | no |
| fall | 4 | 1.4375 | 0.163125 | hold_rising rise_constraint | -37.5 | -36.38 | 1.13 | 3.00 | no |
| fall | 4 | 1.4375 | 0.163125 | setup_rising fall_constraint | 209.5 | 209.12 | 0.38 | 10.48 | no |
| fall | 4 | 1.4375 | 0.224375 | hold_rising rise_constraint | -45.0 | -42.62 | 2.38 | 3.00 | no |
| fall | 4 | 1.4375 | 0.224375 | setup_rising fall_constraint | 229.5 | 229.50 | 0.00 | 11.47 | no |
| fall | 4 | 1.4375 | 0.285625 | hold_rising rise_constraint | -46.5 | -48.50 | 2.00 | 3.00 | no |
| fall | 4 | 1.4375 | 0.285625 | setup_rising fall_constraint | 248.0 | 248.75 | 0.75 | 12.40 | no |
| fall | 4 | 1.4375 | 0.346875 | hold_rising rise_constraint | -57.0 | -52.12 | 4.87 | 3.00 | yes |
| fall | 4 | 1.4375 | 0.346875 | setup_rising fall_constraint | 269.0 | 269.00 | 0.00 | 13.45 | no |
| fall | 4 | 1.4375 | 0.408125 | hold_rising rise_constraint | -54.0 | -54.75 | 0.75 | 3.00 | no |
| fall | 4 | 1.4375 | 0.408125 | setup_rising fall_constraint | 289.5 | 289.75 | 0.25 | 14.47 | no |
| fall | 4 | 1.4375 | 0.469375 | hold_rising rise_constraint | -63.0 | -56.62 | 6.38 | 3.15 | yes |
| fall | 4 | 1.4375 | 0.469375 | setup_rising fall_constraint | 309.5 | 309.62 | 0.12 | 15.47 | no |
| fall | 4 | 1.4375 | 0.5625 | hold_rising rise_constraint | -64.5 | -59.00 | 5.50 | 3.23 | yes |
| fall | 4 | 1.4375 | 0.5625 | setup_rising fall_constraint | 338.0 | 337.88 | 0.12 | 16.90 | no |
| fall | 4 | 1.4375 | 0.6875 | hold_rising rise_constraint | -66.5 | -62.62 | 3.88 | 3.33 | yes |
| fall | 4 | 1.4375 | 0.6875 | setup_rising fall_constraint | 374.0 | 374.00 | 0.00 | 18.70 | no |
| fall | 4 | 1.4375 | 0.8125 | hold_rising rise_constraint | -64.0 | -63.75 | 0.25 | 3.20 | no |
| fall | 4 | 1.4375 | 0.8125 | setup_rising fall_constraint | 408.0 | 408.00 | 0.00 | 20.40 | no |
| fall | 4 | 1.4375 | 0.9375 | hold_rising rise_constraint | -66.0 | -63.62 | 2.38 | 3.30 | no |
| fall | 4 | 1.4375 | 0.9375 | setup_rising fall_constraint | 440.5 | 440.25 | 0.25 | 22.02 | no |
| fall | 4 | 1.4375 | 1.125 | hold_rising rise_constraint | -56.5 | -62.38 | 5.88 | 3.00 | yes |
| fall | 4 | 1.4375 | 1.125 | setup_rising fall_constraint | 486.0 | 485.75 | 0.25 | 24.30 | no |
| fall | 4 | 1.4375 | 1.375 | hold_rising rise_constraint | -60.5 | -55.88 | 4.62 | 3.03 | yes |
| fall | 4 | 1.4375 | 1.375 | setup_rising fall_constraint | 543.5 | 543.00 | 0.50 | 27.18 | no |
| fall | 5 | 0.040625 | 0.0253125 | hold_rising rise_constraint | -80.0 | -82.00 | 2.00 | 4.00 | no |
| fall | 5 | 0.040625 | 0.0253125 | setup_rising fall_constraint | 196.5 | 198.25 | 1.75 | 9.83 | no |
| fall | 5 | 0.040625 | 0.0559375 | hold_rising rise_constraint | -91.0 | -92.62 | 1.63 | 4.55 | no |
| fall | 5 | 0.040625 | 0.0559375 | setup_rising fall_constraint | 204.5 | 206.62 | 2.13 | 10.23 | no |
| fall | 5 | 0.040625 | 0.0865625 | hold_rising rise_constraint | -102.0 | -103.75 | 1.75 | 5.10 | no |
| fall | 5 | 0.040625 | 0.0865625 | setup_rising fall_constraint | 213.5 | 215.25 | 1.75 | 10.67 | no |
| fall | 5 | 0.040625 | 0.117188 | hold_rising rise_constraint | -113.5 | -115.00 | 1.50 | 5.67 | no |
| fall | 5 | 0.040625 | 0.117188 | setup_rising fall_constraint | 222.5 | 224.50 | 2.00 | 11.12 | no |
| fall | 5 | 0.040625 | 0.147813 | hold_rising rise_constraint | -124.5 | -126.25 | 1.75 | 6.23 | no |
| fall | 5 | 0.040625 | 0.147813 | setup_rising fall_constraint | 232.5 | 234.13 | 1.63 | 11.62 | no |
| fall | 5 | 0.040625 | 0.178437 | hold_rising rise_constraint | -135.5 | -135.50 | 0.00 | 6.78 | no |
| fall | 5 | 0.040625 | 0.178437 | setup_rising fall_constraint | 242.5 | 244.25 | 1.75 | 12.12 | no |
| fall | 5 | 0.040625 | 0.209062 | hold_rising rise_constraint | -144.5 | -142.62 | 1.88 | 7.22 | no |
| fall | 5 | 0.040625 | 0.209062 | setup_rising fall_constraint | 252.5 | 254.50 | 2.00 | 12.63 | no |
| fall | 5 | 0.040625 | 0.239687 | hold_rising rise_constraint | -149.0 | -148.12 | 0.88 | 7.45 | no |
| fall | 5 | 0.040625 | 0.239687 | setup_rising fall_constraint | 263.0 | 264.75 | 1.75 | 13.15 | no |
| fall | 5 | 0.040625 | 0.270313 | hold_rising rise_constraint | -152.5 | -151.75 | 0.75 | 7.62 | no |
| fall | 5 | 0.040625 | 0.270313 | setup_rising fall_constraint | 273.5 | 275.25 | 1.75 | 13.68 | no |
| fall | 5 | 0.040625 | 0.300937 | hold_rising rise_constraint | -155.5 | -154.62 | 0.88 | 7.78 | no |
| fall | 5 | 0.040625 | 0.300937 | setup_rising fall_constraint | 284.0 | 285.75 | 1.75 | 14.20 | no |
| fall | 5 | 0.040625 | 0.331562 | hold_rising rise_constraint | -158.0 | -157.00 | 1.00 | 7.90 | no |
| fall | 5 | 0.040625 | 0.331562 | setup_rising fall_constraint | 294.5 | 296.25 | 1.75 | 14.73 | no |
| fall | 5 | 0.040625 | 0.362187 | hold_rising rise_constraint | -159.5 | -158.50 | 1.00 | 7.98 | no |
| fall | 5 | 0.040625 | 0.362187 | setup_rising fall_constraint | 305.0 | 306.62 | 1.62 | 15.25 | no |
| fall | 5 | 0.040625 | 0.408125 | hold_rising rise_constraint | -161.0 | -160.12 | 0.87 | 8.05 | no |
| fall | 5 | 0.040625 | 0.408125 | setup_rising fall_constraint | 320.0 | 321.62 | 1.63 | 16.00 | no |
| fall | 5 | 0.040625 | 0.454062 | hold_rising rise_constraint | -163.0 | -161.75 | 1.25 | 8.15 | no |
| fall | 5 | 0.040625 | 0.454062 | setup_rising fall_constraint | 334.5 | 336.25 | 1.75 | 16.72 | no |
| fall | 5 | 0.040625 | 0.484687 | hold_rising rise_constraint | -162.5 | -162.87 | 0.37 | 8.13 | no |
| fall | 5 | 0.040625 | 0.484687 | setup_rising fall_constraint | 344.0 | 345.62 | 1.62 | 17.20 | no |
| fall | 5 | 0.040625 | 0.5625 | hold_rising rise_constraint | -164.0 | -164.13 | 0.13 | 8.20 | no |
| fall | 5 | 0.040625 | 0.5625 | setup_rising fall_constraint | 367.0 | 368.50 | 1.50 | 18.35 | no |
| fall | 5 | 0.040625 | 0.65625 | hold_rising rise_constraint | -166.0 | -164.75 | 1.25 | 8.30 | no |
| fall | 5 | 0.040625 | 0.65625 | setup_rising fall_constraint | 393.5 | 395.25 | 1.75 | 19.68 | no |
| fall | 5 | 0.040625 | 0.71875 | hold_rising rise_constraint | -165.5 | -164.88 | 0.62 | 8.28 | no |
| fall | 5 | 0.040625 | 0.71875 | setup_rising fall_constraint | 410.5 | 412.25 | 1.75 | 20.53 | no |
| fall | 5 | 0.040625 | 0.8125 | hold_rising rise_constraint | -165.0 | -164.88 | 0.12 | 8.25 | no |
| fall | 5 | 0.040625 | 0.8125 | setup_rising fall_constraint | 435.0 | 436.75 | 1.75 | 21.75 | no |
| fall | 5 | 0.040625 | 0.9375 | hold_rising rise_constraint | -164.0 | -163.50 | 0.50 | 8.20 | no |
| fall | 5 | 0.040625 | 0.9375 | setup_rising fall_constraint | 466.5 | 468.00 | 1.50 | 23.32 | no |
| fall | 5 | 0.040625 | 1.0625 | hold_rising rise_constraint | -162.5 | -161.50 | 1.00 | 8.13 | no |
| fall | 5 | 0.040625 | 1.0625 | setup_rising fall_constraint | 496.0 | 497.75 | 1.75 | 24.80 | no |
| fall | 5 | 0.040625 | 1.1875 | hold_rising rise_constraint | -160.0 | -159.12 | 0.87 | 8.00 | no |
| fall | 5 | 0.040625 | 1.1875 | setup_rising fall_constraint | 524.5 | 526.25 | 1.75 | 26.23 | no |
| fall | 5 | 0.040625 | 1.375 | hold_rising rise_constraint | -154.0 | -153.88 | 0.12 | 7.70 | no |
| fall | 5 | 0.040625 | 1.375 | setup_rising fall_constraint | 565.5 | 566.88 | 1.38 | 28.28 | no |
| fall | 5 | 0.101875 | 0.0253125 | hold_rising rise_constraint | -77.5 | -78.00 | 0.50 | 3.88 | no |
| fall | 5 | 0.101875 | 0.0253125 | setup_rising fall_constraint | 182.5 | 183.00 | 0.50 | 9.12 | no |
| fall | 5 | 0.101875 | 0.0559375 | hold_rising rise_constraint | -88.5 | -88.62 | 0.12 | 4.42 | no |
| fall | 5 | 0.101875 | 0.0559375 | setup_rising fall_constraint | 190.5 | 191.38 | 0.88 | 9.53 | no |
| fall | 5 | 0.101875 | 0.0865625 | hold_rising rise_constraint | -99.0 | -99.12 | 0.12 | 4.95 | no |
| fall | 5 | 0.101875 | 0.0865625 | setup_rising fall_constraint | 199.5 | 200.00 | 0.50 | 9.97 | no |
| fall | 5 | 0.101875 | 0.117188 | hold_rising rise_constraint | -110.5 | -107.75 | 2.75 | 5.53 | no |
| fall | 5 | 0.101875 | 0.117188 | setup_rising fall_constraint | 208.5 | 209.25 | 0.75 | 10.43 | no |
| fall | 5 | 0.101875 | 0.147813 | hold_rising rise_constraint | -117.0 | -115.38 | 1.62 | 5.85 | no |
| fall | 5 | 0.101875 | 0.147813 | setup_rising fall_constraint | 218.5 | 218.88 | 0.38 | 10.93 | no |
| fall | 5 | 0.101875 | 0.178437 | hold_rising rise_constraint | -122.0 | -122.50 | 0.50 | 6.10 | no |
| fall | 5 | 0.101875 | 0.178437 | setup_rising fall_constraint | 228.5 | 229.00 | 0.50 | 11.43 | no |
| fall | 5 | 0.101875 | 0.209062 | hold_rising rise_constraint | -127.5 | -127.62 | 0.12 | 6.38 | no |
| fall | 5 | 0.101875 | 0.209062 | setup_rising fall_constraint | 238.5 | 239.25 | 0.75 | 11.93 | no |
| fall | 5 | 0.101875 | 0.239687 | hold_rising rise_constraint | -131.5 | -131.75 | 0.25 | 6.58 | no |
| fall | 5 | 0.101875 | 0.239687 | setup_rising fall_constraint | 249.0 | 249.50 | 0.50 | 12.45 | no |
| fall | 5 | 0.101875 | 0.270313 | hold_rising rise_constraint | -134.5 | -134.88 | 0.38 | 6.73 | no |
| fall | 5 | 0.101875 | 0.270313 | setup_rising fall_constraint | 259.5 | 260.00 | 0.50 | 12.97 | no |
| fall | 5 | 0.101875 | 0.300937 | hold_rising rise_constraint | -137.5 | -137.62 | 0.12 | 6.88 | no |
| fall | 5 | 0.101875 | 0.300937 | setup_rising fall_constraint | 270.0 | 270.50 | 0.50 | 13.50 | no |
| fall | 5 | 0.101875 | 0.331562 | hold_rising rise_constraint | -140.0 | -140.50 | 0.50 | 7.00 | no |
| fall | 5 | 0.101875 | 0.331562 | setup_rising fall_constraint | 280.5 | 281.00 | 0.50 | 14.03 | no |
| fall | 5 | 0.101875 | 0.362187 | hold_rising rise_constraint | -141.5 | -141.87 | 0.37 | 7.08 | no |
| fall | 5 | 0.101875 | 0.362187 | setup_rising fall_constraint | 291.0 | 291.50 | 0.50 | 14.55 | no |
| fall | 5 | 0.101875 | 0.408125 | hold_rising rise_constraint | -143.0 | -143.50 | 0.50 | 7.15 | no |
| fall | 5 | 0.101875 | 0.408125 | setup_rising fall_constraint | 306.0 | 306.62 | 0.63 | 15.30 | no |
| fall | 5 | 0.101875 | 0.454062 | hold_rising rise_constraint | -145.5 | -144.87 | 0.63 | 7.27 | no |
| fall | 5 | 0.101875 | 0.454062 | setup_rising fall_constraint | 320.5 | 321.25 | 0.75 | 16.03 | no |
| fall | 5 | 0.101875 | 0.484687 | hold_rising rise_constraint | -146.5 | -146.00 | 0.50 | 7.32 | no |
| fall | 5 | 0.101875 | 0.484687 | setup_rising fall_constraint | 330.0 | 330.62 | 0.62 | 16.50 | no |
| fall | 5 | 0.101875 | 0.5625 | hold_rising rise_constraint | -148.0 | -147.25 | 0.75 | 7.40 | no |
| fall | 5 | 0.101875 | 0.5625 | setup_rising fall_constraint | 353.0 | 353.50 | 0.50 | 17.65 | no |
| fall | 5 | 0.101875 | 0.65625 | hold_rising rise_constraint | -148.0 | -147.75 | 0.25 | 7.40 | no |
| fall | 5 | 0.101875 | 0.65625 | setup_rising fall_constraint | 380.0 | 380.38 | 0.38 | 19.00 | no |
| fall | 5 | 0.101875 | 0.71875 | hold_rising rise_constraint | -147.5 | -148.12 | 0.62 | 7.38 | no |
| fall | 5 | 0.101875 | 0.71875 | setup_rising fall_constraint | 397.0 | 397.50 | 0.50 | 19.85 | no |
| fall | 5 | 0.101875 | 0.8125 | hold_rising rise_constraint | -148.5 | -148.25 | 0.25 | 7.43 | no |
| fall | 5 | 0.101875 | 0.8125 | setup_rising fall_constraint | 421.5 | 422.00 | 0.50 | 21.08 | no |
| fall | 5 | 0.101875 | 0.9375 | hold_rising rise_constraint | -147.5 | -147.25 | 0.25 | 7.38 | no |
| fall | 5 | 0.101875 | 0.9375 | setup_rising fall_constraint | 453.0 | 453.38 | 0.38 | 22.65 | no |
| fall | 5 | 0.101875 | 1.0625 | hold_rising rise_constraint | -144.5 | -145.12 | 0.62 | 7.22 | no |
| fall | 5 | 0.101875 | 1.0625 | setup_rising fall_constraint | 483.0 | 483.25 | 0.25 | 24.15 | no |
| fall | 5 | 0.101875 | 1.1875 | hold_rising rise_constraint | -143.0 | -142.75 | 0.25 | 7.15 | no |
| fall | 5 | 0.101875 | 1.1875 | setup_rising fall_constraint | 511.5 | 511.87 | 0.38 | 25.57 | no |
| fall | 5 | 0.101875 | 1.375 | hold_rising rise_constraint | -137.5 | -137.75 | 0.25 | 6.88 | no |
| fall | 5 | 0.101875 | 1.375 | setup_rising fall_constraint | 552.5 | 552.75 | 0.25 | 27.62 | no |
| fall | 5 | 0.19375 | 0.0253125 | hold_rising rise_constraint | -66.5 | -64.12 | 2.38 | 3.33 | no |
| fall | 5 | 0.19375 | 0.0253125 | setup_rising fall_constraint | 171.5 | 172.62 | 1.13 | 8.57 | no |
| fall | 5 | 0.19375 | 0.0559375 | hold_rising rise_constraint | -75.5 | -73.75 | 1.75 | 3.78 | no |
| fall | 5 | 0.19375 | 0.0559375 | setup_rising fall_constraint | 180.0 | 180.88 | 0.88 | 9.00 | no |
| fall | 5 | 0.19375 | 0.0865625 | hold_rising rise_constraint | -82.0 | -81.50 | 0.50 | 4.10 | no |
| fall | 5 | 0.19375 | 0.0865625 | setup_rising fall_constraint | 188.5 | 189.50 | 1.00 | 9.43 | no |
| fall | 5 | 0.19375 | 0.117188 | hold_rising rise_constraint | -87.0 | -88.00 | 1.00 | 4.35 | no |
| fall | 5 | 0.19375 | 0.117188 | setup_rising fall_constraint | 198.0 | 198.75 | 0.75 | 9.90 | no |
| fall | 5 | 0.19375 | 0.147813 | hold_rising rise_constraint | -92.0 | -94.13 | 2.13 | 4.60 | no |
| fall | 5 | 0.19375 | 0.147813 | setup_rising fall_constraint | 207.5 | 208.50 | 1.00 | 10.38 | no |
| fall | 5 | 0.19375 | 0.178437 | hold_rising rise_constraint | -101.0 | -100.75 | 0.25 | 5.05 | no |
| fall | 5 | 0.19375 | 0.178437 | setup_rising fall_constraint | 218.0 | 218.62 | 0.62 | 10.90 | no |
| fall | 5 | 0.19375 | 0.209062 | hold_rising rise_constraint | -106.0 | -106.25 | 0.25 | 5.30 | no |
| fall | 5 | 0.19375 | 0.209062 | setup_rising fall_constraint | 228.0 | 228.87 | 0.87 | 11.40 | no |
| fall | 5 | 0.19375 | 0.239687 | hold_rising rise_constraint | -110.0 | -110.12 | 0.12 | 5.50 | no |
| fall | 5 | 0.19375 | 0.239687 | setup_rising fall_constraint | 238.5 | 239.25 | 0.75 | 11.93 | no |
| fall | 5 | 0.19375 | 0.270313 | hold_rising rise_constraint | -113.0 | -113.13 | 0.13 | 5.65 | no |
| fall | 5 | 0.19375 | 0.270313 | setup_rising fall_constraint | 249.0 | 249.75 | 0.75 | 12.45 | no |
| fall | 5 | 0.19375 | 0.300937 | hold_rising rise_constraint | -115.5 | -116.00 | 0.50 | 5.78 | no |
| fall | 5 | 0.19375 | 0.300937 | setup_rising fall_constraint | 259.5 | 260.25 | 0.75 | 12.97 | no |
| fall | 5 | 0.19375 | 0.331562 | hold_rising rise_constraint | -119.0 | -118.37 | 0.63 | 5.95 | no |
| fall | 5 | 0.19375 | 0.331562 | setup_rising fall_constraint | 270.0 | 270.75 | 0.75 | 13.50 | no |
| fall | 5 | 0.19375 | 0.362187 | hold_rising rise_constraint | -120.0 | -120.50 | 0.50 | 6.00 | no |
| fall | 5 | 0.19375 | 0.362187 | setup_rising fall_constraint | 280.5 | 281.25 | 0.75 | 14.03 | no |
| fall | 5 | 0.19375 | 0.408125 | hold_rising rise_constraint | -121.5 | -122.62 | 1.13 | 6.08 | no |
| fall | 5 | 0.19375 | 0.408125 | setup_rising fall_constraint | 295.5 | 296.50 | 1.00 | 14.78 | no |
| fall | 5 | 0.19375 | 0.454062 | hold_rising rise_constraint | -122.0 | -124.00 | 2.00 | 6.10 | no |
| fall | 5 | 0.19375 | 0.454062 | setup_rising fall_constraint | 310.5 | 311.25 | 0.75 | 15.53 | no |
| fall | 5 | 0.19375 | 0.484687 | hold_rising rise_constraint | -123.0 | -124.75 | 1.75 | 6.15 | no |
| fall | 5 | 0.19375 | 0.484687 | setup_rising fall_constraint | 320.0 | 320.62 | 0.62 | 16.00 | no |
| fall | 5 | 0.19375 | 0.5625 | hold_rising rise_constraint | -127.0 | -126.00 | 1.00 | 6.35 | no |
| fall | 5 | 0.19375 | 0.5625 | setup_rising fall_constraint | 343.0 | 343.50 | 0.50 | 17.15 | no |
| fall | 5 | 0.19375 | 0.65625 | hold_rising rise_constraint | -127.0 | -127.13 | 0.13 | 6.35 | no |
| fall | 5 | 0.19375 | 0.65625 | setup_rising fall_constraint | 370.0 | 370.50 | 0.50 | 18.50 | no |
| fall | 5 | 0.19375 | 0.71875 | hold_rising rise_constraint | -126.0 | -127.62 | 1.62 | 6.30 | no |
| fall | 5 | 0.19375 | 0.71875 | setup_rising fall_constraint | 387.0 | 387.75 | 0.75 | 19.35 | no |
| fall | 5 | 0.19375 | 0.8125 | hold_rising rise_constraint | -127.5 | -128.00 | 0.50 | 6.38 | no |
| fall | 5 | 0.19375 | 0.8125 | setup_rising fall_constraint | 412.0 | 412.38 | 0.38 | 20.60 | no |
| fall | 5 | 0.19375 | 0.9375 | hold_rising rise_constraint | -126.5 | -127.00 | 0.50 | 6.33 | no |
| fall | 5 | 0.19375 | 0.9375 | setup_rising fall_constraint | 443.5 | 444.00 | 0.50 | 22.18 | no |
| fall | 5 | 0.19375 | 1.0625 | hold_rising rise_constraint | -123.0 | -124.75 | 1.75 | 6.15 | no |
| fall | 5 | 0.19375 | 1.0625 | setup_rising fall_constraint | 473.5 | 474.12 | 0.62 | 23.67 | no |
| fall | 5 | 0.19375 | 1.1875 | hold_rising rise_constraint | -122.5 | -122.50 | 0.00 | 6.12 | no |
| fall | 5 | 0.19375 | 1.1875 | setup_rising fall_constraint | 502.5 | 503.00 | 0.50 | 25.12 | no |
| fall | 5 | 0.19375 | 1.375 | hold_rising rise_constraint | -118.0 | -117.38 | 0.63 | 5.90 | no |
| fall | 5 | 0.19375 | 1.375 | setup_rising fall_constraint | 544.0 | 544.12 | 0.13 | 27.20 | no |
| fall | 5 | 0.270313 | 0.0253125 | hold_rising rise_constraint | -46.0 | -46.50 | 0.50 | 3.00 | no |
| fall | 5 | 0.270313 | 0.0253125 | setup_rising fall_constraint | 166.0 | 166.00 | 0.00 | 8.30 | no |
| fall | 5 | 0.270313 | 0.0559375 | hold_rising rise_constraint | -55.0 | -56.50 | 1.50 | 3.00 | no |
| fall | 5 | 0.270313 | 0.0559375 | setup_rising fall_constraint | 174.0 | 174.25 | 0.25 | 8.70 | no |
| fall | 5 | 0.270313 | 0.0865625 | hold_rising rise_constraint | -62.0 | -62.25 | 0.25 | 3.10 | no |
| fall | 5 | 0.270313 | 0.0865625 | setup_rising fall_constraint | 183.0 | 183.00 | 0.00 | 9.15 | no |
| fall | 5 | 0.270313 | 0.117188 | hold_rising rise_constraint | -69.5 | -69.38 | 0.12 | 3.47 | no |
| fall | 5 | 0.270313 | 0.117188 | setup_rising fall_constraint | 192.0 | 192.25 | 0.25 | 9.60 | no |
| fall | 5 | 0.270313 | 0.147813 | hold_rising rise_constraint | -80.0 | -77.75 | 2.25 | 4.00 | no |
| fall | 5 | 0.270313 | 0.147813 | setup_rising fall_constraint | 202.0 | 202.00 | 0.00 | 10.10 | no |
| fall | 5 | 0.270313 | 0.178437 | hold_rising rise_constraint | -84.5 | -83.87 | 0.63 | 4.22 | no |
| fall | 5 | 0.270313 | 0.178437 | setup_rising fall_constraint | 212.0 | 212.00 | 0.00 | 10.60 | no |
| fall | 5 | 0.270313 | 0.209062 | hold_rising rise_constraint | -90.0 | -89.50 | 0.50 | 4.50 | no |
| fall | 5 | 0.270313 | 0.209062 | setup_rising fall_constraint | 222.5 | 222.25 | 0.25 | 11.12 | no |
| fall | 5 | 0.270313 | 0.239687 | hold_rising rise_constraint | -94.0 | -94.25 | 0.25 | 4.70 | no |
| fall | 5 | 0.270313 | 0.239687 | setup_rising fall_constraint | 233.0 | 232.75 | 0.25 | 11.65 | no |
| fall | 5 | 0.270313 | 0.270313 | hold_rising rise_constraint | -96.5 | -97.25 | 0.75 | 4.83 | no |
| fall | 5 | 0.270313 | 0.270313 | setup_rising fall_constraint | 243.5 | 243.25 | 0.25 | 12.17 | no |
| fall | 5 | 0.270313 | 0.300937 | hold_rising rise_constraint | -99.5 | -100.25 | 0.75 | 4.98 | no |
| fall | 5 | 0.270313 | 0.300937 | setup_rising fall_constraint | 254.0 | 253.75 | 0.25 | 12.70 | no |
| fall | 5 | 0.270313 | 0.331562 | hold_rising rise_constraint | -103.0 | -102.00 | 1.00 | 5.15 | no |
| fall | 5 | 0.270313 | 0.331562 | setup_rising fall_constraint | 264.5 | 264.25 | 0.25 | 13.23 | no |
| fall | 5 | 0.270313 | 0.362187 | hold_rising rise_constraint | -104.0 | -104.00 | 0.00 | 5.20 | no |
| fall | 5 | 0.270313 | 0.362187 | setup_rising fall_constraint | 275.0 | 274.75 | 0.25 | 13.75 | no |
| fall | 5 | 0.270313 | 0.408125 | hold_rising rise_constraint | -105.5 | -106.37 | 0.87 | 5.28 | no |
| fall | 5 | 0.270313 | 0.408125 | setup_rising fall_constraint | 290.0 | 290.00 | 0.00 | 14.50 | no |
| fall | 5 | 0.270313 | 0.454062 | hold_rising rise_constraint | -109.5 | -107.75 | 1.75 | 5.47 | no |
| fall | 5 | 0.270313 | 0.454062 | setup_rising fall_constraint | 305.0 | 304.75 | 0.25 | 15.25 | no |
| fall | 5 | 0.270313 | 0.484687 | hold_rising rise_constraint | -110.0 | -109.37 | 0.63 | 5.50 | no |
| fall | 5 | 0.270313 | 0.484687 | setup_rising fall_constraint | 314.5 | 314.25 | 0.25 | 15.72 | no |
| fall | 5 | 0.270313 | 0.5625 | hold_rising rise_constraint | -112.0 | -110.62 | 1.38 | 5.60 | no |
| fall | 5 | 0.270313 | 0.5625 | setup_rising fall_constraint | 337.5 | 337.37 | 0.13 | 16.88 | no |
| fall | 5 | 0.270313 | 0.65625 | hold_rising rise_constraint | -111.5 | -111.37 | 0.13 | 5.58 | no |
| fall | 5 | 0.270313 | 0.65625 | setup_rising fall_constraint | 364.5 | 364.50 | 0.00 | 18.23 | no |
| fall | 5 | 0.270313 | 0.71875 | hold_rising rise_constraint | -114.0 | -112.12 | 1.88 | 5.70 | no |
| fall | 5 | 0.270313 | 0.71875 | setup_rising fall_constraint | 382.0 | 381.75 | 0.25 | 19.10 | no |
| fall | 5 | 0.270313 | 0.8125 | hold_rising rise_constraint | -112.0 | -112.75 | 0.75 | 5.60 | no |
| fall | 5 | 0.270313 | 0.8125 | setup_rising fall_constraint | 406.5 | 406.50 | 0.00 | 20.33 | no |
| fall | 5 | 0.270313 | 0.9375 | hold_rising rise_constraint | -112.0 | -112.00 | 0.00 | 5.60 | no |
| fall | 5 | 0.270313 | 0.9375 | setup_rising fall_constraint | 438.5 | 438.25 | 0.25 | 21.93 | no |
| fall | 5 | 0.270313 | 1.0625 | hold_rising rise_constraint | -111.0 | -109.75 | 1.25 | 5.55 | no |
| fall | 5 | 0.270313 | 1.0625 | setup_rising fall_constraint | 468.5 | 468.50 | 0.00 | 23.43 | no |
| fall | 5 | 0.270313 | 1.1875 | hold_rising rise_constraint | -107.5 | -107.25 | 0.25 | 5.38 | no |
| fall | 5 | 0.270313 | 1.1875 | setup_rising fall_constraint | 497.5 | 497.50 | 0.00 | 24.88 | no |
| fall | 5 | 0.270313 | 1.375 | hold_rising rise_constraint | -103.5 | -102.75 | 0.75 | 5.17 | no |
| fall | 5 | 0.270313 | 1.375 | setup_rising fall_constraint | 539.5 | 538.75 | 0.75 | 26.97 | no |
| fall | 5 | 0.300937 | 0.0253125 | hold_rising rise_constraint | -38.5 | -39.13 | 0.63 | 3.00 | no |
| fall | 5 | 0.300937 | 0.0253125 | setup_rising fall_constraint | 164.0 | 164.00 | 0.00 | 8.20 | no |
| fall | 5 | 0.300937 | 0.0559375 | hold_rising rise_constraint | -48.0 | -49.38 | 1.38 | 3.00 | no |
| fall | 5 | 0.300937 | 0.0559375 | setup_rising fall_constraint | 172.0 | 172.25 | 0.25 | 8.60 | no |
| fall | 5 | 0.300937 | 0.0865625 | hold_rising rise_constraint | -55.5 | -55.75 | 0.25 | 3.00 | no |
| fall | 5 | 0.300937 | 0.0865625 | setup_rising fall_constraint | 181.0 | 181.00 | 0.00 | 9.05 | no |
| fall | 5 | 0.300937 | 0.117188 | hold_rising rise_constraint | -63.5 | -64.75 | 1.25 | 3.18 | no |
| fall | 5 | 0.300937 | 0.117188 | setup_rising fall_constraint | 190.0 | 190.25 | 0.25 | 9.50 | no |
| fall | 5 | 0.300937 | 0.147813 | hold_rising rise_constraint | -74.5 | -73.25 | 1.25 | 3.73 | no |
| fall | 5 | 0.300937 | 0.147813 | setup_rising fall_constraint | 200.0 | 200.00 | 0.00 | 10.00 | no |
| fall | 5 | 0.300937 | 0.178437 | hold_rising rise_constraint | -79.0 | -78.12 | 0.88 | 3.95 | no |
| fall | 5 | 0.300937 | 0.178437 | setup_rising fall_constraint | 210.0 | 210.12 | 0.12 | 10.50 | no |
| fall | 5 | 0.300937 | 0.209062 | hold_rising rise_constraint | -84.5 | -83.75 | 0.75 | 4.22 | no |
| fall | 5 | 0.300937 | 0.209062 | setup_rising fall_constraint | 220.5 | 220.50 | 0.00 | 11.03 | no |
| fall | 5 | 0.300937 | 0.239687 | hold_rising rise_constraint | -88.0 | -89.62 | 1.62 | 4.40 | no |
| fall | 5 | 0.300937 | 0.239687 | setup_rising fall_constraint | 231.0 | 231.00 | 0.00 | 11.55 | no |
| fall | 5 | 0.300937 | 0.270313 | hold_rising rise_constraint | -90.5 | -92.63 | 2.13 | 4.53 | no |
| fall | 5 | 0.300937 | 0.270313 | setup_rising fall_constraint | 241.5 | 241.50 | 0.00 | 12.08 | no |
| fall | 5 | 0.300937 | 0.300937 | hold_rising rise_constraint | -93.5 | -95.50 | 2.00 | 4.67 | no |
| fall | 5 | 0.300937 | 0.300937 | setup_rising fall_constraint | 252.0 | 252.00 | 0.00 | 12.60 | no |
| fall | 5 | 0.300937 | 0.331562 | hold_rising rise_constraint | -97.5 | -97.25 | 0.25 | 4.88 | no |
| fall | 5 | 0.300937 | 0.331562 | setup_rising fall_constraint | 262.5 | 262.50 | 0.00 | 13.12 | no |
| fall | 5 | 0.300937 | 0.362187 | hold_rising rise_constraint | -98.5 | -98.38 | 0.12 | 4.92 | no |
| fall | 5 | 0.300937 | 0.362187 | setup_rising fall_constraint | 273.0 | 272.87 | 0.13 | 13.65 | no |
| fall | 5 | 0.300937 | 0.408125 | hold_rising rise_constraint | -99.5 | -100.88 | 1.38 | 4.98 | no |
| fall | 5 | 0.300937 | 0.408125 | setup_rising fall_constraint | 288.0 | 288.13 | 0.13 | 14.40 | no |
| fall | 5 | 0.300937 | 0.454062 | hold_rising rise_constraint | -104.0 | -102.25 | 1.75 | 5.20 | no |
| fall | 5 | 0.300937 | 0.454062 | setup_rising fall_constraint | 303.0 | 303.00 | 0.00 | 15.15 | no |
| fall | 5 | 0.300937 | 0.484687 | hold_rising rise_constraint | -105.0 | -104.88 | 0.12 | 5.25 | no |
| fall | 5 | 0.300937 | 0.484687 | setup_rising fall_constraint | 312.5 | 312.50 | 0.00 | 15.63 | no |
| fall | 5 | 0.300937 | 0.5625 | hold_rising rise_constraint | -106.5 | -106.25 | 0.25 | 5.33 | no |
| fall | 5 | 0.300937 | 0.5625 | setup_rising fall_constraint | 336.0 | 335.75 | 0.25 | 16.80 | no |
| fall | 5 | 0.300937 | 0.65625 | hold_rising rise_constraint | -106.5 | -106.00 | 0.50 | 5.33 | no |
| fall | 5 | 0.300937 | 0.65625 | setup_rising fall_constraint | 363.0 | 363.00 | 0.00 | 18.15 | no |
| fall | 5 | 0.300937 | 0.71875 | hold_rising rise_constraint | -108.5 | -106.75 | 1.75 | 5.42 | no |
| fall | 5 | 0.300937 | 0.71875 | setup_rising fall_constraint | 380.0 | 380.13 | 0.13 | 19.00 | no |
| fall | 5 | 0.300937 | 0.8125 | hold_rising rise_constraint | -107.0 | -107.50 | 0.50 | 5.35 | no |
| fall | 5 | 0.300937 | 0.8125 | setup_rising fall_constraint | 405.0 | 404.88 | 0.12 | 20.25 | no |
| fall | 5 | 0.300937 | 0.9375 | hold_rising rise_constraint | -106.5 | -107.50 | 1.00 | 5.33 | no |
| fall | 5 | 0.300937 | 0.9375 | setup_rising fall_constraint | 437.0 | 436.75 | 0.25 | 21.85 | no |
| fall | 5 | 0.300937 | 1.0625 | hold_rising rise_constraint | -106.0 | -105.25 | 0.75 | 5.30 | no |
| fall | 5 | 0.300937 | 1.0625 | setup_rising fall_constraint | 467.0 | 467.00 | 0.00 | 23.35 | no |
| fall | 5 | 0.300937 | 1.1875 | hold_rising rise_constraint | -102.5 | -102.00 | 0.50 | 5.12 | no |
| fall | 5 | 0.300937 | 1.1875 | setup_rising fall_constraint | 496.0 | 496.00 | 0.00 | 24.80 | no |
| fall | 5 | 0.300937 | 1.375 | hold_rising rise_constraint | -98.5 | -98.25 | 0.25 | 4.92 | no |
| fall | 5 | 0.300937 | 1.375 | setup_rising fall_constraint | 538.0 | 537.38 | 0.62 | 26.90 | no |
| fall | 5 | 0.346875 | 0.0253125 | hold_rising rise_constraint | -28.5 | -31.38 | 2.88 | 3.00 | yes |
| fall | 5 | 0.346875 | 0.0253125 | setup_rising fall_constraint | 161.5 | 161.50 | 0.00 | 8.08 | no |
| fall | 5 | 0.346875 | 0.0559375 | hold_rising rise_constraint | -38.5 | -40.62 | 2.13 | 3.00 | no |
| fall | 5 | 0.346875 | 0.0559375 | setup_rising fall_constraint | 169.5 | 169.75 | 0.25 | 8.47 | no |
| fall | 5 | 0.346875 | 0.0865625 | hold_rising rise_constraint | -47.0 | -49.38 | 2.37 | 3.00 | no |
| fall | 5 | 0.346875 | 0.0865625 | setup_rising fall_constraint | 178.5 | 178.50 | 0.00 | 8.93 | no |
| fall | 5 | 0.346875 | 0.117188 | hold_rising rise_constraint | -56.0 | -59.00 | 3.00 | 3.00 | yes |
| fall | 5 | 0.346875 | 0.117188 | setup_rising fall_constraint | 187.5 | 187.75 | 0.25 | 9.38 | no |
| fall | 5 | 0.346875 | 0.147813 | hold_rising rise_constraint | -67.0 | -67.38 | 0.38 | 3.35 | no |
| fall | 5 | 0.346875 | 0.147813 | setup_rising fall_constraint | 197.5 | 197.50 | 0.00 | 9.88 | no |
| fall | 5 | 0.346875 | 0.178437 | hold_rising rise_constraint | -71.0 | -73.12 | 2.12 | 3.55 | no |
| fall | 5 | 0.346875 | 0.178437 | setup_rising fall_constraint | 207.5 | 207.62 | 0.12 | 10.38 | no |
| fall | 5 | 0.346875 | 0.209062 | hold_rising rise_constraint | -76.5 | -77.25 | 0.75 | 3.82 | no |
| fall | 5 | 0.346875 | 0.209062 | setup_rising fall_constraint | 218.0 | 218.00 | 0.00 | 10.90 | no |
| fall | 5 | 0.346875 | 0.239687 | hold_rising rise_constraint | -84.5 | -82.00 | 2.50 | 4.22 | no |
| fall | 5 | 0.346875 | 0.239687 | setup_rising fall_constraint | 228.5 | 228.62 | 0.12 | 11.43 | no |
| fall | 5 | 0.346875 | 0.270313 | hold_rising rise_constraint | -87.0 | -86.25 | 0.75 | 4.35 | no |
| fall | 5 | 0.346875 | 0.270313 | setup_rising fall_constraint | 239.0 | 239.25 | 0.25 | 11.95 | no |
| fall | 5 | 0.346875 | 0.300937 | hold_rising rise_constraint | -90.0 | -89.25 | 0.75 | 4.50 | no |
| fall | 5 | 0.346875 | 0.300937 | setup_rising fall_constraint | 249.5 | 249.75 | 0.25 | 12.48 | no |
| fall | 5 | 0.346875 | 0.331562 | hold_rising rise_constraint | -89.5 | -90.87 | 1.37 | 4.48 | no |
| fall | 5 | 0.346875 | 0.331562 | setup_rising fall_constraint | 260.0 | 260.25 | 0.25 | 13.00 | no |
| fall | 5 | 0.346875 | 0.362187 | hold_rising rise_constraint | -90.5 | -91.87 | 1.37 | 4.53 | no |
| fall | 5 | 0.346875 | 0.362187 | setup_rising fall_constraint | 270.5 | 270.62 | 0.12 | 13.53 | no |
| fall | 5 | 0.346875 | 0.408125 | hold_rising rise_constraint | -96.0 | -94.38 | 1.63 | 4.80 | no |
| fall | 5 | 0.346875 | 0.408125 | setup_rising fall_constraint | 286.0 | 285.88 | 0.12 | 14.30 | no |
| fall | 5 | 0.346875 | 0.454062 | hold_rising rise_constraint | -96.5 | -96.87 | 0.37 | 4.83 | no |
| fall | 5 | 0.346875 | 0.454062 | setup_rising fall_constraint | 300.5 | 300.75 | 0.25 | 15.03 | no |
| fall | 5 | 0.346875 | 0.484687 | hold_rising rise_constraint | -97.0 | -98.62 | 1.62 | 4.85 | no |
| fall | 5 | 0.346875 | 0.484687 | setup_rising fall_constraint | 310.0 | 310.25 | 0.25 | 15.50 | no |
| fall | 5 | 0.346875 | 0.5625 | hold_rising rise_constraint | -99.0 | -100.00 | 1.00 | 4.95 | no |
| fall | 5 | 0.346875 | 0.5625 | setup_rising fall_constraint | 333.5 | 333.50 | 0.00 | 16.68 | no |
| fall | 5 | 0.346875 | 0.65625 | hold_rising rise_constraint | -102.5 | -100.88 | 1.62 | 5.12 | no |
| fall | 5 | 0.346875 | 0.65625 | setup_rising fall_constraint | 360.5 | 360.75 | 0.25 | 18.03 | no |
| fall | 5 | 0.346875 | 0.71875 | hold_rising rise_constraint | -101.5 | -101.75 | 0.25 | 5.08 | no |
| fall | 5 | 0.346875 | 0.71875 | setup_rising fall_constraint | 378.0 | 377.88 | 0.12 | 18.90 | no |
| fall | 5 | 0.346875 | 0.8125 | hold_rising rise_constraint | -103.0 | -101.62 | 1.37 | 5.15 | no |
| fall | 5 | 0.346875 | 0.8125 | setup_rising fall_constraint | 403.0 | 402.75 | 0.25 | 20.15 | no |
| fall | 5 | 0.346875 | 0.9375 | hold_rising rise_constraint | -99.5 | -100.75 | 1.25 | 4.98 | no |
| fall | 5 | 0.346875 | 0.9375 | setup_rising fall_constraint | 434.5 | 434.75 | 0.25 | 21.73 | no |
| fall | 5 | 0.346875 | 1.0625 | hold_rising rise_constraint | -98.5 | -99.37 | 0.87 | 4.92 | no |
| fall | 5 | 0.346875 | 1.0625 | setup_rising fall_constraint | 465.0 | 465.00 | 0.00 | 23.25 | no |
| fall | 5 | 0.346875 | 1.1875 | hold_rising rise_constraint | -98.5 | -97.00 | 1.50 | 4.92 | no |
| fall | 5 | 0.346875 | 1.1875 | setup_rising fall_constraint | 494.0 | 494.00 | 0.00 | 24.70 | no |
| fall | 5 | 0.346875 | 1.375 | hold_rising rise_constraint | -91.0 | -92.38 | 1.38 | 4.55 | no |
| fall | 5 | 0.346875 | 1.375 | setup_rising fall_constraint | 536.0 | 535.50 | 0.50 | 26.80 | no |
| fall | 5 | 0.43875 | 0.0253125 | hold_rising rise_constraint | -20.5 | -20.12 | 0.37 | 3.00 | no |
| fall | 5 | 0.43875 | 0.0253125 | setup_rising fall_constraint | 157.5 | 157.75 | 0.25 | 7.88 | no |
| fall | 5 | 0.43875 | 0.0559375 | hold_rising rise_constraint | -30.5 | -30.00 | 0.50 | 3.00 | no |
| fall | 5 | 0.43875 | 0.0559375 | setup_rising fall_constraint | 165.5 | 166.00 | 0.50 | 8.28 | no |
| fall | 5 | 0.43875 | 0.0865625 | hold_rising rise_constraint | -40.5 | -41.38 | 0.87 | 3.00 | no |
| fall | 5 | 0.43875 | 0.0865625 | setup_rising fall_constraint | 174.5 | 174.75 | 0.25 | 8.72 | no |
| fall | 5 | 0.43875 | 0.117188 | hold_rising rise_constraint | -50.0 | -50.13 | 0.13 | 3.00 | no |
| fall | 5 | 0.43875 | 0.117188 | setup_rising fall_constraint | 183.5 | 184.00 | 0.50 | 9.18 | no |
| fall | 5 | 0.43875 | 0.147813 | hold_rising rise_constraint | -55.0 | -58.25 | 3.25 | 3.00 | yes |
| fall | 5 | 0.43875 | 0.147813 | setup_rising fall_constraint | 193.5 | 193.75 | 0.25 | 9.68 | no |
| fall | 5 | 0.43875 | 0.178437 | hold_rising rise_constraint | -64.0 | -64.87 | 0.87 | 3.20 | no |
| fall | 5 | 0.43875 | 0.178437 | setup_rising fall_constraint | 203.5 | 203.87 | 0.37 | 10.17 | no |
| fall | 5 | 0.43875 | 0.209062 | hold_rising rise_constraint | -69.0 | -68.87 | 0.13 | 3.45 | no |
| fall | 5 | 0.43875 | 0.209062 | setup_rising fall_constraint | 214.0 | 214.25 | 0.25 | 10.70 | no |
| fall | 5 | 0.43875 | 0.239687 | hold_rising rise_constraint | -72.5 | -72.25 | 0.25 | 3.62 | no |
| fall | 5 | 0.43875 | 0.239687 | setup_rising fall_constraint | 224.5 | 224.87 | 0.37 | 11.22 | no |
| fall | 5 | 0.43875 | 0.270313 | hold_rising rise_constraint | -74.5 | -76.25 | 1.75 | 3.73 | no |
| fall | 5 | 0.43875 | 0.270313 | setup_rising fall_constraint | 235.0 | 235.50 | 0.50 | 11.75 | no |
| fall | 5 | 0.43875 | 0.300937 | hold_rising rise_constraint | -78.0 | -79.37 | 1.37 | 3.90 | no |
| fall | 5 | 0.43875 | 0.300937 | setup_rising fall_constraint | 246.0 | 246.00 | 0.00 | 12.30 | no |
| fall | 5 | 0.43875 | 0.331562 | hold_rising rise_constraint | -82.0 | -80.87 | 1.13 | 4.10 | no |
| fall | 5 | 0.43875 | 0.331562 | setup_rising fall_constraint | 256.5 | 256.62 | 0.12 | 12.82 | no |
| fall | 5 | 0.43875 | 0.362187 | hold_rising rise_constraint | -83.0 | -83.00 | 0.00 | 4.15 | no |
| fall | 5 | 0.43875 | 0.362187 | setup_rising fall_constraint | 267.0 | 267.12 | 0.12 | 13.35 | no |
| fall | 5 | 0.43875 | 0.408125 | hold_rising rise_constraint | -83.5 | -85.50 | 2.00 | 4.18 | no |
| fall | 5 | 0.43875 | 0.408125 | setup_rising fall_constraint | 282.0 | 282.37 | 0.37 | 14.10 | no |
| fall | 5 | 0.43875 | 0.454062 | hold_rising rise_constraint | -89.0 | -88.00 | 1.00 | 4.45 | no |
| fall | 5 | 0.43875 | 0.454062 | setup_rising fall_constraint | 297.0 | 297.25 | 0.25 | 14.85 | no |
| fall | 5 | 0.43875 | 0.484687 | hold_rising rise_constraint | -89.5 | -88.75 | 0.75 | 4.48 | no |
| fall | 5 | 0.43875 | 0.484687 | setup_rising fall_constraint | 306.5 | 306.75 | 0.25 | 15.32 | no |
| fall | 5 | 0.43875 | 0.5625 | hold_rising rise_constraint | -91.5 | -90.12 | 1.37 | 4.58 | no |
| fall | 5 | 0.43875 | 0.5625 | setup_rising fall_constraint | 330.0 | 330.00 | 0.00 | 16.50 | no |
| fall | 5 | 0.43875 | 0.65625 | hold_rising rise_constraint | -91.0 | -92.12 | 1.12 | 4.55 | no |
| fall | 5 | 0.43875 | 0.65625 | setup_rising fall_constraint | 357.5 | 357.38 | 0.12 | 17.88 | no |
| fall | 5 | 0.43875 | 0.71875 | hold_rising rise_constraint | -89.5 | -93.12 | 3.62 | 4.48 | yes |
| fall | 5 | 0.43875 | 0.71875 | setup_rising fall_constraint | 374.5 | 374.75 | 0.25 | 18.73 | no |
| fall | 5 | 0.43875 | 0.8125 | hold_rising rise_constraint | -92.0 | -93.37 | 1.37 | 4.60 | no |
| fall | 5 | 0.43875 | 0.8125 | setup_rising fall_constraint | 399.5 | 399.75 | 0.25 | 19.98 | no |
| fall | 5 | 0.43875 | 0.9375 | hold_rising rise_constraint | -92.0 | -91.62 | 0.37 | 4.60 | no |
| fall | 5 | 0.43875 | 0.9375 | setup_rising fall_constraint | 431.5 | 431.75 | 0.25 | 21.57 | no |
| fall | 5 | 0.43875 | 1.0625 | hold_rising rise_constraint | -91.5 | -90.12 | 1.37 | 4.58 | no |
| fall | 5 | 0.43875 | 1.0625 | setup_rising fall_constraint | 462.0 | 462.12 | 0.12 | 23.10 | no |
| fall | 5 | 0.43875 | 1.1875 | hold_rising rise_constraint | -87.5 | -88.75 | 1.25 | 4.38 | no |
| fall | 5 | 0.43875 | 1.1875 | setup_rising fall_constraint | 491.0 | 491.25 | 0.25 | 24.55 | no |
| fall | 5 | 0.43875 | 1.375 | hold_rising rise_constraint | -84.0 | -83.25 | 0.75 | 4.20 | no |
| fall | 5 | 0.43875 | 1.375 | setup_rising fall_constraint | 533.0 | 532.88 | 0.13 | 26.65 | no |
| fall | 5 | 0.5625 | 0.0253125 | hold_rising rise_constraint | -10.5 | -11.25 | 0.75 | 3.00 | no |
| fall | 5 | 0.5625 | 0.0253125 | setup_rising fall_constraint | 154.0 | 154.25 | 0.25 | 7.70 | no |
| fall | 5 | 0.5625 | 0.0559375 | hold_rising rise_constraint | -21.5 | -21.75 | 0.25 | 3.00 | no |
| fall | 5 | 0.5625 | 0.0559375 | setup_rising fall_constraint | 162.0 | 162.50 | 0.50 | 8.10 | no |
| fall | 5 | 0.5625 | 0.0865625 | hold_rising rise_constraint | -32.5 | -32.25 | 0.25 | 3.00 | no |
| fall | 5 | 0.5625 | 0.0865625 | setup_rising fall_constraint | 171.0 | 171.25 | 0.25 | 8.55 | no |
| fall | 5 | 0.5625 | 0.117188 | hold_rising rise_constraint | -42.0 | -41.13 | 0.87 | 3.00 | no |
| fall | 5 | 0.5625 | 0.117188 | setup_rising fall_constraint | 180.5 | 180.50 | 0.00 | 9.03 | no |
| fall | 5 | 0.5625 | 0.147813 | hold_rising rise_constraint | -52.5 | -48.88 | 3.62 | 3.00 | yes |
| fall | 5 | 0.5625 | 0.147813 | setup_rising fall_constraint | 190.0 | 190.25 | 0.25 | 9.50 | no |
| fall | 5 | 0.5625 | 0.178437 | hold_rising rise_constraint | -55.0 | -55.25 | 0.25 | 3.00 | no |
| fall | 5 | 0.5625 | 0.178437 | setup_rising fall_constraint | 200.5 | 200.50 | 0.00 | 10.03 | no |
| fall | 5 | 0.5625 | 0.209062 | hold_rising rise_constraint | -60.0 | -60.50 | 0.50 | 3.00 | no |
| fall | 5 | 0.5625 | 0.209062 | setup_rising fall_constraint | 211.0 | 211.00 | 0.00 | 10.55 | no |
| fall | 5 | 0.5625 | 0.239687 | hold_rising rise_constraint | -62.5 | -65.25 | 2.75 | 3.13 | yes |
| fall | 5 | 0.5625 | 0.239687 | setup_rising fall_constraint | 221.5 | 221.50 | 0.00 | 11.07 | no |
| fall | 5 | 0.5625 | 0.270313 | hold_rising rise_constraint | -65.0 | -67.63 | 2.63 | 3.25 | yes |
| fall | 5 | 0.5625 | 0.270313 | setup_rising fall_constraint | 232.0 | 232.13 | 0.13 | 11.60 | no |
| fall | 5 | 0.5625 | 0.300937 | hold_rising rise_constraint | -68.0 | -70.62 | 2.62 | 3.40 | no |
| fall | 5 | 0.5625 | 0.300937 | setup_rising fall_constraint | 242.5 | 242.75 | 0.25 | 12.12 | no |
| fall | 5 | 0.5625 | 0.331562 | hold_rising rise_constraint | -72.5 | -73.62 | 1.12 | 3.62 | no |
| fall | 5 | 0.5625 | 0.331562 | setup_rising fall_constraint | 253.0 | 253.37 | 0.37 | 12.65 | no |
| fall | 5 | 0.5625 | 0.362187 | hold_rising rise_constraint | -73.0 | -75.50 | 2.50 | 3.65 | no |
| fall | 5 | 0.5625 | 0.362187 | setup_rising fall_constraint | 263.5 | 263.87 | 0.37 | 13.17 | no |
| fall | 5 | 0.5625 | 0.408125 | hold_rising rise_constraint | -79.5 | -76.38 | 3.13 | 3.98 | no |
| fall | 5 | 0.5625 | 0.408125 | setup_rising fall_constraint | 279.0 | 279.12 | 0.12 | 13.95 | no |
| fall | 5 | 0.5625 | 0.454062 | hold_rising rise_constraint | -79.5 | -77.62 | 1.88 | 3.98 | no |
| fall | 5 | 0.5625 | 0.454062 | setup_rising fall_constraint | 294.0 | 294.12 | 0.12 | 14.70 | no |
| fall | 5 | 0.5625 | 0.484687 | hold_rising rise_constraint | -80.0 | -80.00 | 0.00 | 4.00 | no |
| fall | 5 | 0.5625 | 0.484687 | setup_rising fall_constraint | 303.5 | 303.75 | 0.25 | 15.17 | no |
| fall | 5 | 0.5625 | 0.5625 | hold_rising rise_constraint | -82.0 | -82.88 | 0.88 | 4.10 | no |
| fall | 5 | 0.5625 | 0.5625 | setup_rising fall_constraint | 327.5 | 327.00 | 0.50 | 16.38 | no |
| fall | 5 | 0.5625 | 0.65625 | hold_rising rise_constraint | -81.0 | -84.88 | 3.87 | 4.05 | yes |
| fall | 5 | 0.5625 | 0.65625 | setup_rising fall_constraint | 354.5 | 354.50 | 0.00 | 17.73 | no |
| fall | 5 | 0.5625 | 0.71875 | hold_rising rise_constraint | -85.0 | -84.62 | 0.38 | 4.25 | no |
| fall | 5 | 0.5625 | 0.71875 | setup_rising fall_constraint | 372.0 | 372.00 | 0.00 | 18.60 | no |
| fall | 5 | 0.5625 | 0.8125 | hold_rising rise_constraint | -82.5 | -84.75 | 2.25 | 4.12 | no |
| fall | 5 | 0.5625 | 0.8125 | setup_rising fall_constraint | 397.0 | 397.00 | 0.00 | 19.85 | no |
| fall | 5 | 0.5625 | 0.9375 | hold_rising rise_constraint | -83.0 | -84.25 | 1.25 | 4.15 | no |
| fall | 5 | 0.5625 | 0.9375 | setup_rising fall_constraint | 429.0 | 429.00 | 0.00 | 21.45 | no |
| fall | 5 | 0.5625 | 1.0625 | hold_rising rise_constraint | -82.5 | -81.75 | 0.75 | 4.12 | no |
| fall | 5 | 0.5625 | 1.0625 | setup_rising fall_constraint | 459.5 | 459.50 | 0.00 | 22.98 | no |
| fall | 5 | 0.5625 | 1.1875 | hold_rising rise_constraint | -79.0 | -79.25 | 0.25 | 3.95 | no |
| fall | 5 | 0.5625 | 1.1875 | setup_rising fall_constraint | 489.0 | 488.87 | 0.13 | 24.45 | no |
| fall | 5 | 0.5625 | 1.375 | hold_rising rise_constraint | -75.0 | -75.12 | 0.12 | 3.75 | no |
| fall | 5 | 0.5625 | 1.375 | setup_rising fall_constraint | 531.0 | 530.75 | 0.25 | 26.55 | no |
| fall | 5 | 0.65625 | 0.0253125 | hold_rising rise_constraint | -7.0 | -8.00 | 1.00 | 3.00 | no |
| fall | 5 | 0.65625 | 0.0253125 | setup_rising fall_constraint | 152.5 | 152.75 | 0.25 | 7.62 | no |
| fall | 5 | 0.65625 | 0.0559375 | hold_rising rise_constraint | -18.5 | -20.50 | 2.00 | 3.00 | no |
| fall | 5 | 0.65625 | 0.0559375 | setup_rising fall_constraint | 160.5 | 161.00 | 0.50 | 8.02 | no |
| fall | 5 | 0.65625 | 0.0865625 | hold_rising rise_constraint | -29.5 | -29.50 | 0.00 | 3.00 | no |
| fall | 5 | 0.65625 | 0.0865625 | setup_rising fall_constraint | 169.5 | 169.75 | 0.25 | 8.47 | no |
| fall | 5 | 0.65625 | 0.117188 | hold_rising rise_constraint | -38.5 | -38.13 | 0.37 | 3.00 | no |
| fall | 5 | 0.65625 | 0.117188 | setup_rising fall_constraint | 179.0 | 179.00 | 0.00 | 8.95 | no |
| fall | 5 | 0.65625 | 0.147813 | hold_rising rise_constraint | -49.0 | -45.50 | 3.50 | 3.00 | yes |
| fall | 5 | 0.65625 | 0.147813 | setup_rising fall_constraint | 189.0 | 188.75 | 0.25 | 9.45 | no |
| fall | 5 | 0.65625 | 0.178437 | hold_rising rise_constraint | -51.0 | -51.75 | 0.75 | 3.00 | no |
| fall | 5 | 0.65625 | 0.178437 | setup_rising fall_constraint | 199.0 | 199.00 | 0.00 | 9.95 | no |
| fall | 5 | 0.65625 | 0.209062 | hold_rising rise_constraint | -56.0 | -56.87 | 0.87 | 3.00 | no |
| fall | 5 | 0.65625 | 0.209062 | setup_rising fall_constraint | 209.5 | 209.50 | 0.00 | 10.48 | no |
| fall | 5 | 0.65625 | 0.239687 | hold_rising rise_constraint | -58.5 | -61.37 | 2.87 | 3.00 | yes |
| fall | 5 | 0.65625 | 0.239687 | setup_rising fall_constraint | 220.0 | 220.00 | 0.00 | 11.00 | no |
| fall | 5 | 0.65625 | 0.270313 | hold_rising rise_constraint | -67.5 | -63.62 | 3.88 | 3.38 | yes |
| fall | 5 | 0.65625 | 0.270313 | setup_rising fall_constraint | 230.5 | 230.63 | 0.13 | 11.53 | no |
| fall | 5 | 0.65625 | 0.300937 | hold_rising rise_constraint | -70.0 | -66.50 | 3.50 | 3.50 | yes |
| fall | 5 | 0.65625 | 0.300937 | setup_rising fall_constraint | 241.5 | 241.37 | 0.13 | 12.08 | no |
| fall | 5 | 0.65625 | 0.331562 | hold_rising rise_constraint | -68.0 | -71.00 | 3.00 | 3.40 | yes |
| fall | 5 | 0.65625 | 0.331562 | setup_rising fall_constraint | 252.0 | 252.00 | 0.00 | 12.60 | no |
| fall | 5 | 0.65625 | 0.362187 | hold_rising rise_constraint | -68.5 | -71.25 | 2.75 | 3.43 | yes |
| fall | 5 | 0.65625 | 0.362187 | setup_rising fall_constraint | 262.5 | 262.50 | 0.00 | 13.12 | no |
| fall | 5 | 0.65625 | 0.408125 | hold_rising rise_constraint | -75.0 | -72.12 | 2.88 | 3.75 | no |
| fall | 5 | 0.65625 | 0.408125 | setup_rising fall_constraint | 278.0 | 277.75 | 0.25 | 13.90 | no |
| fall | 5 | 0.65625 | 0.454062 | hold_rising rise_constraint | -75.0 | -74.87 | 0.13 | 3.75 | no |
| fall | 5 | 0.65625 | 0.454062 | setup_rising fall_constraint | 293.0 | 292.75 | 0.25 | 14.65 | no |
| fall | 5 | 0.65625 | 0.484687 | hold_rising rise_constraint | -75.5 | -77.25 | 1.75 | 3.78 | no |
| fall | 5 | 0.65625 | 0.484687 | setup_rising fall_constraint | 302.5 | 302.50 | 0.00 | 15.12 | no |
| fall | 5 | 0.65625 | 0.5625 | hold_rising rise_constraint | -77.5 | -80.12 | 2.62 | 3.88 | no |
| fall | 5 | 0.65625 | 0.5625 | setup_rising fall_constraint | 326.0 | 325.75 | 0.25 | 16.30 | no |
| fall | 5 | 0.65625 | 0.65625 | hold_rising rise_constraint | -82.5 | -82.13 | 0.37 | 4.12 | no |
| fall | 5 | 0.65625 | 0.65625 | setup_rising fall_constraint | 353.5 | 353.25 | 0.25 | 17.68 | no |
| fall | 5 | 0.65625 | 0.71875 | hold_rising rise_constraint | -80.5 | -80.50 | 0.00 | 4.02 | no |
| fall | 5 | 0.65625 | 0.71875 | setup_rising fall_constraint | 370.5 | 370.75 | 0.25 | 18.53 | no |
| fall | 5 | 0.65625 | 0.8125 | hold_rising rise_constraint | -78.0 | -79.37 | 1.37 | 3.90 | no |
| fall | 5 | 0.65625 | 0.8125 | setup_rising fall_constraint | 396.0 | 395.75 | 0.25 | 19.80 | no |
| fall | 5 | 0.65625 | 0.9375 | hold_rising rise_constraint | -78.5 | -80.25 | 1.75 | 3.93 | no |
| fall | 5 | 0.65625 | 0.9375 | setup_rising fall_constraint | 428.0 | 427.88 | 0.12 | 21.40 | no |
| fall | 5 | 0.65625 | 1.0625 | hold_rising rise_constraint | -78.5 | -77.75 | 0.75 | 3.93 | no |
| fall | 5 | 0.65625 | 1.0625 | setup_rising fall_constraint | 458.5 | 458.50 | 0.00 | 22.93 | no |
| fall | 5 | 0.65625 | 1.1875 | hold_rising rise_constraint | -74.5 | -75.38 | 0.87 | 3.73 | no |
| fall | 5 | 0.65625 | 1.1875 | setup_rising fall_constraint | 488.0 | 487.88 | 0.12 | 24.40 | no |
| fall | 5 | 0.65625 | 1.375 | hold_rising rise_constraint | -71.0 | -72.62 | 1.62 | 3.55 | no |
| fall | 5 | 0.65625 | 1.375 | setup_rising fall_constraint | 530.0 | 529.75 | 0.25 | 26.50 | no |
| fall | 5 | 0.71875 | 0.0253125 | hold_rising rise_constraint | -6.0 | -7.25 | 1.25 | 3.00 | no |
| fall | 5 | 0.71875 | 0.0253125 | setup_rising fall_constraint | 152.0 | 152.25 | 0.25 | 7.60 | no |
| fall | 5 | 0.71875 | 0.0559375 | hold_rising rise_constraint | -17.5 | -19.75 | 2.25 | 3.00 | no |
| fall | 5 | 0.71875 | 0.0559375 | setup_rising fall_constraint | 160.5 | 160.50 | 0.00 | 8.02 | no |
| fall | 5 | 0.71875 | 0.0865625 | hold_rising rise_constraint | -29.0 | -28.75 | 0.25 | 3.00 | no |
| fall | 5 | 0.71875 | 0.0865625 | setup_rising fall_constraint | 169.0 | 169.25 | 0.25 | 8.45 | no |
| fall | 5 | 0.71875 | 0.117188 | hold_rising rise_constraint | -37.5 | -39.00 | 1.50 | 3.00 | no |
| fall | 5 | 0.71875 | 0.117188 | setup_rising fall_constraint | 178.5 | 178.63 | 0.13 | 8.93 | no |
| fall | 5 | 0.71875 | 0.147813 | hold_rising rise_constraint | -48.0 | -46.25 | 1.75 | 3.00 | no |
| fall | 5 | 0.71875 | 0.147813 | setup_rising fall_constraint | 188.5 | 188.50 | 0.00 | 9.43 | no |
| fall | 5 | 0.71875 | 0.178437 | hold_rising rise_constraint | -50.0 | -50.62 | 0.62 | 3.00 | no |
| fall | 5 | 0.71875 | 0.178437 | setup_rising fall_constraint | 198.5 | 198.62 | 0.12 | 9.93 | no |
| fall | 5 | 0.71875 | 0.209062 | hold_rising rise_constraint | -54.5 | -55.62 | 1.12 | 3.00 | no |
| fall | 5 | 0.71875 | 0.209062 | setup_rising fall_constraint | 209.0 | 209.12 | 0.12 | 10.45 | no |
| fall | 5 | 0.71875 | 0.239687 | hold_rising rise_constraint | -57.0 | -60.00 | 3.00 | 3.00 | yes |
| fall | 5 | 0.71875 | 0.239687 | setup_rising fall_constraint | 219.5 | 219.75 | 0.25 | 10.97 | no |
| fall | 5 | 0.71875 | 0.270313 | hold_rising rise_constraint | -66.0 | -62.00 | 4.00 | 3.30 | yes |
| fall | 5 | 0.71875 | 0.270313 | setup_rising fall_constraint | 230.0 | 230.25 | 0.25 | 11.50 | no |
| fall | 5 | 0.71875 | 0.300937 | hold_rising rise_constraint | -68.5 | -64.87 | 3.63 | 3.43 | yes |
| fall | 5 | 0.71875 | 0.300937 | setup_rising fall_constraint | 241.0 | 240.87 | 0.13 | 12.05 | no |
| fall | 5 | 0.71875 | 0.331562 | hold_rising rise_constraint | -66.5 | -69.50 | 3.00 | 3.33 | yes |
| fall | 5 | 0.71875 | 0.331562 | setup_rising fall_constraint | 251.5 | 251.50 | 0.00 | 12.58 | no |
| fall | 5 | 0.71875 | 0.362187 | hold_rising rise_constraint | -66.5 | -69.75 | 3.25 | 3.33 | yes |
| fall | 5 | 0.71875 | 0.362187 | setup_rising fall_constraint | 262.0 | 262.00 | 0.00 | 13.10 | no |
| fall | 5 | 0.71875 | 0.408125 | hold_rising rise_constraint | -73.5 | -70.50 | 3.00 | 3.68 | yes |
| fall | 5 | 0.71875 | 0.408125 | setup_rising fall_constraint | 277.5 | 277.38 | 0.12 | 13.87 | no |
| fall | 5 | 0.71875 | 0.454062 | hold_rising rise_constraint | -73.0 | -74.62 | 1.62 | 3.65 | no |
| fall | 5 | 0.71875 | 0.454062 | setup_rising fall_constraint | 292.5 | 292.37 | 0.13 | 14.62 | no |
| fall | 5 | 0.71875 | 0.484687 | hold_rising rise_constraint | -74.0 | -77.13 | 3.13 | 3.70 | yes |
| fall | 5 | 0.71875 | 0.484687 | setup_rising fall_constraint | 302.0 | 302.12 | 0.12 | 15.10 | no |
| fall | 5 | 0.71875 | 0.5625 | hold_rising rise_constraint | -76.0 | -78.62 | 2.62 | 3.80 | no |
| fall | 5 | 0.71875 | 0.5625 | setup_rising fall_constraint | 326.0 | 325.50 | 0.50 | 16.30 | no |
| fall | 5 | 0.71875 | 0.65625 | hold_rising rise_constraint | -81.0 | -80.62 | 0.38 | 4.05 | no |
| fall | 5 | 0.71875 | 0.65625 | setup_rising fall_constraint | 353.0 | 352.88 | 0.12 | 17.65 | no |
| fall | 5 | 0.71875 | 0.71875 | hold_rising rise_constraint | -79.0 | -78.88 | 0.12 | 3.95 | no |
| fall | 5 | 0.71875 | 0.71875 | setup_rising fall_constraint | 370.5 | 370.38 | 0.12 | 18.53 | no |
| fall | 5 | 0.71875 | 0.8125 | hold_rising rise_constraint | -82.0 | -77.75 | 4.25 | 4.10 | yes |
| fall | 5 | 0.71875 | 0.8125 | setup_rising fall_constraint | 395.5 | 395.50 | 0.00 | 19.78 | no |
| fall | 5 | 0.71875 | 0.9375 | hold_rising rise_constraint | -77.0 | -78.75 | 1.75 | 3.85 | no |
| fall | 5 | 0.71875 | 0.9375 | setup_rising fall_constraint | 427.5 | 427.62 | 0.13 | 21.38 | no |
| fall | 5 | 0.71875 | 1.0625 | hold_rising rise_constraint | -77.0 | -76.25 | 0.75 | 3.85 | no |
| fall | 5 | 0.71875 | 1.0625 | setup_rising fall_constraint | 458.5 | 458.25 | 0.25 | 22.93 | no |
| fall | 5 | 0.71875 | 1.1875 | hold_rising rise_constraint | -73.0 | -73.88 | 0.88 | 3.65 | no |
| fall | 5 | 0.71875 | 1.1875 | setup_rising fall_constraint | 488.0 | 487.63 | 0.37 | 24.40 | no |
| fall | 5 | 0.71875 | 1.375 | hold_rising rise_constraint | -69.5 | -71.12 | 1.63 | 3.47 | no |
| fall | 5 | 0.71875 | 1.375 | setup_rising fall_constraint | 530.0 | 529.50 | 0.50 | 26.50 | no |
| fall | 5 | 0.78125 | 0.0253125 | hold_rising rise_constraint | -8.0 | -7.25 | 0.75 | 3.00 | no |
| fall | 5 | 0.78125 | 0.0253125 | setup_rising fall_constraint | 152.0 | 152.00 | 0.00 | 7.60 | no |
| fall | 5 | 0.78125 | 0.0559375 | hold_rising rise_constraint | -19.5 | -18.13 | 1.37 | 3.00 | no |
| fall | 5 | 0.78125 | 0.0559375 | setup_rising fall_constraint | 160.0 | 160.25 | 0.25 | 8.00 | no |
| fall | 5 | 0.78125 | 0.0865625 | hold_rising rise_constraint | -31.0 | -28.88 | 2.12 | 3.00 | no |
| fall | 5 | 0.78125 | 0.0865625 | setup_rising fall_constraint | 169.0 | 169.00 | 0.00 | 8.45 | no |
| fall | 5 | 0.78125 | 0.117188 | hold_rising rise_constraint | -39.0 | -38.88 | 0.12 | 3.00 | no |
| fall | 5 | 0.78125 | 0.117188 | setup_rising fall_constraint | 178.5 | 178.50 | 0.00 | 8.93 | no |
| fall | 5 | 0.78125 | 0.147813 | hold_rising rise_constraint | -42.0 | -46.13 | 4.13 | 3.00 | yes |
| fall | 5 | 0.78125 | 0.147813 | setup_rising fall_constraint | 188.5 | 188.50 | 0.00 | 9.43 | no |
| fall | 5 | 0.78125 | 0.178437 | hold_rising rise_constraint | -51.5 | -50.37 | 1.13 | 3.00 | no |
| fall | 5 | 0.78125 | 0.178437 | setup_rising fall_constraint | 198.5 | 198.62 | 0.12 | 9.93 | no |
| fall | 5 | 0.78125 | 0.209062 | hold_rising rise_constraint | -56.0 | -55.25 | 0.75 | 3.00 | no |
| fall | 5 | 0.78125 | 0.209062 | setup_rising fall_constraint | 209.0 | 209.12 | 0.12 | 10.45 | no |
| fall | 5 | 0.78125 | 0.239687 | hold_rising rise_constraint | -58.5 | -59.50 | 1.00 | 3.00 | no |
| fall | 5 | 0.78125 | 0.239687 | setup_rising fall_constraint | 219.5 | 219.75 | 0.25 | 10.97 | no |
| fall | 5 | 0.78125 | 0.270313 | hold_rising rise_constraint | -60.0 | -61.25 | 1.25 | 3.00 | no |
| fall | 5 | 0.78125 | 0.270313 | setup_rising fall_constraint | 230.0 | 230.25 | 0.25 | 11.50 | no |
| fall | 5 | 0.78125 | 0.300937 | hold_rising rise_constraint | -62.5 | -64.12 | 1.62 | 3.13 | no |
| fall | 5 | 0.78125 | 0.300937 | setup_rising fall_constraint | 241.0 | 240.75 | 0.25 | 12.05 | no |
| fall | 5 | 0.78125 | 0.331562 | hold_rising rise_constraint | -67.5 | -67.00 | 0.50 | 3.38 | no |
| fall | 5 | 0.78125 | 0.331562 | setup_rising fall_constraint | 251.5 | 251.25 | 0.25 | 12.58 | no |
| fall | 5 | 0.78125 | 0.362187 | hold_rising rise_constraint | -67.5 | -69.00 | 1.50 | 3.38 | no |
| fall | 5 | 0.78125 | 0.362187 | setup_rising fall_constraint | 262.0 | 261.75 | 0.25 | 13.10 | no |
| fall | 5 | 0.78125 | 0.408125 | hold_rising rise_constraint | -74.5 | -69.75 | 4.75 | 3.73 | yes |
| fall | 5 | 0.78125 | 0.408125 | setup_rising fall_constraint | 277.5 | 277.25 | 0.25 | 13.87 | no |
| fall | 5 | 0.78125 | 0.454062 | hold_rising rise_constraint | -74.0 | -72.12 | 1.88 | 3.70 | no |
| fall | 5 | 0.78125 | 0.454062 | setup_rising fall_constraint | 292.5 | 292.37 | 0.13 | 14.62 | no |
| fall | 5 | 0.78125 | 0.484687 | hold_rising rise_constraint | -74.5 | -74.63 | 0.13 | 3.73 | no |
| fall | 5 | 0.78125 | 0.484687 | setup_rising fall_constraint | 302.0 | 302.12 | 0.12 | 15.10 | no |
| fall | 5 | 0.78125 | 0.5625 | hold_rising rise_constraint | -76.5 | -76.12 | 0.37 | 3.82 | no |
| fall | 5 | 0.78125 | 0.5625 | setup_rising fall_constraint | 325.5 | 325.50 | 0.00 | 16.27 | no |
| fall | 5 | 0.78125 | 0.65625 | hold_rising rise_constraint | -75.5 | -78.25 | 2.75 | 3.78 | no |
| fall | 5 | 0.78125 | 0.65625 | setup_rising fall_constraint | 353.0 | 352.88 | 0.12 | 17.65 | no |
| fall | 5 | 0.78125 | 0.71875 | hold_rising rise_constraint | -80.0 | -78.00 | 2.00 | 4.00 | no |
| fall | 5 | 0.78125 | 0.71875 | setup_rising fall_constraint | 370.5 | 370.38 | 0.12 | 18.53 | no |
| fall | 5 | 0.78125 | 0.8125 | hold_rising rise_constraint | -77.0 | -78.25 | 1.25 | 3.85 | no |
| fall | 5 | 0.78125 | 0.8125 | setup_rising fall_constraint | 395.5 | 395.50 | 0.00 | 19.78 | no |
| fall | 5 | 0.78125 | 0.9375 | hold_rising rise_constraint | -77.5 | -77.75 | 0.25 | 3.88 | no |
| fall | 5 | 0.78125 | 0.9375 | setup_rising fall_constraint | 428.0 | 427.62 | 0.38 | 21.40 | no |
| fall | 5 | 0.78125 | 1.0625 | hold_rising rise_constraint | -77.5 | -75.25 | 2.25 | 3.88 | no |
| fall | 5 | 0.78125 | 1.0625 | setup_rising fall_constraint | 458.5 | 458.25 | 0.25 | 22.93 | no |
| fall | 5 | 0.78125 | 1.1875 | hold_rising rise_constraint | -73.5 | -73.00 | 0.50 | 3.68 | no |
| fall | 5 | 0.78125 | 1.1875 | setup_rising fall_constraint | 488.0 | 487.75 | 0.25 | 24.40 | no |
| fall | 5 | 0.78125 | 1.375 | hold_rising rise_constraint | -70.5 | -68.88 | 1.63 | 3.53 | no |
| fall | 5 | 0.78125 | 1.375 | setup_rising fall_constraint | 530.0 | 529.75 | 0.25 | 26.50 | no |
| fall | 5 | 0.84375 | 0.0253125 | hold_rising rise_constraint | -4.5 | -7.88 | 3.38 | 3.00 | yes |
| fall | 5 | 0.84375 | 0.0253125 | setup_rising fall_constraint | 152.5 | 152.25 | 0.25 | 7.62 | no |
| fall | 5 | 0.84375 | 0.0559375 | hold_rising rise_constraint | -17.0 | -18.88 | 1.88 | 3.00 | no |
| fall | 5 | 0.84375 | 0.0559375 | setup_rising fall_constraint | 160.5 | 160.50 | 0.00 | 8.02 | no |
| fall | 5 | 0.84375 | 0.0865625 | hold_rising rise_constraint | -27.5 | -29.50 | 2.00 | 3.00 | no |
| fall | 5 | 0.84375 | 0.0865625 | setup_rising fall_constraint | 169.0 | 169.25 | 0.25 | 8.45 | no |
| fall | 5 | 0.84375 | 0.117188 | hold_rising rise_constraint | -36.0 | -37.38 | 1.38 | 3.00 | no |
| fall | 5 | 0.84375 | 0.117188 | setup_rising fall_constraint | 178.5 | 178.63 | 0.13 | 8.93 | no |
| fall | 5 | 0.84375 | 0.147813 | hold_rising rise_constraint | -46.0 | -44.50 | 1.50 | 3.00 | no |
| fall | 5 | 0.84375 | 0.147813 | setup_rising fall_constraint | 188.5 | 188.63 | 0.13 | 9.43 | no |
| fall | 5 | 0.84375 | 0.178437 | hold_rising rise_constraint | -48.0 | -50.50 | 2.50 | 3.00 | yes |
| fall | 5 | 0.84375 | 0.178437 | setup_rising fall_constraint | 199.0 | 198.87 | 0.13 | 9.95 | no |
| fall | 5 | 0.84375 | 0.209062 | hold_rising rise_constraint | -52.5 | -55.12 | 2.62 | 3.00 | yes |
| fall | 5 | 0.84375 | 0.209062 | setup_rising fall_constraint | 209.5 | 209.25 | 0.25 | 10.48 | no |
| fall | 5 | 0.84375 | 0.239687 | hold_rising rise_constraint | -54.5 | -59.37 | 4.87 | 3.00 | yes |
| fall | 5 | 0.84375 | 0.239687 | setup_rising fall_constraint | 220.0 | 219.87 | 0.13 | 11.00 | no |
| fall | 5 | 0.84375 | 0.270313 | hold_rising rise_constraint | -63.5 | -61.25 | 2.25 | 3.18 | no |
| fall | 5 | 0.84375 | 0.270313 | setup_rising fall_constraint | 230.5 | 230.50 | 0.00 | 11.53 | no |
| fall | 5 | 0.84375 | 0.300937 | hold_rising rise_constraint | -66.0 | -64.00 | 2.00 | 3.30 | no |
| fall | 5 | 0.84375 | 0.300937 | setup_rising fall_constraint | 241.0 | 241.00 | 0.00 | 12.05 | no |
| fall | 5 | 0.84375 | 0.331562 | hold_rising rise_constraint | -63.5 | -66.75 | 3.25 | 3.18 | yes |
| fall | 5 | 0.84375 | 0.331562 | setup_rising fall_constraint | 251.5 | 251.50 | 0.00 | 12.58 | no |
| fall | 5 | 0.84375 | 0.362187 | hold_rising rise_constraint | -70.5 | -68.62 | 1.88 | 3.53 | no |
| fall | 5 | 0.84375 | 0.362187 | setup_rising fall_constraint | 262.0 | 262.00 | 0.00 | 13.10 | no |
| fall | 5 | 0.84375 | 0.408125 | hold_rising rise_constraint | -70.5 | -71.00 | 0.50 | 3.53 | no |
| fall | 5 | 0.84375 | 0.408125 | setup_rising fall_constraint | 277.5 | 277.50 | 0.00 | 13.87 | no |
| fall | 5 | 0.84375 | 0.454062 | hold_rising rise_constraint | -70.0 | -71.75 | 1.75 | 3.50 | no |
| fall | 5 | 0.84375 | 0.454062 | setup_rising fall_constraint | 292.5 | 292.62 | 0.12 | 14.62 | no |
| fall | 5 | 0.84375 | 0.484687 | hold_rising rise_constraint | -71.0 | -72.50 | 1.50 | 3.55 | no |
| fall | 5 | 0.84375 | 0.484687 | setup_rising fall_constraint | 302.5 | 302.37 | 0.13 | 15.12 | no |
| fall | 5 | 0.84375 | 0.5625 | hold_rising rise_constraint | -72.5 | -75.62 | 3.13 | 3.62 | yes |
| fall | 5 | 0.84375 | 0.5625 | setup_rising fall_constraint | 326.0 | 325.75 | 0.25 | 16.30 | no |
| fall | 5 | 0.84375 | 0.65625 | hold_rising rise_constraint | -78.5 | -76.12 | 2.38 | 3.93 | no |
| fall | 5 | 0.84375 | 0.65625 | setup_rising fall_constraint | 353.0 | 353.12 | 0.13 | 17.65 | no |
| fall | 5 | 0.84375 | 0.71875 | hold_rising rise_constraint | -76.0 | -75.88 | 0.12 | 3.80 | no |
| fall | 5 | 0.84375 | 0.71875 | setup_rising fall_constraint | 370.5 | 370.62 | 0.12 | 18.53 | no |
| fall | 5 | 0.84375 | 0.8125 | hold_rising rise_constraint | -79.5 | -77.75 | 1.75 | 3.98 | no |
| fall | 5 | 0.84375 | 0.8125 | setup_rising fall_constraint | 396.0 | 395.75 | 0.25 | 19.80 | no |
| fall | 5 | 0.84375 | 0.9375 | hold_rising rise_constraint | -74.0 | -77.25 | 3.25 | 3.70 | yes |
| fall | 5 | 0.84375 | 0.9375 | setup_rising fall_constraint | 428.0 | 428.00 | 0.00 | 21.40 | no |
| fall | 5 | 0.84375 | 1.0625 | hold_rising rise_constraint | -74.5 | -74.75 | 0.25 | 3.73 | no |
| fall | 5 | 0.84375 | 1.0625 | setup_rising fall_constraint | 458.5 | 458.75 | 0.25 | 22.93 | no |
| fall | 5 | 0.84375 | 1.1875 | hold_rising rise_constraint | -70.5 | -72.50 | 2.00 | 3.53 | no |
| fall | 5 | 0.84375 | 1.1875 | setup_rising fall_constraint | 488.0 | 488.25 | 0.25 | 24.40 | no |
| fall | 5 | 0.84375 | 1.375 | hold_rising rise_constraint | -67.0 | -68.50 | 1.50 | 3.35 | no |
| fall | 5 | 0.84375 | 1.375 | setup_rising fall_constraint | 530.5 | 530.25 | 0.25 | 26.52 | no |
| fall | 5 | 0.90625 | 0.0253125 | hold_rising rise_constraint | -3.5 | -8.88 | 5.38 | 3.00 | yes |
| fall | 5 | 0.90625 | 0.0253125 | setup_rising fall_constraint | 153.0 | 152.75 | 0.25 | 7.65 | no |
| fall | 5 | 0.90625 | 0.0559375 | hold_rising rise_constraint | -23.5 | -19.88 | 3.62 | 3.00 | yes |
| fall | 5 | 0.90625 | 0.0559375 | setup_rising fall_constraint | 161.0 | 161.00 | 0.00 | 8.05 | no |
| fall | 5 | 0.90625 | 0.0865625 | hold_rising rise_constraint | -26.5 | -28.38 | 1.88 | 3.00 | no |
| fall | 5 | 0.90625 | 0.0865625 | setup_rising fall_constraint | 169.5 | 169.75 | 0.25 | 8.47 | no |
| fall | 5 | 0.90625 | 0.117188 | hold_rising rise_constraint | -34.5 | -36.00 | 1.50 | 3.00 | no |
| fall | 5 | 0.90625 | 0.117188 | setup_rising fall_constraint | 179.0 | 179.13 | 0.13 | 8.95 | no |
| fall | 5 | 0.90625 | 0.147813 | hold_rising rise_constraint | -45.0 | -43.00 | 2.00 | 3.00 | no |
| fall | 5 | 0.90625 | 0.147813 | setup_rising fall_constraint | 189.0 | 189.13 | 0.13 | 9.45 | no |
| fall | 5 | 0.90625 | 0.178437 | hold_rising rise_constraint | -46.5 | -49.00 | 2.50 | 3.00 | yes |
| fall | 5 | 0.90625 | 0.178437 | setup_rising fall_constraint | 199.5 | 199.37 | 0.13 | 9.97 | no |
| fall | 5 | 0.90625 | 0.209062 | hold_rising rise_constraint | -50.5 | -53.50 | 3.00 | 3.00 | yes |
| fall | 5 | 0.90625 | 0.209062 | setup_rising fall_constraint | 209.5 | 209.75 | 0.25 | 10.48 | no |
| fall | 5 | 0.90625 | 0.239687 | hold_rising rise_constraint | -60.5 | -59.50 | 1.00 | 3.03 | no |
| fall | 5 | 0.90625 | 0.239687 | setup_rising fall_constraint | 220.5 | 220.37 | 0.13 | 11.03 | no |
| fall | 5 | 0.90625 | 0.270313 | hold_rising rise_constraint | -62.0 | -61.37 | 0.63 | 3.10 | no |
| fall | 5 | 0.90625 | 0.270313 | setup_rising fall_constraint | 231.0 | 231.00 | 0.00 | 11.55 | no |
| fall | 5 | 0.90625 | 0.300937 | hold_rising rise_constraint | -64.5 | -64.12 | 0.38 | 3.23 | no |
| fall | 5 | 0.90625 | 0.300937 | setup_rising fall_constraint | 241.5 | 241.50 | 0.00 | 12.08 | no |
| fall | 5 | 0.90625 | 0.331562 | hold_rising rise_constraint | -69.0 | -68.75 | 0.25 | 3.45 | no |
| fall | 5 | 0.90625 | 0.331562 | setup_rising fall_constraint | 252.0 | 252.00 | 0.00 | 12.60 | no |
| fall | 5 | 0.90625 | 0.362187 | hold_rising rise_constraint | -69.0 | -68.63 | 0.37 | 3.45 | no |
| fall | 5 | 0.90625 | 0.362187 | setup_rising fall_constraint | 262.5 | 262.50 | 0.00 | 13.12 | no |
| fall | 5 | 0.90625 | 0.408125 | hold_rising rise_constraint | -69.0 | -69.00 | 0.00 | 3.45 | no |
| fall | 5 | 0.90625 | 0.408125 | setup_rising fall_constraint | 278.0 | 278.00 | 0.00 | 13.90 | no |
| fall | 5 | 0.90625 | 0.454062 | hold_rising rise_constraint | -68.0 | -69.75 | 1.75 | 3.40 | no |
| fall | 5 | 0.90625 | 0.454062 | setup_rising fall_constraint | 293.0 | 293.12 | 0.12 | 14.65 | no |
| fall | 5 | 0.90625 | 0.484687 | hold_rising rise_constraint | -76.0 | -72.25 | 3.75 | 3.80 | yes |
| fall | 5 | 0.90625 | 0.484687 | setup_rising fall_constraint | 303.0 | 302.87 | 0.13 | 15.15 | no |
| fall | 5 | 0.90625 | 0.5625 | hold_rising rise_constraint | -77.5 | -77.12 | 0.38 | 3.88 | no |
| fall | 5 | 0.90625 | 0.5625 | setup_rising fall_constraint | 326.5 | 326.25 | 0.25 | 16.33 | no |
| fall | 5 | 0.90625 | 0.65625 | hold_rising rise_constraint | -76.5 | -75.88 | 0.62 | 3.82 | no |
| fall | 5 | 0.90625 | 0.65625 | setup_rising fall_constraint | 353.5 | 353.62 | 0.13 | 17.68 | no |
| fall | 5 | 0.90625 | 0.71875 | hold_rising rise_constraint | -74.5 | -74.00 | 0.50 | 3.73 | no |
| fall | 5 | 0.90625 | 0.71875 | setup_rising fall_constraint | 371.0 | 371.12 | 0.12 | 18.55 | no |
| fall | 5 | 0.90625 | 0.8125 | hold_rising rise_constraint | -78.0 | -76.12 | 1.88 | 3.90 | no |
| fall | 5 | 0.90625 | 0.8125 | setup_rising fall_constraint | 396.5 | 396.25 | 0.25 | 19.82 | no |
| fall | 5 | 0.90625 | 0.9375 | hold_rising rise_constraint | -78.5 | -77.25 | 1.25 | 3.93 | no |
| fall | 5 | 0.90625 | 0.9375 | setup_rising fall_constraint | 428.5 | 428.50 | 0.00 | 21.43 | no |
| fall | 5 | 0.90625 | 1.0625 | hold_rising rise_constraint | -72.5 | -74.62 | 2.13 | 3.62 | no |
| fall | 5 | 0.90625 | 1.0625 | setup_rising fall_constraint | 459.5 | 459.25 | 0.25 | 22.98 | no |
| fall | 5 | 0.90625 | 1.1875 | hold_rising rise_constraint | -75.0 | -70.88 | 4.12 | 3.75 | yes |
| fall | 5 | 0.90625 | 1.1875 | setup_rising fall_constraint | 489.0 | 488.75 | 0.25 | 24.45 | no |
| fall | 5 | 0.90625 | 1.375 | hold_rising rise_constraint | -65.5 | -66.87 | 1.37 | 3.27 | no |
| fall | 5 | 0.90625 | 1.375 | setup_rising fall_constraint | 531.0 | 530.75 | 0.25 | 26.55 | no |
| fall | 5 | 0.96875 | 0.0253125 | hold_rising rise_constraint | -4.5 | -8.00 | 3.50 | 3.00 | yes |
| fall | 5 | 0.96875 | 0.0253125 | setup_rising fall_constraint | 153.5 | 153.50 | 0.00 | 7.68 | no |
| fall | 5 | 0.96875 | 0.0559375 | hold_rising rise_constraint | -17.0 | -19.00 | 2.00 | 3.00 | no |
| fall | 5 | 0.96875 | 0.0559375 | setup_rising fall_constraint | 161.5 | 161.75 | 0.25 | 8.08 | no |
| fall | 5 | 0.96875 | 0.0865625 | hold_rising rise_constraint | -27.5 | -29.25 | 1.75 | 3.00 | no |
| fall | 5 | 0.96875 | 0.0865625 | setup_rising fall_constraint | 170.5 | 170.50 | 0.00 | 8.53 | no |
| fall | 5 | 0.96875 | 0.117188 | hold_rising rise_constraint | -35.5 | -36.75 | 1.25 | 3.00 | no |
| fall | 5 | 0.96875 | 0.117188 | setup_rising fall_constraint | 180.0 | 179.88 | 0.12 | 9.00 | no |
| fall | 5 | 0.96875 | 0.147813 | hold_rising rise_constraint | -45.5 | -43.63 | 1.87 | 3.00 | no |
| fall | 5 | 0.96875 | 0.147813 | setup_rising fall_constraint | 190.0 | 189.88 | 0.12 | 9.50 | no |
| fall | 5 | 0.96875 | 0.178437 | hold_rising rise_constraint | -47.0 | -49.50 | 2.50 | 3.00 | yes |
| fall | 5 | 0.96875 | 0.178437 | setup_rising fall_constraint | 200.0 | 200.12 | 0.12 | 10.00 | no |
| fall | 5 | 0.96875 | 0.209062 | hold_rising rise_constraint | -51.0 | -54.00 | 3.00 | 3.00 | yes |
| fall | 5 | 0.96875 | 0.209062 | setup_rising fall_constraint | 210.5 | 210.50 | 0.00 | 10.53 | no |
| fall | 5 | 0.96875 | 0.239687 | hold_rising rise_constraint | -52.5 | -58.00 | 5.50 | 3.00 | yes |
| fall | 5 | 0.96875 | 0.239687 | setup_rising fall_constraint | 221.0 | 221.12 | 0.12 | 11.05 | no |
| fall | 5 | 0.96875 | 0.270313 | hold_rising rise_constraint | -62.5 | -59.63 | 2.87 | 3.13 | yes |
| fall | 5 | 0.96875 | 0.270313 | setup_rising fall_constraint | 231.5 | 231.75 | 0.25 | 11.58 | no |
| fall | 5 | 0.96875 | 0.300937 | hold_rising rise_constraint | -65.0 | -62.25 | 2.75 | 3.25 | yes |
| fall | 5 | 0.96875 | 0.300937 | setup_rising fall_constraint | 242.5 | 242.25 | 0.25 | 12.12 | no |
| fall | 5 | 0.96875 | 0.331562 | hold_rising rise_constraint | -61.5 | -65.12 | 3.62 | 3.07 | yes |
| fall | 5 | 0.96875 | 0.331562 | setup_rising fall_constraint | 253.0 | 252.75 | 0.25 | 12.65 | no |
| fall | 5 | 0.96875 | 0.362187 | hold_rising rise_constraint | -69.0 | -66.87 | 2.13 | 3.45 | no |
| fall | 5 | 0.96875 | 0.362187 | setup_rising fall_constraint | 263.5 | 263.25 | 0.25 | 13.17 | no |
| fall | 5 | 0.96875 | 0.408125 | hold_rising rise_constraint | -69.0 | -67.25 | 1.75 | 3.45 | no |
| fall | 5 | 0.96875 | 0.408125 | setup_rising fall_constraint | 279.0 | 278.75 | 0.25 | 13.95 | no |
| fall | 5 | 0.96875 | 0.454062 | hold_rising rise_constraint | -68.0 | -68.00 | 0.00 | 3.40 | no |
| fall | 5 | 0.96875 | 0.454062 | setup_rising fall_constraint | 294.0 | 293.87 | 0.13 | 14.70 | no |
| fall | 5 | 0.96875 | 0.484687 | hold_rising rise_constraint | -69.0 | -70.50 | 1.50 | 3.45 | no |
| fall | 5 | 0.96875 | 0.484687 | setup_rising fall_constraint | 303.5 | 303.50 | 0.00 | 15.17 | no |
| fall | 5 | 0.96875 | 0.5625 | hold_rising rise_constraint | -70.5 | -73.75 | 3.25 | 3.53 | yes |
| fall | 5 | 0.96875 | 0.5625 | setup_rising fall_constraint | 327.0 | 326.87 | 0.13 | 16.35 | no |
| fall | 5 | 0.96875 | 0.65625 | hold_rising rise_constraint | -76.5 | -74.25 | 2.25 | 3.82 | no |
| fall | 5 | 0.96875 | 0.65625 | setup_rising fall_constraint | 354.5 | 354.38 | 0.13 | 17.73 | no |
| fall | 5 | 0.96875 | 0.71875 | hold_rising rise_constraint | -74.5 | -73.88 | 0.62 | 3.73 | no |
| fall | 5 | 0.96875 | 0.71875 | setup_rising fall_constraint | 372.0 | 371.87 | 0.13 | 18.60 | no |
| fall | 5 | 0.96875 | 0.8125 | hold_rising rise_constraint | -78.0 | -76.00 | 2.00 | 3.90 | no |
| fall | 5 | 0.96875 | 0.8125 | setup_rising fall_constraint | 397.0 | 397.00 | 0.00 | 19.85 | no |
| fall | 5 | 0.96875 | 0.9375 | hold_rising rise_constraint | -79.0 | -77.37 | 1.63 | 3.95 | no |
| fall | 5 | 0.96875 | 0.9375 | setup_rising fall_constraint | 429.5 | 429.25 | 0.25 | 21.48 | no |
| fall | 5 | 0.96875 | 1.0625 | hold_rising rise_constraint | -72.5 | -74.75 | 2.25 | 3.62 | no |
| fall | 5 | 0.96875 | 1.0625 | setup_rising fall_constraint | 460.0 | 460.00 | 0.00 | 23.00 | no |
| fall | 5 | 0.96875 | 1.1875 | hold_rising rise_constraint | -68.5 | -70.88 | 2.38 | 3.43 | no |
| fall | 5 | 0.96875 | 1.1875 | setup_rising fall_constraint | 489.5 | 489.50 | 0.00 | 24.48 | no |
| fall | 5 | 0.96875 | 1.375 | hold_rising rise_constraint | -65.5 | -65.38 | 0.12 | 3.27 | no |
| fall | 5 | 0.96875 | 1.375 | setup_rising fall_constraint | 532.0 | 531.50 | 0.50 | 26.60 | no |
| fall | 5 | 1.03125 | 0.0253125 | hold_rising rise_constraint | -7.5 | -6.88 | 0.62 | 3.00 | no |
| fall | 5 | 1.03125 | 0.0253125 | setup_rising fall_constraint | 154.5 | 154.50 | 0.00 | 7.73 | no |
| fall | 5 | 1.03125 | 0.0559375 | hold_rising rise_constraint | -20.0 | -18.00 | 2.00 | 3.00 | no |
| fall | 5 | 1.03125 | 0.0559375 | setup_rising fall_constraint | 162.5 | 162.75 | 0.25 | 8.13 | no |
| fall | 5 | 1.03125 | 0.0865625 | hold_rising rise_constraint | -30.5 | -28.13 | 2.37 | 3.00 | no |
| fall | 5 | 1.03125 | 0.0865625 | setup_rising fall_constraint | 171.5 | 171.50 | 0.00 | 8.57 | no |
| fall | 5 | 1.03125 | 0.117188 | hold_rising rise_constraint | -38.0 | -37.50 | 0.50 | 3.00 | no |
| fall | 5 | 1.03125 | 0.117188 | setup_rising fall_constraint | 181.0 | 180.75 | 0.25 | 9.05 | no |
| fall | 5 | 1.03125 | 0.147813 | hold_rising rise_constraint | -39.5 | -44.13 | 4.63 | 3.00 | yes |
| fall | 5 | 1.03125 | 0.147813 | setup_rising fall_constraint | 190.5 | 190.75 | 0.25 | 9.53 | no |
| fall | 5 | 1.03125 | 0.178437 | hold_rising rise_constraint | -49.5 | -49.87 | 0.37 | 3.00 | no |
| fall | 5 | 1.03125 | 0.178437 | setup_rising fall_constraint | 201.0 | 201.00 | 0.00 | 10.05 | no |
| fall | 5 | 1.03125 | 0.209062 | hold_rising rise_constraint | -53.5 | -54.37 | 0.87 | 3.00 | no |
| fall | 5 | 1.03125 | 0.209062 | setup_rising fall_constraint | 211.5 | 211.25 | 0.25 | 10.57 | no |
| fall | 5 | 1.03125 | 0.239687 | hold_rising rise_constraint | -55.0 | -56.25 | 1.25 | 3.00 | no |
| fall | 5 | 1.03125 | 0.239687 | setup_rising fall_constraint | 222.0 | 222.00 | 0.00 | 11.10 | no |
| fall | 5 | 1.03125 | 0.270313 | hold_rising rise_constraint | -56.5 | -59.88 | 3.38 | 3.00 | yes |
| fall | 5 | 1.03125 | 0.270313 | setup_rising fall_constraint | 232.5 | 232.75 | 0.25 | 11.62 | no |
| fall | 5 | 1.03125 | 0.300937 | hold_rising rise_constraint | -59.0 | -62.38 | 3.38 | 3.00 | yes |
| fall | 5 | 1.03125 | 0.300937 | setup_rising fall_constraint | 243.0 | 243.25 | 0.25 | 12.15 | no |
| fall | 5 | 1.03125 | 0.331562 | hold_rising rise_constraint | -63.5 | -63.12 | 0.38 | 3.18 | no |
| fall | 5 | 1.03125 | 0.331562 | setup_rising fall_constraint | 254.0 | 253.75 | 0.25 | 12.70 | no |
| fall | 5 | 1.03125 | 0.362187 | hold_rising rise_constraint | -63.5 | -64.87 | 1.37 | 3.18 | no |
| fall | 5 | 1.03125 | 0.362187 | setup_rising fall_constraint | 264.0 | 264.25 | 0.25 | 13.20 | no |
| fall | 5 | 1.03125 | 0.408125 | hold_rising rise_constraint | -71.0 | -67.12 | 3.87 | 3.55 | yes |
| fall | 5 | 1.03125 | 0.408125 | setup_rising fall_constraint | 279.5 | 279.75 | 0.25 | 13.98 | no |
| fall | 5 | 1.03125 | 0.454062 | hold_rising rise_constraint | -70.0 | -69.87 | 0.13 | 3.50 | no |
| fall | 5 | 1.03125 | 0.454062 | setup_rising fall_constraint | 294.5 | 294.75 | 0.25 | 14.73 | no |
| fall | 5 | 1.03125 | 0.484687 | hold_rising rise_constraint | -70.5 | -70.63 | 0.13 | 3.53 | no |
| fall | 5 | 1.03125 | 0.484687 | setup_rising fall_constraint | 304.5 | 304.25 | 0.25 | 15.23 | no |
| fall | 5 | 1.03125 | 0.5625 | hold_rising rise_constraint | -72.5 | -72.00 | 0.50 | 3.62 | no |
| fall | 5 | 1.03125 | 0.5625 | setup_rising fall_constraint | 328.0 | 327.75 | 0.25 | 16.40 | no |
| fall | 5 | 1.03125 | 0.65625 | hold_rising rise_constraint | -71.0 | -74.25 | 3.25 | 3.55 | yes |
| fall | 5 | 1.03125 | 0.65625 | setup_rising fall_constraint | 355.5 | 355.25 | 0.25 | 17.78 | no |
| fall | 5 | 1.03125 | 0.71875 | hold_rising rise_constraint | -76.0 | -75.50 | 0.50 | 3.80 | no |
| fall | 5 | 1.03125 | 0.71875 | setup_rising fall_constraint | 373.0 | 372.75 | 0.25 | 18.65 | no |
| fall | 5 | 1.03125 | 0.8125 | hold_rising rise_constraint | -72.5 | -75.75 | 3.25 | 3.62 | yes |
| fall | 5 | 1.03125 | 0.8125 | setup_rising fall_constraint | 398.0 | 398.00 | 0.00 | 19.90 | no |
| fall | 5 | 1.03125 | 0.9375 | hold_rising rise_constraint | -74.0 | -75.50 | 1.50 | 3.70 | no |
| fall | 5 | 1.03125 | 0.9375 | setup_rising fall_constraint | 430.5 | 430.25 | 0.25 | 21.53 | no |
| fall | 5 | 1.03125 | 1.0625 | hold_rising rise_constraint | -74.5 | -73.00 | 1.50 | 3.73 | no |
| fall | 5 | 1.03125 | 1.0625 | setup_rising fall_constraint | 461.0 | 461.00 | 0.00 | 23.05 | no |
| fall | 5 | 1.03125 | 1.1875 | hold_rising rise_constraint | -70.0 | -69.00 | 1.00 | 3.50 | no |
| fall | 5 | 1.03125 | 1.1875 | setup_rising fall_constraint | 490.5 | 490.50 | 0.00 | 24.53 | no |
| fall | 5 | 1.03125 | 1.375 | hold_rising rise_constraint | -67.0 | -65.25 | 1.75 | 3.35 | no |
| fall | 5 | 1.03125 | 1.375 | setup_rising fall_constraint | 533.0 | 532.50 | 0.50 | 26.65 | no |
| fall | 5 | 1.09375 | 0.0253125 | hold_rising rise_constraint | -4.0 | -5.25 | 1.25 | 3.00 | no |
| fall | 5 | 1.09375 | 0.0253125 | setup_rising fall_constraint | 155.5 | 155.75 | 0.25 | 7.78 | no |
| fall | 5 | 1.09375 | 0.0559375 | hold_rising rise_constraint | -16.5 | -18.62 | 2.12 | 3.00 | no |
| fall | 5 | 1.09375 | 0.0559375 | setup_rising fall_constraint | 163.5 | 163.88 | 0.37 | 8.18 | no |
| fall | 5 | 1.09375 | 0.0865625 | hold_rising rise_constraint | -27.0 | -28.88 | 1.88 | 3.00 | no |
| fall | 5 | 1.09375 | 0.0865625 | setup_rising fall_constraint | 172.5 | 172.62 | 0.12 | 8.63 | no |
| fall | 5 | 1.09375 | 0.117188 | hold_rising rise_constraint | -34.0 | -38.00 | 4.00 | 3.00 | yes |
| fall | 5 | 1.09375 | 0.117188 | setup_rising fall_constraint | 182.0 | 182.00 | 0.00 | 9.10 | no |
| fall | 5 | 1.09375 | 0.147813 | hold_rising rise_constraint | -44.5 | -42.13 | 2.37 | 3.00 | no |
| fall | 5 | 1.09375 | 0.147813 | setup_rising fall_constraint | 192.0 | 191.88 | 0.12 | 9.60 | no |
| fall | 5 | 1.09375 | 0.178437 | hold_rising rise_constraint | -45.0 | -47.75 | 2.75 | 3.00 | yes |
| fall | 5 | 1.09375 | 0.178437 | setup_rising fall_constraint | 202.0 | 202.12 | 0.12 | 10.10 | no |
| fall | 5 | 1.09375 | 0.209062 | hold_rising rise_constraint | -49.0 | -52.25 | 3.25 | 3.00 | yes |
| fall | 5 | 1.09375 | 0.209062 | setup_rising fall_constraint | 212.5 | 212.50 | 0.00 | 10.62 | no |
| fall | 5 | 1.09375 | 0.239687 | hold_rising rise_constraint | -59.5 | -54.00 | 5.50 | 3.00 | yes |
| fall | 5 | 1.09375 | 0.239687 | setup_rising fall_constraint | 223.0 | 223.12 | 0.12 | 11.15 | no |
| fall | 5 | 1.09375 | 0.270313 | hold_rising rise_constraint | -60.5 | -59.75 | 0.75 | 3.03 | no |
| fall | 5 | 1.09375 | 0.270313 | setup_rising fall_constraint | 233.5 | 233.75 | 0.25 | 11.68 | no |
| fall | 5 | 1.09375 | 0.300937 | hold_rising rise_constraint | -63.0 | -62.25 | 0.75 | 3.15 | no |
| fall | 5 | 1.09375 | 0.300937 | setup_rising fall_constraint | 244.5 | 244.25 | 0.25 | 12.22 | no |
| fall | 5 | 1.09375 | 0.331562 | hold_rising rise_constraint | -67.5 | -62.75 | 4.75 | 3.38 | yes |
| fall | 5 | 1.09375 | 0.331562 | setup_rising fall_constraint | 255.0 | 254.75 | 0.25 | 12.75 | no |
| fall | 5 | 1.09375 | 0.362187 | hold_rising rise_constraint | -67.0 | -64.62 | 2.38 | 3.35 | no |
| fall | 5 | 1.09375 | 0.362187 | setup_rising fall_constraint | 265.5 | 265.25 | 0.25 | 13.28 | no |
| fall | 5 | 1.09375 | 0.408125 | hold_rising rise_constraint | -66.5 | -66.88 | 0.37 | 3.33 | no |
| fall | 5 | 1.09375 | 0.408125 | setup_rising fall_constraint | 281.0 | 280.75 | 0.25 | 14.05 | no |
| fall | 5 | 1.09375 | 0.454062 | hold_rising rise_constraint | -65.5 | -69.50 | 4.00 | 3.27 | yes |
| fall | 5 | 1.09375 | 0.454062 | setup_rising fall_constraint | 296.0 | 295.87 | 0.13 | 14.80 | no |
| fall | 5 | 1.09375 | 0.484687 | hold_rising rise_constraint | -66.0 | -70.25 | 4.25 | 3.30 | yes |
| fall | 5 | 1.09375 | 0.484687 | setup_rising fall_constraint | 305.5 | 305.50 | 0.00 | 15.28 | no |
| fall | 5 | 1.09375 | 0.5625 | hold_rising rise_constraint | -68.0 | -71.50 | 3.50 | 3.40 | yes |
| fall | 5 | 1.09375 | 0.5625 | setup_rising fall_constraint | 329.5 | 328.88 | 0.62 | 16.48 | no |
| fall | 5 | 1.09375 | 0.65625 | hold_rising rise_constraint | -74.5 | -73.75 | 0.75 | 3.73 | no |
| fall | 5 | 1.09375 | 0.65625 | setup_rising fall_constraint | 356.5 | 356.37 | 0.13 | 17.82 | no |
| fall | 5 | 1.09375 | 0.71875 | hold_rising rise_constraint | -72.0 | -75.12 | 3.13 | 3.60 | yes |
| fall | 5 | 1.09375 | 0.71875 | setup_rising fall_constraint | 374.0 | 373.87 | 0.13 | 18.70 | no |
| fall | 5 | 1.09375 | 0.8125 | hold_rising rise_constraint | -76.0 | -73.62 | 2.38 | 3.80 | no |
| fall | 5 | 1.09375 | 0.8125 | setup_rising fall_constraint | 399.5 | 399.00 | 0.50 | 19.98 | no |
| fall | 5 | 1.09375 | 0.9375 | hold_rising rise_constraint | -77.0 | -71.50 | 5.50 | 3.85 | yes |
| fall | 5 | 1.09375 | 0.9375 | setup_rising fall_constraint | 431.5 | 431.25 | 0.25 | 21.57 | no |
| fall | 5 | 1.09375 | 1.0625 | hold_rising rise_constraint | -70.5 | -70.88 | 0.37 | 3.53 | no |
| fall | 5 | 1.09375 | 1.0625 | setup_rising fall_constraint | 462.0 | 462.12 | 0.12 | 23.10 | no |
| fall | 5 | 1.09375 | 1.1875 | hold_rising rise_constraint | -73.5 | -68.88 | 4.63 | 3.68 | yes |
| fall | 5 | 1.09375 | 1.1875 | setup_rising fall_constraint | 491.5 | 491.75 | 0.25 | 24.58 | no |
| fall | 5 | 1.09375 | 1.375 | hold_rising rise_constraint | -63.5 | -65.12 | 1.62 | 3.18 | no |
| fall | 5 | 1.09375 | 1.375 | setup_rising fall_constraint | 534.0 | 533.75 | 0.25 | 26.70 | no |
| fall | 5 | 1.15625 | 0.0253125 | hold_rising rise_constraint | -2.0 | -5.38 | 3.38 | 3.00 | yes |
| fall | 5 | 1.15625 | 0.0253125 | setup_rising fall_constraint | 157.0 | 157.00 | 0.00 | 7.85 | no |
| fall | 5 | 1.15625 | 0.0559375 | hold_rising rise_constraint | -14.5 | -18.75 | 4.25 | 3.00 | yes |
| fall | 5 | 1.15625 | 0.0559375 | setup_rising fall_constraint | 165.0 | 165.12 | 0.12 | 8.25 | no |
| fall | 5 | 1.15625 | 0.0865625 | hold_rising rise_constraint | -25.0 | -31.13 | 6.13 | 3.00 | yes |
| fall | 5 | 1.15625 | 0.0865625 | setup_rising fall_constraint | 174.0 | 173.88 | 0.12 | 8.70 | no |
| fall | 5 | 1.15625 | 0.117188 | hold_rising rise_constraint | -32.0 | -37.88 | 5.88 | 3.00 | yes |
| fall | 5 | 1.15625 | 0.117188 | setup_rising fall_constraint | 183.0 | 183.38 | 0.38 | 9.15 | no |
| fall | 5 | 1.15625 | 0.147813 | hold_rising rise_constraint | -42.0 | -41.88 | 0.12 | 3.00 | no |
| fall | 5 | 1.15625 | 0.147813 | setup_rising fall_constraint | 193.0 | 193.25 | 0.25 | 9.65 | no |
| fall | 5 | 1.15625 | 0.178437 | hold_rising rise_constraint | -51.5 | -47.50 | 4.00 | 3.00 | yes |
| fall | 5 | 1.15625 | 0.178437 | setup_rising fall_constraint | 203.5 | 203.50 | 0.00 | 10.17 | no |
| fall | 5 | 1.15625 | 0.209062 | hold_rising rise_constraint | -55.5 | -51.87 | 3.63 | 3.00 | yes |
| fall | 5 | 1.15625 | 0.209062 | setup_rising fall_constraint | 214.0 | 214.00 | 0.00 | 10.70 | no |
| fall | 5 | 1.15625 | 0.239687 | hold_rising rise_constraint | -56.5 | -53.50 | 3.00 | 3.00 | yes |
| fall | 5 | 1.15625 | 0.239687 | setup_rising fall_constraint | 224.5 | 224.50 | 0.00 | 11.22 | no |
| fall | 5 | 1.15625 | 0.270313 | hold_rising rise_constraint | -58.0 | -57.00 | 1.00 | 3.00 | no |
| fall | 5 | 1.15625 | 0.270313 | setup_rising fall_constraint | 235.0 | 235.00 | 0.00 | 11.75 | no |
| fall | 5 | 1.15625 | 0.300937 | hold_rising rise_constraint | -60.0 | -59.50 | 0.50 | 3.00 | no |
| fall | 5 | 1.15625 | 0.300937 | setup_rising fall_constraint | 245.5 | 245.50 | 0.00 | 12.27 | no |
| fall | 5 | 1.15625 | 0.331562 | hold_rising rise_constraint | -65.0 | -60.00 | 5.00 | 3.25 | yes |
| fall | 5 | 1.15625 | 0.331562 | setup_rising fall_constraint | 256.0 | 256.00 | 0.00 | 12.80 | no |
| fall | 5 | 1.15625 | 0.362187 | hold_rising rise_constraint | -64.5 | -64.00 | 0.50 | 3.23 | no |
| fall | 5 | 1.15625 | 0.362187 | setup_rising fall_constraint | 266.5 | 266.50 | 0.00 | 13.33 | no |
| fall | 5 | 1.15625 | 0.408125 | hold_rising rise_constraint | -63.5 | -66.25 | 2.75 | 3.18 | yes |
| fall | 5 | 1.15625 | 0.408125 | setup_rising fall_constraint | 282.0 | 282.00 | 0.00 | 14.10 | no |
| fall | 5 | 1.15625 | 0.454062 | hold_rising rise_constraint | -71.0 | -66.62 | 4.38 | 3.55 | yes |
| fall | 5 | 1.15625 | 0.454062 | setup_rising fall_constraint | 297.0 | 297.12 | 0.12 | 14.85 | no |
| fall | 5 | 1.15625 | 0.484687 | hold_rising rise_constraint | -71.5 | -67.25 | 4.25 | 3.58 | yes |
| fall | 5 | 1.15625 | 0.484687 | setup_rising fall_constraint | 307.0 | 306.87 | 0.13 | 15.35 | no |
| fall | 5 | 1.15625 | 0.5625 | hold_rising rise_constraint | -73.5 | -68.50 | 5.00 | 3.68 | yes |
| fall | 5 | 1.15625 | 0.5625 | setup_rising fall_constraint | 330.5 | 330.25 | 0.25 | 16.52 | no |
| fall | 5 | 1.15625 | 0.65625 | hold_rising rise_constraint | -71.5 | -70.75 | 0.75 | 3.58 | no |
| fall | 5 | 1.15625 | 0.65625 | setup_rising fall_constraint | 358.0 | 357.75 | 0.25 | 17.90 | no |
| fall | 5 | 1.15625 | 0.71875 | hold_rising rise_constraint | -69.0 | -72.38 | 3.38 | 3.45 | yes |
| fall | 5 | 1.15625 | 0.71875 | setup_rising fall_constraint | 375.5 | 375.25 | 0.25 | 18.78 | no |
| fall | 5 | 1.15625 | 0.8125 | hold_rising rise_constraint | -73.5 | -73.00 | 0.50 | 3.68 | no |
| fall | 5 | 1.15625 | 0.8125 | setup_rising fall_constraint | 400.5 | 400.25 | 0.25 | 20.03 | no |
| fall | 5 | 1.15625 | 0.9375 | hold_rising rise_constraint | -74.5 | -70.75 | 3.75 | 3.73 | yes |
| fall | 5 | 1.15625 | 0.9375 | setup_rising fall_constraint | 433.0 | 432.50 | 0.50 | 21.65 | no |
| fall | 5 | 1.15625 | 1.0625 | hold_rising rise_constraint | -67.5 | -70.00 | 2.50 | 3.38 | no |
| fall | 5 | 1.15625 | 1.0625 | setup_rising fall_constraint | 463.5 | 463.37 | 0.13 | 23.18 | no |
| fall | 5 | 1.15625 | 1.1875 | hold_rising rise_constraint | -71.0 | -70.00 | 1.00 | 3.55 | no |
| fall | 5 | 1.15625 | 1.1875 | setup_rising fall_constraint | 493.0 | 493.00 | 0.00 | 24.65 | no |
| fall | 5 | 1.15625 | 1.375 | hold_rising rise_constraint | -68.0 | -64.50 | 3.50 | 3.40 | yes |
| fall | 5 | 1.15625 | 1.375 | setup_rising fall_constraint | 535.5 | 535.12 | 0.38 | 26.77 | no |
| fall | 5 | 1.21875 | 0.0253125 | hold_rising rise_constraint | -1.5 | -4.88 | 3.38 | 3.00 | yes |
| fall | 5 | 1.21875 | 0.0253125 | setup_rising fall_constraint | 158.5 | 158.50 | 0.00 | 7.92 | no |
| fall | 5 | 1.21875 | 0.0559375 | hold_rising rise_constraint | -14.0 | -18.38 | 4.38 | 3.00 | yes |
| fall | 5 | 1.21875 | 0.0559375 | setup_rising fall_constraint | 166.5 | 166.62 | 0.12 | 8.32 | no |
| fall | 5 | 1.21875 | 0.0865625 | hold_rising rise_constraint | -24.0 | -28.25 | 4.25 | 3.00 | yes |
| fall | 5 | 1.21875 | 0.0865625 | setup_rising fall_constraint | 175.5 | 175.25 | 0.25 | 8.78 | no |
| fall | 5 | 1.21875 | 0.117188 | hold_rising rise_constraint | -31.0 | -34.75 | 3.75 | 3.00 | yes |
| fall | 5 | 1.21875 | 0.117188 | setup_rising fall_constraint | 184.5 | 184.75 | 0.25 | 9.23 | no |
| fall | 5 | 1.21875 | 0.147813 | hold_rising rise_constraint | -41.0 | -40.88 | 0.12 | 3.00 | no |
| fall | 5 | 1.21875 | 0.147813 | setup_rising fall_constraint | 194.5 | 194.75 | 0.25 | 9.73 | no |
| fall | 5 | 1.21875 | 0.178437 | hold_rising rise_constraint | -41.5 | -46.50 | 5.00 | 3.00 | yes |
| fall | 5 | 1.21875 | 0.178437 | setup_rising fall_constraint | 205.0 | 205.00 | 0.00 | 10.25 | no |
| fall | 5 | 1.21875 | 0.209062 | hold_rising rise_constraint | -45.0 | -50.75 | 5.75 | 3.00 | yes |
| fall | 5 | 1.21875 | 0.209062 | setup_rising fall_constraint | 215.5 | 215.50 | 0.00 | 10.78 | no |
| fall | 5 | 1.21875 | 0.239687 | hold_rising rise_constraint | -55.5 | -52.25 | 3.25 | 3.00 | yes |
| fall | 5 | 1.21875 | 0.239687 | setup_rising fall_constraint | 226.0 | 226.00 | 0.00 | 11.30 | no |
| fall | 5 | 1.21875 | 0.270313 | hold_rising rise_constraint | -56.5 | -55.75 | 0.75 | 3.00 | no |
| fall | 5 | 1.21875 | 0.270313 | setup_rising fall_constraint | 236.5 | 236.50 | 0.00 | 11.83 | no |
| fall | 5 | 1.21875 | 0.300937 | hold_rising rise_constraint | -59.0 | -58.25 | 0.75 | 3.00 | no |
| fall | 5 | 1.21875 | 0.300937 | setup_rising fall_constraint | 247.0 | 247.00 | 0.00 | 12.35 | no |
| fall | 5 | 1.21875 | 0.331562 | hold_rising rise_constraint | -64.0 | -58.75 | 5.25 | 3.20 | yes |
| fall | 5 | 1.21875 | 0.331562 | setup_rising fall_constraint | 257.5 | 257.50 | 0.00 | 12.88 | no |
| fall | 5 | 1.21875 | 0.362187 | hold_rising rise_constraint | -63.0 | -62.75 | 0.25 | 3.15 | no |
| fall | 5 | 1.21875 | 0.362187 | setup_rising fall_constraint | 268.0 | 268.00 | 0.00 | 13.40 | no |
| fall | 5 | 1.21875 | 0.408125 | hold_rising rise_constraint | -62.0 | -64.87 | 2.87 | 3.10 | yes |
| fall | 5 | 1.21875 | 0.408125 | setup_rising fall_constraint | 283.5 | 283.50 | 0.00 | 14.18 | no |
| fall | 5 | 1.21875 | 0.454062 | hold_rising rise_constraint | -70.0 | -65.12 | 4.88 | 3.50 | yes |
| fall | 5 | 1.21875 | 0.454062 | setup_rising fall_constraint | 298.5 | 298.50 | 0.00 | 14.92 | no |
| fall | 5 | 1.21875 | 0.484687 | hold_rising rise_constraint | -70.5 | -65.63 | 4.87 | 3.53 | yes |
| fall | 5 | 1.21875 | 0.484687 | setup_rising fall_constraint | 308.5 | 308.25 | 0.25 | 15.42 | no |
| fall | 5 | 1.21875 | 0.5625 | hold_rising rise_constraint | -72.0 | -66.87 | 5.13 | 3.60 | yes |
| fall | 5 | 1.21875 | 0.5625 | setup_rising fall_constraint | 332.0 | 331.75 | 0.25 | 16.60 | no |
| fall | 5 | 1.21875 | 0.65625 | hold_rising rise_constraint | -70.0 | -69.25 | 0.75 | 3.50 | no |
| fall | 5 | 1.21875 | 0.65625 | setup_rising fall_constraint | 359.5 | 359.25 | 0.25 | 17.98 | no |
| fall | 5 | 1.21875 | 0.71875 | hold_rising rise_constraint | -67.0 | -71.00 | 4.00 | 3.35 | yes |
| fall | 5 | 1.21875 | 0.71875 | setup_rising fall_constraint | 376.5 | 376.75 | 0.25 | 18.82 | no |
| fall | 5 | 1.21875 | 0.8125 | hold_rising rise_constraint | -72.0 | -71.62 | 0.37 | 3.60 | no |
| fall | 5 | 1.21875 | 0.8125 | setup_rising fall_constraint | 402.0 | 401.75 | 0.25 | 20.10 | no |
| fall | 5 | 1.21875 | 0.9375 | hold_rising rise_constraint | -73.5 | -69.25 | 4.25 | 3.68 | yes |
| fall | 5 | 1.21875 | 0.9375 | setup_rising fall_constraint | 434.0 | 434.00 | 0.00 | 21.70 | no |
| fall | 5 | 1.21875 | 1.0625 | hold_rising rise_constraint | -66.0 | -68.63 | 2.63 | 3.30 | no |
| fall | 5 | 1.21875 | 1.0625 | setup_rising fall_constraint | 465.0 | 464.75 | 0.25 | 23.25 | no |
| fall | 5 | 1.21875 | 1.1875 | hold_rising rise_constraint | -70.0 | -68.75 | 1.25 | 3.50 | no |
| fall | 5 | 1.21875 | 1.1875 | setup_rising fall_constraint | 494.5 | 494.25 | 0.25 | 24.73 | no |
| fall | 5 | 1.21875 | 1.375 | hold_rising rise_constraint | -67.5 | -63.25 | 4.25 | 3.38 | yes |
| fall | 5 | 1.21875 | 1.375 | setup_rising fall_constraint | 537.0 | 536.50 | 0.50 | 26.85 | no |
| fall | 5 | 1.28125 | 0.0253125 | hold_rising rise_constraint | -2.5 | -3.75 | 1.25 | 3.00 | no |
| fall | 5 | 1.28125 | 0.0253125 | setup_rising fall_constraint | 160.0 | 160.25 | 0.25 | 8.00 | no |
| fall | 5 | 1.28125 | 0.0559375 | hold_rising rise_constraint | -15.0 | -17.25 | 2.25 | 3.00 | no |
| fall | 5 | 1.28125 | 0.0559375 | setup_rising fall_constraint | 168.0 | 168.38 | 0.38 | 8.40 | no |
| fall | 5 | 1.28125 | 0.0865625 | hold_rising rise_constraint | -25.0 | -24.62 | 0.38 | 3.00 | no |
| fall | 5 | 1.28125 | 0.0865625 | setup_rising fall_constraint | 177.0 | 177.00 | 0.00 | 8.85 | no |
| fall | 5 | 1.28125 | 0.117188 | hold_rising rise_constraint | -31.5 | -33.38 | 1.88 | 3.00 | no |
| fall | 5 | 1.28125 | 0.117188 | setup_rising fall_constraint | 186.5 | 186.38 | 0.12 | 9.33 | no |
| fall | 5 | 1.28125 | 0.147813 | hold_rising rise_constraint | -41.5 | -39.37 | 2.13 | 3.00 | no |
| fall | 5 | 1.28125 | 0.147813 | setup_rising fall_constraint | 196.0 | 196.25 | 0.25 | 9.80 | no |
| fall | 5 | 1.28125 | 0.178437 | hold_rising rise_constraint | -42.0 | -42.37 | 0.37 | 3.00 | no |
| fall | 5 | 1.28125 | 0.178437 | setup_rising fall_constraint | 206.5 | 206.50 | 0.00 | 10.33 | no |
| fall | 5 | 1.28125 | 0.209062 | hold_rising rise_constraint | -45.5 | -46.50 | 1.00 | 3.00 | no |
| fall | 5 | 1.28125 | 0.209062 | setup_rising fall_constraint | 217.0 | 217.00 | 0.00 | 10.85 | no |
| fall | 5 | 1.28125 | 0.239687 | hold_rising rise_constraint | -46.5 | -50.25 | 3.75 | 3.00 | yes |
| fall | 5 | 1.28125 | 0.239687 | setup_rising fall_constraint | 227.5 | 227.50 | 0.00 | 11.38 | no |
| fall | 5 | 1.28125 | 0.270313 | hold_rising rise_constraint | -57.0 | -53.63 | 3.37 | 3.00 | yes |
| fall | 5 | 1.28125 | 0.270313 | setup_rising fall_constraint | 238.0 | 238.00 | 0.00 | 11.90 | no |
| fall | 5 | 1.28125 | 0.300937 | hold_rising rise_constraint | -59.5 | -56.12 | 3.38 | 3.00 | yes |
| fall | 5 | 1.28125 | 0.300937 | setup_rising fall_constraint | 248.5 | 248.62 | 0.12 | 12.43 | no |
| fall | 5 | 1.28125 | 0.331562 | hold_rising rise_constraint | -54.5 | -59.00 | 4.50 | 3.00 | yes |
| fall | 5 | 1.28125 | 0.331562 | setup_rising fall_constraint | 259.0 | 259.25 | 0.25 | 12.95 | no |
| fall | 5 | 1.28125 | 0.362187 | hold_rising rise_constraint | -63.5 | -60.50 | 3.00 | 3.18 | yes |
| fall | 5 | 1.28125 | 0.362187 | setup_rising fall_constraint | 269.5 | 269.62 | 0.12 | 13.48 | no |
| fall | 5 | 1.28125 | 0.408125 | hold_rising rise_constraint | -62.0 | -62.50 | 0.50 | 3.10 | no |
| fall | 5 | 1.28125 | 0.408125 | setup_rising fall_constraint | 285.0 | 285.00 | 0.00 | 14.25 | no |
| fall | 5 | 1.28125 | 0.454062 | hold_rising rise_constraint | -60.5 | -65.25 | 4.75 | 3.03 | yes |
| fall | 5 | 1.28125 | 0.454062 | setup_rising fall_constraint | 300.0 | 300.12 | 0.12 | 15.00 | no |
| fall | 5 | 1.28125 | 0.484687 | hold_rising rise_constraint | -61.0 | -65.75 | 4.75 | 3.05 | yes |
| fall | 5 | 1.28125 | 0.484687 | setup_rising fall_constraint | 310.0 | 309.87 | 0.13 | 15.50 | no |
| fall | 5 | 1.28125 | 0.5625 | hold_rising rise_constraint | -72.5 | -66.87 | 5.63 | 3.62 | yes |
| fall | 5 | 1.28125 | 0.5625 | setup_rising fall_constraint | 333.5 | 333.37 | 0.13 | 16.68 | no |
| fall | 5 | 1.28125 | 0.65625 | hold_rising rise_constraint | -70.0 | -69.25 | 0.75 | 3.50 | no |
| fall | 5 | 1.28125 | 0.65625 | setup_rising fall_constraint | 361.0 | 360.87 | 0.13 | 18.05 | no |
| fall | 5 | 1.28125 | 0.71875 | hold_rising rise_constraint | -67.0 | -71.00 | 4.00 | 3.35 | yes |
| fall | 5 | 1.28125 | 0.71875 | setup_rising fall_constraint | 378.5 | 378.25 | 0.25 | 18.93 | no |
| fall | 5 | 1.28125 | 0.8125 | hold_rising rise_constraint | -72.0 | -69.50 | 2.50 | 3.60 | no |
| fall | 5 | 1.28125 | 0.8125 | setup_rising fall_constraint | 403.5 | 403.38 | 0.12 | 20.18 | no |
| fall | 5 | 1.28125 | 0.9375 | hold_rising rise_constraint | -73.5 | -67.12 | 6.38 | 3.68 | yes |
| fall | 5 | 1.28125 | 0.9375 | setup_rising fall_constraint | 436.0 | 435.75 | 0.25 | 21.80 | no |
| fall | 5 | 1.28125 | 1.0625 | hold_rising rise_constraint | -66.0 | -68.75 | 2.75 | 3.30 | yes |
| fall | 5 | 1.28125 | 1.0625 | setup_rising fall_constraint | 466.5 | 466.50 | 0.00 | 23.32 | no |
| fall | 5 | 1.28125 | 1.1875 | hold_rising rise_constraint | -70.0 | -66.62 | 3.38 | 3.50 | yes |
| fall | 5 | 1.28125 | 1.1875 | setup_rising fall_constraint | 496.0 | 496.00 | 0.00 | 24.80 | no |
| fall | 5 | 1.28125 | 1.375 | hold_rising rise_constraint | -59.0 | -61.13 | 2.13 | 3.00 | no |
| fall | 5 | 1.28125 | 1.375 | setup_rising fall_constraint | 538.5 | 538.12 | 0.38 | 26.93 | no |
| fall | 5 | 1.34375 | 0.0253125 | hold_rising rise_constraint | -5.0 | -1.63 | 3.37 | 3.00 | yes |
| fall | 5 | 1.34375 | 0.0253125 | setup_rising fall_constraint | 162.0 | 162.00 | 0.00 | 8.10 | no |
| fall | 5 | 1.34375 | 0.0559375 | hold_rising rise_constraint | -17.5 | -15.12 | 2.38 | 3.00 | no |
| fall | 5 | 1.34375 | 0.0559375 | setup_rising fall_constraint | 170.0 | 170.12 | 0.12 | 8.50 | no |
| fall | 5 | 1.34375 | 0.0865625 | hold_rising rise_constraint | -27.5 | -24.88 | 2.62 | 3.00 | yes |
| fall | 5 | 1.34375 | 0.0865625 | setup_rising fall_constraint | 178.5 | 178.88 | 0.38 | 8.93 | no |
| fall | 5 | 1.34375 | 0.117188 | hold_rising rise_constraint | -34.0 | -33.38 | 0.62 | 3.00 | no |
| fall | 5 | 1.34375 | 0.117188 | setup_rising fall_constraint | 188.0 | 188.38 | 0.38 | 9.40 | no |
| fall | 5 | 1.34375 | 0.147813 | hold_rising rise_constraint | -34.0 | -39.25 | 5.25 | 3.00 | yes |
| fall | 5 | 1.34375 | 0.147813 | setup_rising fall_constraint | 198.5 | 198.50 | 0.00 | 9.93 | no |
| fall | 5 | 1.34375 | 0.178437 | hold_rising rise_constraint | -44.0 | -42.12 | 1.88 | 3.00 | no |
| fall | 5 | 1.34375 | 0.178437 | setup_rising fall_constraint | 209.0 | 209.00 | 0.00 | 10.45 | no |
| fall | 5 | 1.34375 | 0.209062 | hold_rising rise_constraint | -47.5 | -46.12 | 1.38 | 3.00 | no |
| fall | 5 | 1.34375 | 0.209062 | setup_rising fall_constraint | 219.0 | 219.25 | 0.25 | 10.95 | no |
| fall | 5 | 1.34375 | 0.239687 | hold_rising rise_constraint | -48.5 | -49.75 | 1.25 | 3.00 | no |
| fall | 5 | 1.34375 | 0.239687 | setup_rising fall_constraint | 229.0 | 229.37 | 0.37 | 11.45 | no |
| fall | 5 | 1.34375 | 0.270313 | hold_rising rise_constraint | -49.0 | -50.63 | 1.63 | 3.00 | no |
| fall | 5 | 1.34375 | 0.270313 | setup_rising fall_constraint | 240.0 | 239.75 | 0.25 | 12.00 | no |
| fall | 5 | 1.34375 | 0.300937 | hold_rising rise_constraint | -51.5 | -53.00 | 1.50 | 3.00 | no |
| fall | 5 | 1.34375 | 0.300937 | setup_rising fall_constraint | 250.5 | 250.37 | 0.13 | 12.53 | no |
| fall | 5 | 1.34375 | 0.331562 | hold_rising rise_constraint | -56.5 | -55.75 | 0.75 | 3.00 | no |
| fall | 5 | 1.34375 | 0.331562 | setup_rising fall_constraint | 261.0 | 261.00 | 0.00 | 13.05 | no |
| fall | 5 | 1.34375 | 0.362187 | hold_rising rise_constraint | -55.5 | -57.25 | 1.75 | 3.00 | no |
| fall | 5 | 1.34375 | 0.362187 | setup_rising fall_constraint | 271.5 | 271.37 | 0.13 | 13.58 | no |
| fall | 5 | 1.34375 | 0.408125 | hold_rising rise_constraint | -64.0 | -59.12 | 4.87 | 3.20 | yes |
| fall | 5 | 1.34375 | 0.408125 | setup_rising fall_constraint | 287.0 | 286.75 | 0.25 | 14.35 | no |
| fall | 5 | 1.34375 | 0.454062 | hold_rising rise_constraint | -62.0 | -61.87 | 0.13 | 3.10 | no |
| fall | 5 | 1.34375 | 0.454062 | setup_rising fall_constraint | 302.0 | 301.87 | 0.13 | 15.10 | no |
| fall | 5 | 1.34375 | 0.484687 | hold_rising rise_constraint | -62.5 | -62.50 | 0.00 | 3.13 | no |
| fall | 5 | 1.34375 | 0.484687 | setup_rising fall_constraint | 311.5 | 311.62 | 0.12 | 15.58 | no |
| fall | 5 | 1.34375 | 0.5625 | hold_rising rise_constraint | -64.5 | -63.50 | 1.00 | 3.23 | no |
| fall | 5 | 1.34375 | 0.5625 | setup_rising fall_constraint | 335.5 | 335.12 | 0.38 | 16.77 | no |
| fall | 5 | 1.34375 | 0.65625 | hold_rising rise_constraint | -72.0 | -65.75 | 6.25 | 3.60 | yes |
| fall | 5 | 1.34375 | 0.65625 | setup_rising fall_constraint | 362.5 | 362.62 | 0.12 | 18.13 | no |
| fall | 5 | 1.34375 | 0.71875 | hold_rising rise_constraint | -68.5 | -67.50 | 1.00 | 3.43 | no |
| fall | 5 | 1.34375 | 0.71875 | setup_rising fall_constraint | 380.0 | 380.00 | 0.00 | 19.00 | no |
| fall | 5 | 1.34375 | 0.8125 | hold_rising rise_constraint | -64.0 | -68.38 | 4.37 | 3.20 | yes |
| fall | 5 | 1.34375 | 0.8125 | setup_rising fall_constraint | 405.5 | 405.12 | 0.38 | 20.28 | no |
| fall | 5 | 1.34375 | 0.9375 | hold_rising rise_constraint | -66.0 | -68.50 | 2.50 | 3.30 | no |
| fall | 5 | 1.34375 | 0.9375 | setup_rising fall_constraint | 437.5 | 437.50 | 0.00 | 21.88 | no |
| fall | 5 | 1.34375 | 1.0625 | hold_rising rise_constraint | -67.5 | -67.88 | 0.37 | 3.38 | no |
| fall | 5 | 1.34375 | 1.0625 | setup_rising fall_constraint | 468.5 | 468.25 | 0.25 | 23.43 | no |
| fall | 5 | 1.34375 | 1.1875 | hold_rising rise_constraint | -62.5 | -63.38 | 0.87 | 3.13 | no |
| fall | 5 | 1.34375 | 1.1875 | setup_rising fall_constraint | 498.0 | 497.88 | 0.13 | 24.90 | no |
| fall | 5 | 1.34375 | 1.375 | hold_rising rise_constraint | -60.5 | -57.88 | 2.62 | 3.03 | yes |
| fall | 5 | 1.34375 | 1.375 | setup_rising fall_constraint | 540.5 | 540.00 | 0.50 | 27.02 | no |
| fall | 5 | 1.40625 | 0.0253125 | hold_rising rise_constraint | 1.0 | 1.62 | 0.62 | 3.00 | no |
| fall | 5 | 1.40625 | 0.0253125 | setup_rising fall_constraint | 164.0 | 164.00 | 0.00 | 8.20 | no |
| fall | 5 | 1.40625 | 0.0559375 | hold_rising rise_constraint | -12.0 | -11.75 | 0.25 | 3.00 | no |
| fall | 5 | 1.40625 | 0.0559375 | setup_rising fall_constraint | 172.0 | 172.00 | 0.00 | 8.60 | no |
| fall | 5 | 1.40625 | 0.0865625 | hold_rising rise_constraint | -22.0 | -23.88 | 1.88 | 3.00 | no |
| fall | 5 | 1.40625 | 0.0865625 | setup_rising fall_constraint | 180.5 | 180.62 | 0.13 | 9.03 | no |
| fall | 5 | 1.40625 | 0.117188 | hold_rising rise_constraint | -28.0 | -29.75 | 1.75 | 3.00 | no |
| fall | 5 | 1.40625 | 0.117188 | setup_rising fall_constraint | 190.5 | 190.88 | 0.38 | 9.53 | no |
| fall | 5 | 1.40625 | 0.147813 | hold_rising rise_constraint | -38.0 | -35.50 | 2.50 | 3.00 | yes |
| fall | 5 | 1.40625 | 0.147813 | setup_rising fall_constraint | 202.0 | 202.00 | 0.00 | 10.10 | no |
| fall | 5 | 1.40625 | 0.178437 | hold_rising rise_constraint | -37.5 | -40.75 | 3.25 | 3.00 | yes |
| fall | 5 | 1.40625 | 0.178437 | setup_rising fall_constraint | 213.0 | 212.75 | 0.25 | 10.65 | no |
| fall | 5 | 1.40625 | 0.209062 | hold_rising rise_constraint | -41.0 | -44.62 | 3.62 | 3.00 | yes |
| fall | 5 | 1.40625 | 0.209062 | setup_rising fall_constraint | 223.0 | 222.75 | 0.25 | 11.15 | no |
| fall | 5 | 1.40625 | 0.239687 | hold_rising rise_constraint | -52.0 | -48.25 | 3.75 | 3.00 | yes |
| fall | 5 | 1.40625 | 0.239687 | setup_rising fall_constraint | 232.0 | 232.25 | 0.25 | 11.60 | no |
| fall | 5 | 1.40625 | 0.270313 | hold_rising rise_constraint | -52.5 | -49.00 | 3.50 | 3.00 | yes |
| fall | 5 | 1.40625 | 0.270313 | setup_rising fall_constraint | 241.5 | 242.00 | 0.50 | 12.08 | no |
| fall | 5 | 1.40625 | 0.300937 | hold_rising rise_constraint | -54.5 | -51.25 | 3.25 | 3.00 | yes |
| fall | 5 | 1.40625 | 0.300937 | setup_rising fall_constraint | 252.5 | 252.25 | 0.25 | 12.63 | no |
| fall | 5 | 1.40625 | 0.331562 | hold_rising rise_constraint | -49.5 | -54.00 | 4.50 | 3.00 | yes |
| fall | 5 | 1.40625 | 0.331562 | setup_rising fall_constraint | 263.0 | 262.75 | 0.25 | 13.15 | no |
| fall | 5 | 1.40625 | 0.362187 | hold_rising rise_constraint | -58.5 | -55.50 | 3.00 | 3.00 | yes |
| fall | 5 | 1.40625 | 0.362187 | setup_rising fall_constraint | 273.5 | 273.25 | 0.25 | 13.68 | no |
| fall | 5 | 1.40625 | 0.408125 | hold_rising rise_constraint | -57.0 | -57.25 | 0.25 | 3.00 | no |
| fall | 5 | 1.40625 | 0.408125 | setup_rising fall_constraint | 288.5 | 288.62 | 0.12 | 14.42 | no |
| fall | 5 | 1.40625 | 0.454062 | hold_rising rise_constraint | -55.0 | -59.87 | 4.87 | 3.00 | yes |
| fall | 5 | 1.40625 | 0.454062 | setup_rising fall_constraint | 303.5 | 303.62 | 0.12 | 15.17 | no |
| fall | 5 | 1.40625 | 0.484687 | hold_rising rise_constraint | -66.0 | -60.50 | 5.50 | 3.30 | yes |
| fall | 5 | 1.40625 | 0.484687 | setup_rising fall_constraint | 313.5 | 313.37 | 0.13 | 15.68 | no |
| fall | 5 | 1.40625 | 0.5625 | hold_rising rise_constraint | -67.5 | -61.62 | 5.88 | 3.38 | yes |
| fall | 5 | 1.40625 | 0.5625 | setup_rising fall_constraint | 337.0 | 336.88 | 0.12 | 16.85 | no |
| fall | 5 | 1.40625 | 0.65625 | hold_rising rise_constraint | -65.0 | -64.00 | 1.00 | 3.25 | no |
| fall | 5 | 1.40625 | 0.65625 | setup_rising fall_constraint | 364.5 | 364.38 | 0.12 | 18.23 | no |
| fall | 5 | 1.40625 | 0.71875 | hold_rising rise_constraint | -61.5 | -65.75 | 4.25 | 3.07 | yes |
| fall | 5 | 1.40625 | 0.71875 | setup_rising fall_constraint | 382.0 | 381.88 | 0.12 | 19.10 | no |
| fall | 5 | 1.40625 | 0.8125 | hold_rising rise_constraint | -67.0 | -66.38 | 0.62 | 3.35 | no |
| fall | 5 | 1.40625 | 0.8125 | setup_rising fall_constraint | 407.0 | 407.00 | 0.00 | 20.35 | no |
| fall | 5 | 1.40625 | 0.9375 | hold_rising rise_constraint | -69.0 | -66.38 | 2.62 | 3.45 | no |
| fall | 5 | 1.40625 | 0.9375 | setup_rising fall_constraint | 439.5 | 439.25 | 0.25 | 21.98 | no |
| fall | 5 | 1.40625 | 1.0625 | hold_rising rise_constraint | -60.0 | -63.38 | 3.38 | 3.00 | yes |
| fall | 5 | 1.40625 | 1.0625 | setup_rising fall_constraint | 470.0 | 470.00 | 0.00 | 23.50 | no |
| fall | 5 | 1.40625 | 1.1875 | hold_rising rise_constraint | -65.5 | -58.75 | 6.75 | 3.27 | yes |
| fall | 5 | 1.40625 | 1.1875 | setup_rising fall_constraint | 500.0 | 499.62 | 0.38 | 25.00 | no |
| fall | 5 | 1.40625 | 1.375 | hold_rising rise_constraint | -53.5 | -55.75 | 2.25 | 3.00 | no |
| fall | 5 | 1.40625 | 1.375 | setup_rising fall_constraint | 542.5 | 541.88 | 0.63 | 27.13 | no |
| fall | 5 | 1.46875 | 0.0253125 | hold_rising rise_constraint | 5.0 | 1.12 | 3.88 | 3.00 | yes |
| fall | 5 | 1.46875 | 0.0253125 | setup_rising fall_constraint | 166.0 | 166.00 | 0.00 | 8.30 | no |
| fall | 5 | 1.46875 | 0.0559375 | hold_rising rise_constraint | -7.5 | -9.75 | 2.25 | 3.00 | no |
| fall | 5 | 1.46875 | 0.0559375 | setup_rising fall_constraint | 174.0 | 174.12 | 0.13 | 8.70 | no |
| fall | 5 | 1.46875 | 0.0865625 | hold_rising rise_constraint | -17.0 | -19.13 | 2.13 | 3.00 | no |
| fall | 5 | 1.46875 | 0.0865625 | setup_rising fall_constraint | 182.5 | 183.12 | 0.63 | 9.12 | no |
| fall | 5 | 1.46875 | 0.117188 | hold_rising rise_constraint | -23.0 | -27.38 | 4.38 | 3.00 | yes |
| fall | 5 | 1.46875 | 0.117188 | setup_rising fall_constraint | 194.5 | 194.13 | 0.37 | 9.73 | no |
| fall | 5 | 1.46875 | 0.147813 | hold_rising rise_constraint | -33.0 | -33.13 | 0.13 | 3.00 | no |
| fall | 5 | 1.46875 | 0.147813 | setup_rising fall_constraint | 206.0 | 205.88 | 0.12 | 10.30 | no |
| fall | 5 | 1.46875 | 0.178437 | hold_rising rise_constraint | -32.5 | -35.75 | 3.25 | 3.00 | yes |
| fall | 5 | 1.46875 | 0.178437 | setup_rising fall_constraint | 217.0 | 216.75 | 0.25 | 10.85 | no |
| fall | 5 | 1.46875 | 0.209062 | hold_rising rise_constraint | -46.5 | -39.50 | 7.00 | 3.00 | yes |
| fall | 5 | 1.46875 | 0.209062 | setup_rising fall_constraint | 226.5 | 226.75 | 0.25 | 11.33 | no |
| fall | 5 | 1.46875 | 0.239687 | hold_rising rise_constraint | -47.0 | -45.50 | 1.50 | 3.00 | no |
| fall | 5 | 1.46875 | 0.239687 | setup_rising fall_constraint | 236.0 | 236.00 | 0.00 | 11.80 | no |
| fall | 5 | 1.46875 | 0.270313 | hold_rising rise_constraint | -47.0 | -48.88 | 1.88 | 3.00 | no |
| fall | 5 | 1.46875 | 0.270313 | setup_rising fall_constraint | 245.0 | 245.00 | 0.00 | 12.25 | no |
| fall | 5 | 1.46875 | 0.300937 | hold_rising rise_constraint | -49.5 | -51.12 | 1.62 | 3.00 | no |
| fall | 5 | 1.46875 | 0.300937 | setup_rising fall_constraint | 254.5 | 254.50 | 0.00 | 12.72 | no |
| fall | 5 | 1.46875 | 0.331562 | hold_rising rise_constraint | -54.5 | -53.62 | 0.88 | 3.00 | no |
| fall | 5 | 1.46875 | 0.331562 | setup_rising fall_constraint | 265.0 | 264.75 | 0.25 | 13.25 | no |
| fall | 5 | 1.46875 | 0.362187 | hold_rising rise_constraint | -53.0 | -52.50 | 0.50 | 3.00 | no |
| fall | 5 | 1.46875 | 0.362187 | setup_rising fall_constraint | 275.5 | 275.25 | 0.25 | 13.77 | no |
| fall | 5 | 1.46875 | 0.408125 | hold_rising rise_constraint | -51.0 | -54.25 | 3.25 | 3.00 | yes |
| fall | 5 | 1.46875 | 0.408125 | setup_rising fall_constraint | 290.5 | 290.62 | 0.13 | 14.53 | no |
| fall | 5 | 1.46875 | 0.454062 | hold_rising rise_constraint | -60.0 | -59.25 | 0.75 | 3.00 | no |
| fall | 5 | 1.46875 | 0.454062 | setup_rising fall_constraint | 305.5 | 305.62 | 0.12 | 15.28 | no |
| fall | 5 | 1.46875 | 0.484687 | hold_rising rise_constraint | -60.5 | -59.75 | 0.75 | 3.03 | no |
| fall | 5 | 1.46875 | 0.484687 | setup_rising fall_constraint | 315.5 | 315.25 | 0.25 | 15.78 | no |
| fall | 5 | 1.46875 | 0.5625 | hold_rising rise_constraint | -62.0 | -60.88 | 1.12 | 3.10 | no |
| fall | 5 | 1.46875 | 0.5625 | setup_rising fall_constraint | 339.0 | 338.75 | 0.25 | 16.95 | no |
| fall | 5 | 1.46875 | 0.65625 | hold_rising rise_constraint | -59.0 | -63.25 | 4.25 | 3.00 | yes |
| fall | 5 | 1.46875 | 0.65625 | setup_rising fall_constraint | 366.5 | 366.38 | 0.12 | 18.32 | no |
| fall | 5 | 1.46875 | 0.71875 | hold_rising rise_constraint | -66.0 | -65.12 | 0.88 | 3.30 | no |
| fall | 5 | 1.46875 | 0.71875 | setup_rising fall_constraint | 384.0 | 383.88 | 0.13 | 19.20 | no |
| fall | 5 | 1.46875 | 0.8125 | hold_rising rise_constraint | -61.0 | -63.12 | 2.13 | 3.05 | no |
| fall | 5 | 1.46875 | 0.8125 | setup_rising fall_constraint | 409.0 | 409.00 | 0.00 | 20.45 | no |
| fall | 5 | 1.46875 | 0.9375 | hold_rising rise_constraint | -63.0 | -60.50 | 2.50 | 3.15 | no |
| fall | 5 | 1.46875 | 0.9375 | setup_rising fall_constraint | 441.5 | 441.25 | 0.25 | 22.07 | no |
| fall | 5 | 1.46875 | 1.0625 | hold_rising rise_constraint | -65.0 | -60.25 | 4.75 | 3.25 | yes |
| fall | 5 | 1.46875 | 1.0625 | setup_rising fall_constraint | 472.0 | 472.00 | 0.00 | 23.60 | no |
| fall | 5 | 1.46875 | 1.1875 | hold_rising rise_constraint | -59.5 | -58.25 | 1.25 | 3.00 | no |
| fall | 5 | 1.46875 | 1.1875 | setup_rising fall_constraint | 502.0 | 501.62 | 0.38 | 25.10 | no |
| fall | 5 | 1.46875 | 1.375 | hold_rising rise_constraint | -58.0 | -55.12 | 2.88 | 3.00 | yes |
| fall | 5 | 1.46875 | 1.375 | setup_rising fall_constraint | 544.5 | 543.88 | 0.62 | 27.23 | no |
| rise | 1 | 0.255 | 0.255 | hold_rising fall_constraint | -156.0 | -146.75 | 9.25 | 7.80 | yes |
| rise | 1 | 0.255 | 0.255 | setup_rising rise_constraint | 215.5 | 230.12 | 14.62 | 10.78 | yes |
| rise | 1 | 0.255 | 1 | hold_rising fall_constraint | -317.0 | -316.50 | 0.50 | 15.85 | no |
| rise | 1 | 0.255 | 1 | setup_rising rise_constraint | 323.5 | 325.12 | 1.62 | 16.17 | no |
| rise | 1 | 1 | 0.255 | hold_rising fall_constraint | -121.0 | -128.00 | 7.00 | 6.05 | yes |
| rise | 1 | 1 | 0.255 | setup_rising rise_constraint | 225.5 | 228.12 | 2.63 | 11.28 | no |
| rise | 1 | 1 | 1 | hold_rising fall_constraint | -345.5 | -322.12 | 23.37 | 17.27 | yes |
| rise | 1 | 1 | 1 | setup_rising rise_constraint | 344.5 | 335.75 | 8.75 | 17.23 | no |
| rise | 2 | 0.1325 | 0.1325 | hold_rising fall_constraint | -120.5 | -118.75 | 1.75 | 6.02 | no |
| rise | 2 | 0.1325 | 0.1325 | setup_rising rise_constraint | 214.5 | 215.88 | 1.38 | 10.72 | no |
| rise | 2 | 0.1325 | 0.3775 | hold_rising fall_constraint | -193.5 | -196.00 | 2.50 | 9.68 | no |
| rise | 2 | 0.1325 | 0.3775 | setup_rising rise_constraint | 231.0 | 251.25 | 20.25 | 11.55 | yes |
| rise | 2 | 0.1325 | 0.75 | hold_rising fall_constraint | -272.0 | -275.38 | 3.38 | 13.60 | no |
| rise | 2 | 0.1325 | 0.75 | setup_rising rise_constraint | 298.5 | 302.75 | 4.25 | 14.92 | no |
| rise | 2 | 0.1325 | 1.25 | hold_rising fall_constraint | -358.5 | -363.00 | 4.50 | 17.93 | no |
| rise | 2 | 0.1325 | 1.25 | setup_rising rise_constraint | 352.5 | 359.88 | 7.38 | 17.62 | no |
| rise | 2 | 0.3775 | 0.1325 | hold_rising fall_constraint | -100.0 | -102.88 | 2.87 | 5.00 | no |
| rise | 2 | 0.3775 | 0.1325 | setup_rising rise_constraint | 198.5 | 190.88 | 7.62 | 9.93 | no |
| rise | 2 | 0.3775 | 0.3775 | hold_rising fall_constraint | -187.5 | -182.38 | 5.12 | 9.38 | no |
| rise | 2 | 0.3775 | 0.3775 | setup_rising rise_constraint | 229.5 | 232.87 | 3.38 | 11.47 | no |
| rise | 2 | 0.3775 | 0.75 | hold_rising fall_constraint | -274.5 | -270.12 | 4.37 | 13.72 | no |
| rise | 2 | 0.3775 | 0.75 | setup_rising rise_constraint | 293.5 | 289.75 | 3.75 | 14.68 | no |
| rise | 2 | 0.3775 | 1.25 | hold_rising fall_constraint | -361.0 | -360.50 | 0.50 | 18.05 | no |
| rise | 2 | 0.3775 | 1.25 | setup_rising rise_constraint | 345.5 | 344.50 | 1.00 | 17.27 | no |
| rise | 2 | 0.75 | 0.1325 | hold_rising fall_constraint | -80.5 | -88.00 | 7.50 | 4.02 | yes |
| rise | 2 | 0.75 | 0.1325 | setup_rising rise_constraint | 192.0 | 190.75 | 1.25 | 9.60 | no |
| rise | 2 | 0.75 | 0.3775 | hold_rising fall_constraint | -171.0 | -170.00 | 1.00 | 8.55 | no |
| rise | 2 | 0.75 | 0.3775 | setup_rising rise_constraint | 243.5 | 242.12 | 1.38 | 12.17 | no |
| rise | 2 | 0.75 | 0.75 | hold_rising fall_constraint | -282.5 | -273.62 | 8.88 | 14.13 | no |
| rise | 2 | 0.75 | 0.75 | setup_rising rise_constraint | 305.0 | 301.75 | 3.25 | 15.25 | no |
| rise | 2 | 0.75 | 1.25 | hold_rising fall_constraint | -377.0 | -375.88 | 1.12 | 18.85 | no |
| rise | 2 | 0.75 | 1.25 | setup_rising rise_constraint | 355.0 | 354.38 | 0.62 | 17.75 | no |
| rise | 2 | 1.25 | 0.1325 | hold_rising fall_constraint | -72.0 | -77.50 | 5.50 | 3.60 | yes |
| rise | 2 | 1.25 | 0.1325 | setup_rising rise_constraint | 199.5 | 206.38 | 6.88 | 9.97 | no |
| rise | 2 | 1.25 | 0.3775 | hold_rising fall_constraint | -163.5 | -160.75 | 2.75 | 8.18 | no |
| rise | 2 | 1.25 | 0.3775 | setup_rising rise_constraint | 271.5 | 268.13 | 3.37 | 13.58 | no |
| rise | 2 | 1.25 | 0.75 | hold_rising fall_constraint | -279.0 | -276.12 | 2.88 | 13.95 | no |
| rise | 2 | 1.25 | 0.75 | setup_rising rise_constraint | 331.0 | 327.00 | 4.00 | 16.55 | no |
| rise | 2 | 1.25 | 1.25 | hold_rising fall_constraint | -406.0 | -396.50 | 9.50 | 20.30 | no |
| rise | 2 | 1.25 | 1.25 | setup_rising rise_constraint | 379.0 | 377.62 | 1.37 | 18.95 | no |
| rise | 3 | 0.07125 | 0.07125 | hold_rising fall_constraint | -97.5 | -99.88 | 2.38 | 4.88 | no |
| rise | 3 | 0.07125 | 0.07125 | setup_rising rise_constraint | 214.5 | 215.38 | 0.88 | 10.72 | no |
| rise | 3 | 0.07125 | 0.19375 | hold_rising fall_constraint | -145.0 | -146.50 | 1.50 | 7.25 | no |
| rise | 3 | 0.07125 | 0.19375 | setup_rising rise_constraint | 230.0 | 235.25 | 5.25 | 11.50 | no |
| rise | 3 | 0.07125 | 0.3775 | hold_rising fall_constraint | -196.0 | -197.25 | 1.25 | 9.80 | no |
| rise | 3 | 0.07125 | 0.3775 | setup_rising rise_constraint | 240.0 | 254.88 | 14.88 | 12.00 | yes |
| rise | 3 | 0.07125 | 0.75 | hold_rising fall_constraint | -275.0 | -275.50 | 0.50 | 13.75 | no |
| rise | 3 | 0.07125 | 0.75 | setup_rising rise_constraint | 306.0 | 305.12 | 0.87 | 15.30 | no |
| rise | 3 | 0.07125 | 1.25 | hold_rising fall_constraint | -361.0 | -363.12 | 2.13 | 18.05 | no |
| rise | 3 | 0.07125 | 1.25 | setup_rising rise_constraint | 361.0 | 362.88 | 1.88 | 18.05 | no |
| rise | 3 | 0.19375 | 0.07125 | hold_rising fall_constraint | -94.0 | -91.88 | 2.13 | 4.70 | no |
| rise | 3 | 0.19375 | 0.07125 | setup_rising rise_constraint | 199.5 | 195.37 | 4.12 | 9.97 | no |
| rise | 3 | 0.19375 | 0.19375 | hold_rising fall_constraint | -141.0 | -137.50 | 3.50 | 7.05 | no |
| rise | 3 | 0.19375 | 0.19375 | setup_rising rise_constraint | 215.0 | 215.12 | 0.12 | 10.75 | no |
| rise | 3 | 0.19375 | 0.3775 | hold_rising fall_constraint | -192.5 | -190.00 | 2.50 | 9.62 | no |
| rise | 3 | 0.19375 | 0.3775 | setup_rising rise_constraint | 228.5 | 237.88 | 9.38 | 11.43 | yes |
| rise | 3 | 0.19375 | 0.75 | hold_rising fall_constraint | -271.5 | -269.38 | 2.12 | 13.58 | no |
| rise | 3 | 0.19375 | 0.75 | setup_rising rise_constraint | 295.0 | 290.62 | 4.37 | 14.75 | no |
| rise | 3 | 0.19375 | 1.25 | hold_rising fall_constraint | -357.5 | -357.12 | 0.38 | 17.88 | no |
| rise | 3 | 0.19375 | 1.25 | setup_rising rise_constraint | 348.5 | 347.00 | 1.50 | 17.43 | no |
| rise | 3 | 0.3775 | 0.07125 | hold_rising fall_constraint | -78.5 | -81.25 | 2.75 | 3.93 | no |
| rise | 3 | 0.3775 | 0.07125 | setup_rising rise_constraint | 189.0 | 185.38 | 3.63 | 9.45 | no |
| rise | 3 | 0.3775 | 0.19375 | hold_rising fall_constraint | -121.0 | -123.12 | 2.13 | 6.05 | no |
| rise | 3 | 0.3775 | 0.19375 | setup_rising rise_constraint | 204.5 | 205.00 | 0.50 | 10.23 | no |
| rise | 3 | 0.3775 | 0.3775 | hold_rising fall_constraint | -187.5 | -182.38 | 5.12 | 9.38 | no |
| rise | 3 | 0.3775 | 0.3775 | setup_rising rise_constraint | 229.5 | 232.87 | 3.38 | 11.47 | no |
| rise | 3 | 0.3775 | 0.75 | hold_rising fall_constraint | -274.5 | -270.12 | 4.37 | 13.72 | no |
| rise | 3 | 0.3775 | 0.75 | setup_rising rise_constraint | 293.5 | 289.75 | 3.75 | 14.68 | no |
| rise | 3 | 0.3775 | 1.25 | hold_rising fall_constraint | -361.0 | -360.50 | 0.50 | 18.05 | no |
| rise | 3 | 0.3775 | 1.25 | setup_rising rise_constraint | 345.5 | 344.50 | 1.00 | 17.27 | no |
| rise | 3 | 0.625 | 0.07125 | hold_rising fall_constraint | -64.5 | -67.87 | 3.37 | 3.23 | yes |
| rise | 3 | 0.625 | 0.07125 | setup_rising rise_constraint | 183.5 | 179.25 | 4.25 | 9.18 | no |
| rise | 3 | 0.625 | 0.19375 | hold_rising fall_constraint | -105.0 | -107.38 | 2.38 | 5.25 | no |
| rise | 3 | 0.625 | 0.19375 | setup_rising rise_constraint | 198.5 | 201.13 | 2.63 | 9.93 | no |
| rise | 3 | 0.625 | 0.3775 | hold_rising fall_constraint | -173.5 | -171.75 | 1.75 | 8.68 | no |
| rise | 3 | 0.625 | 0.3775 | setup_rising rise_constraint | 238.0 | 235.75 | 2.25 | 11.90 | no |
| rise | 3 | 0.625 | 0.75 | hold_rising fall_constraint | -284.0 | -271.62 | 12.38 | 14.20 | yes |
| rise | 3 | 0.625 | 0.75 | setup_rising rise_constraint | 300.0 | 295.75 | 4.25 | 15.00 | no |
| rise | 3 | 0.625 | 1.25 | hold_rising fall_constraint | -370.5 | -369.75 | 0.75 | 18.53 | no |
| rise | 3 | 0.625 | 1.25 | setup_rising rise_constraint | 351.0 | 348.88 | 2.12 | 17.55 | no |
| rise | 3 | 0.875 | 0.07125 | hold_rising fall_constraint | -59.5 | -61.50 | 2.00 | 3.00 | no |
| rise | 3 | 0.875 | 0.07125 | setup_rising rise_constraint | 183.5 | 178.88 | 4.62 | 9.18 | no |
| rise | 3 | 0.875 | 0.19375 | hold_rising fall_constraint | -98.5 | -101.00 | 2.50 | 4.92 | no |
| rise | 3 | 0.875 | 0.19375 | setup_rising rise_constraint | 199.5 | 206.00 | 6.50 | 9.97 | no |
| rise | 3 | 0.875 | 0.3775 | hold_rising fall_constraint | -167.5 | -165.75 | 1.75 | 8.38 | no |
| rise | 3 | 0.875 | 0.3775 | setup_rising rise_constraint | 250.0 | 246.38 | 3.63 | 12.50 | no |
| rise | 3 | 0.875 | 0.75 | hold_rising fall_constraint | -282.0 | -274.25 | 7.75 | 14.10 | no |
| rise | 3 | 0.875 | 0.75 | setup_rising rise_constraint | 310.5 | 306.25 | 4.25 | 15.53 | no |
| rise | 3 | 0.875 | 1.25 | hold_rising fall_constraint | -383.5 | -381.62 | 1.87 | 19.18 | no |
| rise | 3 | 0.875 | 1.25 | setup_rising rise_constraint | 360.0 | 358.25 | 1.75 | 18.00 | no |
| rise | 3 | 1.25 | 0.07125 | hold_rising fall_constraint | -56.0 | -55.87 | 0.13 | 3.00 | no |
| rise | 3 | 1.25 | 0.07125 | setup_rising rise_constraint | 190.0 | 188.25 | 1.75 | 9.50 | no |
| rise | 3 | 1.25 | 0.19375 | hold_rising fall_constraint | -93.5 | -94.62 | 1.12 | 4.67 | no |
| rise | 3 | 1.25 | 0.19375 | setup_rising rise_constraint | 221.0 | 222.88 | 1.88 | 11.05 | no |
| rise | 3 | 1.25 | 0.3775 | hold_rising fall_constraint | -163.5 | -160.75 | 2.75 | 8.18 | no |
| rise | 3 | 1.25 | 0.3775 | setup_rising rise_constraint | 271.5 | 268.13 | 3.37 | 13.58 | no |
| rise | 3 | 1.25 | 0.75 | hold_rising fall_constraint | -279.0 | -276.12 | 2.88 | 13.95 | no |
| rise | 3 | 1.25 | 0.75 | setup_rising rise_constraint | 331.0 | 327.00 | 4.00 | 16.55 | no |
| rise | 3 | 1.25 | 1.25 | hold_rising fall_constraint | -406.0 | -396.50 | 9.50 | 20.30 | no |
| rise | 3 | 1.25 | 1.25 | setup_rising rise_constraint | 379.0 | 377.62 | 1.37 | 18.95 | no |
| rise | 4 | 0.07125 | 0.040625 | hold_rising fall_constraint | -83.5 | -87.00 | 3.50 | 4.18 | yes |
| rise | 4 | 0.07125 | 0.040625 | setup_rising rise_constraint | 207.0 | 210.75 | 3.75 | 10.35 | no |
| rise | 4 | 0.07125 | 0.101875 | hold_rising fall_constraint | -111.0 | -113.62 | 2.63 | 5.55 | no |
| rise | 4 | 0.07125 | 0.101875 | setup_rising rise_constraint | 219.5 | 224.87 | 5.37 | 10.97 | no |
| rise | 4 | 0.07125 | 0.19375 | hold_rising fall_constraint | -145.0 | -146.50 | 1.50 | 7.25 | no |
| rise | 4 | 0.07125 | 0.19375 | setup_rising rise_constraint | 230.0 | 235.25 | 5.25 | 11.50 | no |
| rise | 4 | 0.07125 | 0.31625 | hold_rising fall_constraint | -180.5 | -183.00 | 2.50 | 9.03 | no |
| rise | 4 | 0.07125 | 0.31625 | setup_rising rise_constraint | 238.0 | 243.50 | 5.50 | 11.90 | no |
| rise | 4 | 0.07125 | 0.43875 | hold_rising fall_constraint | -210.5 | -213.75 | 3.25 | 10.53 | no |
| rise | 4 | 0.07125 | 0.43875 | setup_rising rise_constraint | 251.5 | 257.38 | 5.87 | 12.58 | no |
| rise | 4 | 0.07125 | 0.625 | hold_rising fall_constraint | -251.0 | -253.12 | 2.12 | 12.55 | no |
| rise | 4 | 0.07125 | 0.625 | setup_rising rise_constraint | 286.5 | 289.62 | 3.13 | 14.32 | no |
| rise | 4 | 0.07125 | 0.875 | hold_rising fall_constraint | -298.0 | -300.62 | 2.62 | 14.90 | no |
| rise | 4 | 0.07125 | 0.875 | setup_rising rise_constraint | 322.5 | 326.00 | 3.50 | 16.12 | no |
| rise | 4 | 0.07125 | 1.25 | hold_rising fall_constraint | -361.0 | -363.12 | 2.13 | 18.05 | no |
| rise | 4 | 0.07125 | 1.25 | setup_rising rise_constraint | 361.0 | 362.88 | 1.88 | 18.05 | no |
| rise | 4 | 0.19375 | 0.040625 | hold_rising fall_constraint | -79.5 | -80.50 | 1.00 | 3.98 | no |
| rise | 4 | 0.19375 | 0.040625 | setup_rising rise_constraint | 192.0 | 190.75 | 1.25 | 9.60 | no |
| rise | 4 | 0.19375 | 0.101875 | hold_rising fall_constraint | -107.5 | -105.38 | 2.13 | 5.38 | no |
| rise | 4 | 0.19375 | 0.101875 | setup_rising rise_constraint | 204.5 | 204.88 | 0.38 | 10.23 | no |
| rise | 4 | 0.19375 | 0.19375 | hold_rising fall_constraint | -141.0 | -137.50 | 3.50 | 7.05 | no |
| rise | 4 | 0.19375 | 0.19375 | setup_rising rise_constraint | 215.0 | 215.12 | 0.12 | 10.75 | no |
| rise | 4 | 0.19375 | 0.31625 | hold_rising fall_constraint | -177.0 | -175.75 | 1.25 | 8.85 | no |
| rise | 4 | 0.19375 | 0.31625 | setup_rising rise_constraint | 223.0 | 225.00 | 2.00 | 11.15 | no |
| rise | 4 | 0.19375 | 0.43875 | hold_rising fall_constraint | -207.0 | -207.50 | 0.50 | 10.35 | no |
| rise | 4 | 0.19375 | 0.43875 | setup_rising rise_constraint | 242.0 | 242.12 | 0.12 | 12.10 | no |
| rise | 4 | 0.19375 | 0.625 | hold_rising fall_constraint | -247.5 | -246.88 | 0.62 | 12.38 | no |
| rise | 4 | 0.19375 | 0.625 | setup_rising rise_constraint | 276.5 | 275.50 | 1.00 | 13.82 | no |
| rise | 4 | 0.19375 | 0.875 | hold_rising fall_constraint | -294.5 | -294.50 | 0.00 | 14.73 | no |
| rise | 4 | 0.19375 | 0.875 | setup_rising rise_constraint | 311.0 | 311.12 | 0.12 | 15.55 | no |
| rise | 4 | 0.19375 | 1.25 | hold_rising fall_constraint | -357.5 | -357.12 | 0.38 | 17.88 | no |
| rise | 4 | 0.19375 | 1.25 | setup_rising rise_constraint | 348.5 | 347.00 | 1.50 | 17.43 | no |
| rise | 4 | 0.3775 | 0.040625 | hold_rising fall_constraint | -70.0 | -71.75 | 1.75 | 3.50 | no |
| rise | 4 | 0.3775 | 0.040625 | setup_rising rise_constraint | 182.0 | 180.75 | 1.25 | 9.10 | no |
| rise | 4 | 0.3775 | 0.101875 | hold_rising fall_constraint | -89.0 | -92.00 | 3.00 | 4.45 | no |
| rise | 4 | 0.3775 | 0.101875 | setup_rising rise_constraint | 194.5 | 194.88 | 0.38 | 9.73 | no |
| rise | 4 | 0.3775 | 0.19375 | hold_rising fall_constraint | -121.0 | -123.12 | 2.13 | 6.05 | no |
| rise | 4 | 0.3775 | 0.19375 | setup_rising rise_constraint | 204.5 | 205.00 | 0.50 | 10.23 | no |
| rise | 4 | 0.3775 | 0.31625 | hold_rising fall_constraint | -166.5 | -165.50 | 1.00 | 8.32 | no |
| rise | 4 | 0.3775 | 0.31625 | setup_rising rise_constraint | 215.0 | 220.37 | 5.37 | 10.75 | no |
| rise | 4 | 0.3775 | 0.43875 | hold_rising fall_constraint | -207.0 | -203.12 | 3.87 | 10.35 | no |
| rise | 4 | 0.3775 | 0.43875 | setup_rising rise_constraint | 242.5 | 242.75 | 0.25 | 12.12 | no |
| rise | 4 | 0.3775 | 0.625 | hold_rising fall_constraint | -250.5 | -247.75 | 2.75 | 12.53 | no |
| rise | 4 | 0.3775 | 0.625 | setup_rising rise_constraint | 275.5 | 275.00 | 0.50 | 13.77 | no |
| rise | 4 | 0.3775 | 0.875 | hold_rising fall_constraint | -297.5 | -297.88 | 0.38 | 14.88 | no |
| rise | 4 | 0.3775 | 0.875 | setup_rising rise_constraint | 309.5 | 309.50 | 0.00 | 15.47 | no |
| rise | 4 | 0.3775 | 1.25 | hold_rising fall_constraint | -361.0 | -360.50 | 0.50 | 18.05 | no |
| rise | 4 | 0.3775 | 1.25 | setup_rising rise_constraint | 345.5 | 344.50 | 1.00 | 17.27 | no |
| rise | 4 | 0.625 | 0.040625 | hold_rising fall_constraint | -56.5 | -58.75 | 2.25 | 3.00 | no |
| rise | 4 | 0.625 | 0.040625 | setup_rising rise_constraint | 176.0 | 174.75 | 1.25 | 8.80 | no |
| rise | 4 | 0.625 | 0.101875 | hold_rising fall_constraint | -74.5 | -76.12 | 1.62 | 3.73 | no |
| rise | 4 | 0.625 | 0.101875 | setup_rising rise_constraint | 188.5 | 188.75 | 0.25 | 9.43 | no |
| rise | 4 | 0.625 | 0.19375 | hold_rising fall_constraint | -105.0 | -107.38 | 2.38 | 5.25 | no |
| rise | 4 | 0.625 | 0.19375 | setup_rising rise_constraint | 198.5 | 201.13 | 2.63 | 9.93 | no |
| rise | 4 | 0.625 | 0.31625 | hold_rising fall_constraint | -151.0 | -152.38 | 1.38 | 7.55 | no |
| rise | 4 | 0.625 | 0.31625 | setup_rising rise_constraint | 224.0 | 223.62 | 0.38 | 11.20 | no |
| rise | 4 | 0.625 | 0.43875 | hold_rising fall_constraint | -194.5 | -194.62 | 0.12 | 9.73 | no |
| rise | 4 | 0.625 | 0.43875 | setup_rising rise_constraint | 250.5 | 250.37 | 0.13 | 12.53 | no |
| rise | 4 | 0.625 | 0.625 | hold_rising fall_constraint | -251.0 | -247.38 | 3.63 | 12.55 | no |
| rise | 4 | 0.625 | 0.625 | setup_rising rise_constraint | 282.5 | 281.50 | 1.00 | 14.13 | no |
| rise | 4 | 0.625 | 0.875 | hold_rising fall_constraint | -307.0 | -305.00 | 2.00 | 15.35 | no |
| rise | 4 | 0.625 | 0.875 | setup_rising rise_constraint | 315.5 | 314.75 | 0.75 | 15.78 | no |
| rise | 4 | 0.625 | 1.25 | hold_rising fall_constraint | -370.5 | -369.75 | 0.75 | 18.53 | no |
| rise | 4 | 0.625 | 1.25 | setup_rising rise_constraint | 351.0 | 348.88 | 2.12 | 17.55 | no |
| rise | 4 | 0.875 | 0.040625 | hold_rising fall_constraint | -51.5 | -51.88 | 0.38 | 3.00 | no |
| rise | 4 | 0.875 | 0.040625 | setup_rising rise_constraint | 176.0 | 174.38 | 1.62 | 8.80 | no |
| rise | 4 | 0.875 | 0.101875 | hold_rising fall_constraint | -69.5 | -69.12 | 0.37 | 3.47 | no |
| rise | 4 | 0.875 | 0.101875 | setup_rising rise_constraint | 188.5 | 188.50 | 0.00 | 9.43 | no |
| rise | 4 | 0.875 | 0.19375 | hold_rising fall_constraint | -98.5 | -101.00 | 2.50 | 4.92 | no |
| rise | 4 | 0.875 | 0.19375 | setup_rising rise_constraint | 199.5 | 206.00 | 6.50 | 9.97 | no |
| rise | 4 | 0.875 | 0.31625 | hold_rising fall_constraint | -144.0 | -146.25 | 2.25 | 7.20 | no |
| rise | 4 | 0.875 | 0.31625 | setup_rising rise_constraint | 236.0 | 234.50 | 1.50 | 11.80 | no |
| rise | 4 | 0.875 | 0.43875 | hold_rising fall_constraint | -189.5 | -188.75 | 0.75 | 9.47 | no |
| rise | 4 | 0.875 | 0.43875 | setup_rising rise_constraint | 262.0 | 261.88 | 0.12 | 13.10 | no |
| rise | 4 | 0.875 | 0.625 | hold_rising fall_constraint | -246.0 | -244.75 | 1.25 | 12.30 | no |
| rise | 4 | 0.875 | 0.625 | setup_rising rise_constraint | 293.5 | 292.38 | 1.12 | 14.68 | no |
| rise | 4 | 0.875 | 0.875 | hold_rising fall_constraint | -314.5 | -310.75 | 3.75 | 15.72 | no |
| rise | 4 | 0.875 | 0.875 | setup_rising rise_constraint | 325.5 | 324.88 | 0.63 | 16.27 | no |
| rise | 4 | 0.875 | 1.25 | hold_rising fall_constraint | -383.5 | -381.62 | 1.87 | 19.18 | no |
| rise | 4 | 0.875 | 1.25 | setup_rising rise_constraint | 360.0 | 358.25 | 1.75 | 18.00 | no |
| rise | 4 | 1.25 | 0.040625 | hold_rising fall_constraint | -47.0 | -46.88 | 0.12 | 3.00 | no |
| rise | 4 | 1.25 | 0.040625 | setup_rising rise_constraint | 182.5 | 181.38 | 1.12 | 9.12 | no |
| rise | 4 | 1.25 | 0.101875 | hold_rising fall_constraint | -62.0 | -64.00 | 2.00 | 3.10 | no |
| rise | 4 | 1.25 | 0.101875 | setup_rising rise_constraint | 195.0 | 197.88 | 2.88 | 9.75 | no |
| rise | 4 | 1.25 | 0.19375 | hold_rising fall_constraint | -93.5 | -94.62 | 1.12 | 4.67 | no |
| rise | 4 | 1.25 | 0.19375 | setup_rising rise_constraint | 221.0 | 222.88 | 1.88 | 11.05 | no |
| rise | 4 | 1.25 | 0.31625 | hold_rising fall_constraint | -138.0 | -140.38 | 2.38 | 6.90 | no |
| rise | 4 | 1.25 | 0.31625 | setup_rising rise_constraint | 257.5 | 256.50 | 1.00 | 12.88 | no |
| rise | 4 | 1.25 | 0.43875 | hold_rising fall_constraint | -186.0 | -184.88 | 1.13 | 9.30 | no |
| rise | 4 | 1.25 | 0.43875 | setup_rising rise_constraint | 283.5 | 283.62 | 0.12 | 14.18 | no |
| rise | 4 | 1.25 | 0.625 | hold_rising fall_constraint | -244.5 | -243.25 | 1.25 | 12.22 | no |
| rise | 4 | 1.25 | 0.625 | setup_rising rise_constraint | 314.0 | 313.38 | 0.62 | 15.70 | no |
| rise | 4 | 1.25 | 0.875 | hold_rising fall_constraint | -313.0 | -314.12 | 1.12 | 15.65 | no |
| rise | 4 | 1.25 | 0.875 | setup_rising rise_constraint | 345.5 | 345.13 | 0.37 | 17.27 | no |
| rise | 4 | 1.25 | 1.25 | hold_rising fall_constraint | -406.0 | -396.50 | 9.50 | 20.30 | no |
| rise | 4 | 1.25 | 1.25 | setup_rising rise_constraint | 379.0 | 377.62 | 1.37 | 18.95 | no |
| rise | 5 | 0.040625 | 0.040625 | hold_rising fall_constraint | -86.5 | -88.50 | 2.00 | 4.33 | no |
| rise | 5 | 0.040625 | 0.040625 | setup_rising rise_constraint | 215.5 | 215.25 | 0.25 | 10.78 | no |
| rise | 5 | 0.040625 | 0.101875 | hold_rising fall_constraint | -114.0 | -115.00 | 1.00 | 5.70 | no |
| rise | 5 | 0.040625 | 0.101875 | setup_rising rise_constraint | 228.0 | 229.50 | 1.50 | 11.40 | no |
| rise | 5 | 0.040625 | 0.19375 | hold_rising fall_constraint | -148.0 | -147.88 | 0.13 | 7.40 | no |
| rise | 5 | 0.040625 | 0.19375 | setup_rising rise_constraint | 238.5 | 239.88 | 1.38 | 11.93 | no |
| rise | 5 | 0.040625 | 0.31625 | hold_rising fall_constraint | -183.5 | -184.38 | 0.88 | 9.18 | no |
| rise | 5 | 0.040625 | 0.31625 | setup_rising rise_constraint | 246.5 | 248.00 | 1.50 | 12.32 | no |
| rise | 5 | 0.040625 | 0.43875 | hold_rising fall_constraint | -213.5 | -215.00 | 1.50 | 10.67 | no |
| rise | 5 | 0.040625 | 0.43875 | setup_rising rise_constraint | 257.5 | 261.38 | 3.87 | 12.88 | no |
| rise | 5 | 0.040625 | 0.625 | hold_rising fall_constraint | -254.0 | -254.50 | 0.50 | 12.70 | no |
| rise | 5 | 0.040625 | 0.625 | setup_rising rise_constraint | 293.5 | 293.25 | 0.25 | 14.68 | no |
| rise | 5 | 0.040625 | 0.875 | hold_rising fall_constraint | -301.0 | -302.13 | 1.13 | 15.05 | no |
| rise | 5 | 0.040625 | 0.875 | setup_rising rise_constraint | 329.5 | 329.87 | 0.37 | 16.48 | no |
| rise | 5 | 0.040625 | 1.25 | hold_rising fall_constraint | -364.0 | -364.50 | 0.50 | 18.20 | no |
| rise | 5 | 0.040625 | 1.25 | setup_rising rise_constraint | 368.0 | 367.00 | 1.00 | 18.40 | no |
| rise | 5 | 0.101875 | 0.040625 | hold_rising fall_constraint | -81.5 | -82.25 | 0.75 | 4.08 | no |
| rise | 5 | 0.101875 | 0.040625 | setup_rising rise_constraint | 202.0 | 200.50 | 1.50 | 10.10 | no |
| rise | 5 | 0.101875 | 0.101875 | hold_rising fall_constraint | -109.5 | -108.88 | 0.62 | 5.47 | no |
| rise | 5 | 0.101875 | 0.101875 | setup_rising rise_constraint | 214.5 | 214.62 | 0.12 | 10.72 | no |
| rise | 5 | 0.101875 | 0.19375 | hold_rising fall_constraint | -143.0 | -141.88 | 1.13 | 7.15 | no |
| rise | 5 | 0.101875 | 0.19375 | setup_rising rise_constraint | 225.0 | 224.88 | 0.13 | 11.25 | no |
| rise | 5 | 0.101875 | 0.31625 | hold_rising fall_constraint | -178.5 | -178.38 | 0.13 | 8.93 | no |
| rise | 5 | 0.101875 | 0.31625 | setup_rising rise_constraint | 233.0 | 233.00 | 0.00 | 11.65 | no |
| rise | 5 | 0.101875 | 0.43875 | hold_rising fall_constraint | -209.0 | -209.00 | 0.00 | 10.45 | no |
| rise | 5 | 0.101875 | 0.43875 | setup_rising rise_constraint | 247.5 | 248.00 | 0.50 | 12.38 | no |
| rise | 5 | 0.101875 | 0.625 | hold_rising fall_constraint | -249.0 | -248.37 | 0.63 | 12.45 | no |
| rise | 5 | 0.101875 | 0.625 | setup_rising rise_constraint | 282.5 | 281.38 | 1.13 | 14.13 | no |
| rise | 5 | 0.101875 | 0.875 | hold_rising fall_constraint | -296.0 | -296.00 | 0.00 | 14.80 | no |
| rise | 5 | 0.101875 | 0.875 | setup_rising rise_constraint | 318.0 | 317.62 | 0.38 | 15.90 | no |
| rise | 5 | 0.101875 | 1.25 | hold_rising fall_constraint | -359.5 | -358.62 | 0.88 | 17.98 | no |
| rise | 5 | 0.101875 | 1.25 | setup_rising rise_constraint | 356.0 | 354.12 | 1.88 | 17.80 | no |
| rise | 5 | 0.19375 | 0.040625 | hold_rising fall_constraint | -79.5 | -80.50 | 1.00 | 3.98 | no |
| rise | 5 | 0.19375 | 0.040625 | setup_rising rise_constraint | 192.0 | 190.75 | 1.25 | 9.60 | no |
| rise | 5 | 0.19375 | 0.101875 | hold_rising fall_constraint | -107.5 | -105.38 | 2.13 | 5.38 | no |
| rise | 5 | 0.19375 | 0.101875 | setup_rising rise_constraint | 204.5 | 204.88 | 0.38 | 10.23 | no |
| rise | 5 | 0.19375 | 0.19375 | hold_rising fall_constraint | -141.0 | -137.50 | 3.50 | 7.05 | no |
| rise | 5 | 0.19375 | 0.19375 | setup_rising rise_constraint | 215.0 | 215.12 | 0.12 | 10.75 | no |
| rise | 5 | 0.19375 | 0.31625 | hold_rising fall_constraint | -177.0 | -175.75 | 1.25 | 8.85 | no |
| rise | 5 | 0.19375 | 0.31625 | setup_rising rise_constraint | 223.0 | 225.00 | 2.00 | 11.15 | no |
| rise | 5 | 0.19375 | 0.43875 | hold_rising fall_constraint | -207.0 | -207.50 | 0.50 | 10.35 | no |
| rise | 5 | 0.19375 | 0.43875 | setup_rising rise_constraint | 242.0 | 242.12 | 0.12 | 12.10 | no |
| rise | 5 | 0.19375 | 0.625 | hold_rising fall_constraint | -247.5 | -246.88 | 0.62 | 12.38 | no |
| rise | 5 | 0.19375 | 0.625 | setup_rising rise_constraint | 276.5 | 275.50 | 1.00 | 13.82 | no |
| rise | 5 | 0.19375 | 0.875 | hold_rising fall_constraint | -294.5 | -294.50 | 0.00 | 14.73 | no |
| rise | 5 | 0.19375 | 0.875 | setup_rising rise_constraint | 311.0 | 311.12 | 0.12 | 15.55 | no |
| rise | 5 | 0.19375 | 1.25 | hold_rising fall_constraint | -357.5 | -357.12 | 0.38 | 17.88 | no |
| rise | 5 | 0.19375 | 1.25 | setup_rising rise_constraint | 348.5 | 347.00 | 1.50 | 17.43 | no |
| rise | 5 | 0.3775 | 0.040625 | hold_rising fall_constraint | -70.0 | -71.75 | 1.75 | 3.50 | no |
| rise | 5 | 0.3775 | 0.040625 | setup_rising rise_constraint | 182.0 | 180.75 | 1.25 | 9.10 | no |
| rise | 5 | 0.3775 | 0.101875 | hold_rising fall_constraint | -89.0 | -92.00 | 3.00 | 4.45 | no |
| rise | 5 | 0.3775 | 0.101875 | setup_rising rise_constraint | 194.5 | 194.88 | 0.38 | 9.73 | no |
| rise | 5 | 0.3775 | 0.19375 | hold_rising fall_constraint | -121.0 | -123.12 | 2.13 | 6.05 | no |
| rise | 5 | 0.3775 | 0.19375 | setup_rising rise_constraint | 204.5 | 205.00 | 0.50 | 10.23 | no |
| rise | 5 | 0.3775 | 0.31625 | hold_rising fall_constraint | -166.5 | -165.50 | 1.00 | 8.32 | no |
| rise | 5 | 0.3775 | 0.31625 | setup_rising rise_constraint | 215.0 | 220.37 | 5.37 | 10.75 | no |
| rise | 5 | 0.3775 | 0.43875 | hold_rising fall_constraint | -207.0 | -203.12 | 3.87 | 10.35 | no |
| rise | 5 | 0.3775 | 0.43875 | setup_rising rise_constraint | 242.5 | 242.75 | 0.25 | 12.12 | no |
| rise | 5 | 0.3775 | 0.625 | hold_rising fall_constraint | -250.5 | -247.75 | 2.75 | 12.53 | no |
| rise | 5 | 0.3775 | 0.625 | setup_rising rise_constraint | 275.5 | 275.00 | 0.50 | 13.77 | no |
| rise | 5 | 0.3775 | 0.875 | hold_rising fall_constraint | -297.5 | -297.88 | 0.38 | 14.88 | no |
| rise | 5 | 0.3775 | 0.875 | setup_rising rise_constraint | 309.5 | 309.50 | 0.00 | 15.47 | no |
| rise | 5 | 0.3775 | 1.25 | hold_rising fall_constraint | -361.0 | -360.50 | 0.50 | 18.05 | no |
| rise | 5 | 0.3775 | 1.25 | setup_rising rise_constraint | 345.5 | 344.50 | 1.00 | 17.27 | no |
| rise | 5 | 0.625 | 0.040625 | hold_rising fall_constraint | -56.5 | -58.75 | 2.25 | 3.00 | no |
| rise | 5 | 0.625 | 0.040625 | setup_rising rise_constraint | 176.0 | 174.75 | 1.25 | 8.80 | no |
| rise | 5 | 0.625 | 0.101875 | hold_rising fall_constraint | -74.5 | -76.12 | 1.62 | 3.73 | no |
| rise | 5 | 0.625 | 0.101875 | setup_rising rise_constraint | 188.5 | 188.75 | 0.25 | 9.43 | no |
| rise | 5 | 0.625 | 0.19375 | hold_rising fall_constraint | -105.0 | -107.38 | 2.38 | 5.25 | no |
| rise | 5 | 0.625 | 0.19375 | setup_rising rise_constraint | 198.5 | 201.13 | 2.63 | 9.93 | no |
| rise | 5 | 0.625 | 0.31625 | hold_rising fall_constraint | -151.0 | -152.38 | 1.38 | 7.55 | no |
| rise | 5 | 0.625 | 0.31625 | setup_rising rise_constraint | 224.0 | 223.62 | 0.38 | 11.20 | no |
| rise | 5 | 0.625 | 0.43875 | hold_rising fall_constraint | -194.5 | -194.62 | 0.12 | 9.73 | no |
| rise | 5 | 0.625 | 0.43875 | setup_rising rise_constraint | 250.5 | 250.37 | 0.13 | 12.53 | no |
| rise | 5 | 0.625 | 0.625 | hold_rising fall_constraint | -251.0 | -247.38 | 3.63 | 12.55 | no |
| rise | 5 | 0.625 | 0.625 | setup_rising rise_constraint | 282.5 | 281.50 | 1.00 | 14.13 | no |
| rise | 5 | 0.625 | 0.875 | hold_rising fall_constraint | -307.0 | -305.00 | 2.00 | 15.35 | no |
| rise | 5 | 0.625 | 0.875 | setup_rising rise_constraint | 315.5 | 314.75 | 0.75 | 15.78 | no |
| rise | 5 | 0.625 | 1.25 | hold_rising fall_constraint | -370.5 | -369.75 | 0.75 | 18.53 | no |
| rise | 5 | 0.625 | 1.25 | setup_rising rise_constraint | 351.0 | 348.88 | 2.12 | 17.55 | no |
| rise | 5 | 0.875 | 0.040625 | hold_rising fall_constraint | -51.5 | -51.88 | 0.38 | 3.00 | no |
| rise | 5 | 0.875 | 0.040625 | setup_rising rise_constraint | 176.0 | 174.38 | 1.62 | 8.80 | no |
| rise | 5 | 0.875 | 0.101875 | hold_rising fall_constraint | -69.5 | -69.12 | 0.37 | 3.47 | no |
| rise | 5 | 0.875 | 0.101875 | setup_rising rise_constraint | 188.5 | 188.50 | 0.00 | 9.43 | no |
| rise | 5 | 0.875 | 0.19375 | hold_rising fall_constraint | -98.5 | -101.00 | 2.50 | 4.92 | no |
| rise | 5 | 0.875 | 0.19375 | setup_rising rise_constraint | 199.5 | 206.00 | 6.50 | 9.97 | no |
| rise | 5 | 0.875 | 0.31625 | hold_rising fall_constraint | -144.0 | -146.25 | 2.25 | 7.20 | no |
| rise | 5 | 0.875 | 0.31625 | setup_rising rise_constraint | 236.0 | 234.50 | 1.50 | 11.80 | no |
| rise | 5 | 0.875 | 0.43875 | hold_rising fall_constraint | -189.5 | -188.75 | 0.75 | 9.47 | no |
| rise | 5 | 0.875 | 0.43875 | setup_rising rise_constraint | 262.0 | 261.88 | 0.12 | 13.10 | no |
| rise | 5 | 0.875 | 0.625 | hold_rising fall_constraint | -246.0 | -244.75 | 1.25 | 12.30 | no |
| rise | 5 | 0.875 | 0.625 | setup_rising rise_constraint | 293.5 | 292.38 | 1.12 | 14.68 | no |
| rise | 5 | 0.875 | 0.875 | hold_rising fall_constraint | -314.5 | -310.75 | 3.75 | 15.72 | no |
| rise | 5 | 0.875 | 0.875 | setup_rising rise_constraint | 325.5 | 324.88 | 0.63 | 16.27 | no |
| rise | 5 | 0.875 | 1.25 | hold_rising fall_constraint | -383.5 | -381.62 | 1.87 | 19.18 | no |
| rise | 5 | 0.875 | 1.25 | setup_rising rise_constraint | 360.0 | 358.25 | 1.75 | 18.00 | no |
| rise | 5 | 1.25 | 0.040625 | hold_rising fall_constraint | -47.0 | -46.88 | 0.12 | 3.00 | no |
| rise | 5 | 1.25 | 0.040625 | setup_rising rise_constraint | 182.5 | 181.38 | 1.12 | 9.12 | no |
| rise | 5 | 1.25 | 0.101875 | hold_rising fall_constraint | -62.0 | -64.00 | 2.00 | 3.10 | no |
| rise | 5 | 1.25 | 0.101875 | setup_rising rise_constraint | 195.0 | 197.88 | 2.88 | 9.75 | no |
| rise | 5 | 1.25 | 0.19375 | hold_rising fall_constraint | -93.5 | -94.62 | 1.12 | 4.67 | no |
| rise | 5 | 1.25 | 0.19375 | setup_rising rise_constraint | 221.0 | 222.88 | 1.88 | 11.05 | no |
| rise | 5 | 1.25 | 0.31625 | hold_rising fall_constraint | -138.0 | -140.38 | 2.38 | 6.90 | no |
| rise | 5 | 1.25 | 0.31625 | setup_rising rise_constraint | 257.5 | 256.50 | 1.00 | 12.88 | no |
| rise | 5 | 1.25 | 0.43875 | hold_rising fall_constraint | -186.0 | -184.88 | 1.13 | 9.30 | no |
| rise | 5 | 1.25 | 0.43875 | setup_rising rise_constraint | 283.5 | 283.62 | 0.12 | 14.18 | no |
| rise | 5 | 1.25 | 0.625 | hold_rising fall_constraint | -244.5 | -243.25 | 1.25 | 12.22 | no |
| rise | 5 | 1.25 | 0.625 | setup_rising rise_constraint | 314.0 | 313.38 | 0.62 | 15.70 | no |
| rise | 5 | 1.25 | 0.875 | hold_rising fall_constraint | -313.0 | -314.12 | 1.12 | 15.65 | no |
| rise | 5 | 1.25 | 0.875 | setup_rising rise_constraint | 345.5 | 345.13 | 0.37 | 17.27 | no |
| rise | 5 | 1.25 | 1.25 | hold_rising fall_constraint | -406.0 | -396.50 | 9.50 | 20.30 | no |
| rise | 5 | 1.25 | 1.25 | setup_rising rise_constraint | 379.0 | 377.62 | 1.37 | 18.95 | no |

| setup move | round | missing cell, CLK (ns) | SCE (ns) | CLK side error | SCE side error | split |
|---|---|---|---|---|---|---|
| fall | 1 | 0.01 to 0.5 | 0.01 to 0.5 | 2.83 | 6.37 | CLK, SCE |
| fall | 1 | 0.01 to 0.5 | 0.5 to 1.5 | 2.97 | 1.54 | CLK, SCE |
| fall | 1 | 0.5 to 1.5 | 0.01 to 0.5 | 0.97 | 7.42 | CLK, SCE |
| fall | 1 | 0.5 to 1.5 | 0.5 to 1.5 | 0.16 | 1.67 | SCE |
| fall | 2 | 0.01 to 0.255 | 0.01 to 0.255 | 2.83 | 1.20 | CLK, SCE |
| fall | 2 | 0.255 to 0.5 | 0.01 to 0.255 | 1.25 | 3.17 | CLK, SCE |
| fall | 2 | 0.5 to 1 | 0.01 to 0.255 | 2.08 | 3.58 | CLK, SCE |
| fall | 2 | 0.5 to 1 | 1 to 1.5 | 0.70 | 0.73 | CLK, SCE |
| fall | 2 | 1 to 1.5 | 0.01 to 0.255 | 1.00 | 5.17 | CLK, SCE |
| fall | 2 | 1 to 1.5 | 0.255 to 0.5 | 0.58 | 1.69 | SCE |
| fall | 2 | 1 to 1.5 | 0.5 to 1 | 0.54 | 2.03 | SCE |
| fall | 2 | 1 to 1.5 | 1 to 1.5 | 0.83 | 1.83 | CLK, SCE |
| fall | 3 | 0.1325 to 0.255 | 0.01 to 0.1325 | 0.08 | 1.01 | SCE |
| fall | 3 | 0.255 to 0.3775 | 0.01 to 0.1325 | 1.50 | 0.49 | CLK |
| fall | 3 | 0.3775 to 0.5 | 0.1325 to 0.255 | 0.33 | 1.07 | SCE |
| fall | 3 | 0.5 to 0.75 | 0.01 to 0.1325 | 2.08 | 0.42 | CLK |
| fall | 3 | 0.5 to 0.75 | 0.1325 to 0.255 | 2.08 | 1.17 | CLK, SCE |
| fall | 3 | 0.5 to 0.75 | 0.3775 to 0.5 | 0.76 | 1.31 | SCE |
| fall | 3 | 0.75 to 1 | 0.255 to 0.3775 | 1.12 | 0.80 | CLK, SCE |
| fall | 3 | 0.75 to 1 | 0.3775 to 0.5 | 0.79 | 1.31 | SCE |
| fall | 3 | 0.75 to 1 | 0.5 to 0.75 | 0.79 | 0.81 | SCE |
| fall | 3 | 1 to 1.25 | 0.01 to 0.1325 | 1.00 | 3.08 | CLK, SCE |
| fall | 3 | 1 to 1.25 | 0.1325 to 0.255 | 0.42 | 1.33 | SCE |
| fall | 3 | 1 to 1.25 | 0.75 to 1 | 0.71 | 0.90 | SCE |
| fall | 3 | 1.25 to 1.5 | 0.01 to 0.1325 | 0.92 | 3.08 | CLK, SCE |
| fall | 3 | 1.25 to 1.5 | 0.5 to 0.75 | 0.92 | 0.08 | CLK |
| fall | 3 | 1.25 to 1.5 | 0.75 to 1 | 2.07 | 1.42 | CLK, SCE |
| fall | 4 | 0.01 to 0.1325 | 0.01 to 0.07125 | 0.82 | 0.18 | CLK |
| fall | 4 | 0.1325 to 0.255 | 0.01 to 0.07125 | 0.50 | 1.67 | SCE |
| fall | 4 | 0.255 to 0.31625 | 0.01 to 0.07125 | 1.50 | 1.67 | CLK, SCE |
| fall | 4 | 0.31625 to 0.3775 | 0.01 to 0.07125 | 0.33 | 1.67 | SCE |
| fall | 4 | 0.3775 to 0.5 | 0.07125 to 0.1325 | 0.33 | 0.83 | SCE |
| fall | 4 | 0.5 to 0.625 | 0.07125 to 0.1325 | 0.58 | 0.92 | SCE |
| fall | 4 | 0.5 to 0.625 | 0.1325 to 0.19375 | 0.67 | 1.00 | SCE |
| fall | 4 | 0.5 to 0.625 | 0.19375 to 0.255 | 0.67 | 1.10 | SCE |
| fall | 4 | 0.625 to 0.75 | 0.01 to 0.07125 | 1.92 | 1.42 | CLK, SCE |
| fall | 4 | 0.625 to 0.75 | 0.255 to 0.31625 | 0.44 | 1.48 | SCE |
| fall | 4 | 0.625 to 0.75 | 0.43875 to 0.5 | 1.39 | 1.10 | CLK, SCE |
| fall | 4 | 0.75 to 0.875 | 0.07125 to 0.1325 | 0.92 | 1.08 | CLK, SCE |
| fall | 4 | 0.75 to 0.875 | 0.1325 to 0.19375 | 0.83 | 1.17 | CLK, SCE |
| fall | 4 | 0.75 to 0.875 | 0.19375 to 0.255 | 1.50 | 0.33 | CLK |
| fall | 4 | 0.75 to 0.875 | 0.31625 to 0.3775 | 1.50 | 0.57 | CLK |
| fall | 4 | 0.75 to 0.875 | 0.5 to 0.625 | 1.25 | 0.25 | CLK |
| fall | 4 | 0.875 to 1 | 0.01 to 0.07125 | 0.33 | 1.50 | SCE |
| fall | 4 | 0.875 to 1 | 0.31625 to 0.3775 | 0.96 | 0.57 | CLK |
| fall | 4 | 0.875 to 1 | 0.43875 to 0.5 | 1.35 | 1.65 | CLK, SCE |
| fall | 4 | 0.875 to 1 | 0.5 to 0.625 | 0.70 | 0.25 | CLK |
| fall | 4 | 0.875 to 1 | 0.625 to 0.75 | 0.70 | 1.02 | SCE |
| fall | 4 | 1 to 1.125 | 0.01 to 0.07125 | 1.58 | 1.00 | CLK, SCE |
| fall | 4 | 1 to 1.125 | 0.255 to 0.31625 | 1.08 | 1.15 | CLK, SCE |
| fall | 4 | 1 to 1.125 | 0.3775 to 0.43875 | 1.59 | 0.51 | CLK |
| fall | 4 | 1 to 1.125 | 0.43875 to 0.5 | 0.86 | 0.51 | CLK |
| fall | 4 | 1 to 1.125 | 0.5 to 0.625 | 0.84 | 0.21 | CLK |
| fall | 4 | 1 to 1.125 | 1 to 1.25 | 1.37 | 0.56 | CLK |
| fall | 4 | 1 to 1.125 | 1.25 to 1.5 | 1.37 | 0.08 | CLK |
| fall | 4 | 1.125 to 1.25 | 0.07125 to 0.1325 | 0.33 | 1.83 | SCE |
| fall | 4 | 1.125 to 1.25 | 0.1325 to 0.19375 | 0.33 | 1.83 | SCE |
| fall | 4 | 1.125 to 1.25 | 0.19375 to 0.255 | 0.25 | 1.33 | SCE |
| fall | 4 | 1.125 to 1.25 | 0.255 to 0.31625 | 0.25 | 1.17 | SCE |
| fall | 4 | 1.125 to 1.25 | 0.31625 to 0.3775 | 0.25 | 0.67 | SCE |
| fall | 4 | 1.125 to 1.25 | 0.75 to 0.875 | 1.99 | 0.52 | CLK |
| fall | 4 | 1.25 to 1.375 | 0.01 to 0.07125 | 1.67 | 0.58 | CLK |
| fall | 4 | 1.25 to 1.375 | 0.3775 to 0.43875 | 1.92 | 0.75 | CLK |
| fall | 4 | 1.25 to 1.375 | 0.43875 to 0.5 | 1.40 | 0.75 | CLK |
| fall | 4 | 1.25 to 1.375 | 0.5 to 0.625 | 1.30 | 0.30 | CLK |
| fall | 4 | 1.25 to 1.375 | 0.625 to 0.75 | 1.16 | 0.24 | CLK |
| fall | 4 | 1.25 to 1.375 | 1 to 1.25 | 1.75 | 0.79 | CLK |
| fall | 4 | 1.25 to 1.375 | 1.25 to 1.5 | 1.75 | 0.17 | CLK |
| fall | 4 | 1.375 to 1.5 | 0.31625 to 0.3775 | 1.42 | 0.92 | CLK, SCE |
| fall | 4 | 1.375 to 1.5 | 0.43875 to 0.5 | 1.49 | 0.75 | CLK |
| fall | 4 | 1.375 to 1.5 | 0.5 to 0.625 | 1.45 | 0.42 | CLK |
| fall | 4 | 1.375 to 1.5 | 0.625 to 0.75 | 1.45 | 0.33 | CLK |
| fall | 4 | 1.375 to 1.5 | 1 to 1.25 | 2.00 | 0.89 | CLK, SCE |
| fall | 4 | 1.375 to 1.5 | 1.25 to 1.5 | 2.00 | 0.17 | CLK |
| rise | 1 | 0.01 to 0.5 | 0.01 to 0.5 | 1.73 | 1.83 | CLK, SCE |
| rise | 1 | 0.5 to 1.5 | 0.01 to 0.5 | 0.83 | 1.39 | CLK, SCE |
| rise | 1 | 0.5 to 1.5 | 0.5 to 1.5 | 0.39 | 0.90 | SCE |
| rise | 2 | 0.01 to 0.255 | 0.255 to 0.5 | 0.86 | 0.59 | CLK |
| rise | 2 | 0.5 to 1 | 0.01 to 0.255 | 0.92 | 1.23 | CLK, SCE |
| rise | 2 | 1 to 1.5 | 0.01 to 0.255 | 0.42 | 1.23 | SCE |
| rise | 3 | 0.01 to 0.1325 | 0.255 to 0.5 | 0.51 | 0.91 | SCE |
| rise | 3 | 0.1325 to 0.255 | 0.255 to 0.5 | 0.08 | 0.91 | SCE |
| rise | 3 | 0.5 to 0.75 | 0.01 to 0.1325 | 0.06 | 0.28 | SCE |
| rise | 3 | 0.5 to 0.75 | 0.5 to 1 | 0.05 | 0.73 | SCE |
| rise | 4 | 0.01 to 0.1325 | 0.01 to 0.07125 | 0.93 | 0.16 | CLK |

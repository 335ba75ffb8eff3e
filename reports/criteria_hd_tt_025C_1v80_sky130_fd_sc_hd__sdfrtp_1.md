# sky130_fd_sc_hd__sdfrtp_1 at tt_025C_1v80: criteria against the shipped tables

Written by `slipwindow run --scope full` (slipwindow/compare.py) from the measure output and the kit's Liberty. Each row is one curve of the measure stage at a slew pair of the kit's own index, where every criterion is measured; the Weste-Harris figures of the pairs that the refinement added are in the figure record and in findings.csv. A criterion is listed as optimistic where the shipped setup or hold is below the measured one. "missed" is a figure whose condition no sample met (Measurement method, Criteria).

| pin | side state | case | CLK (ns) | pin (ns) | shipped (ps) | Weste-Harris (ps) | push-out (ps) | pass-fail (ps) | shipped optimistic under |
|---|---|---|---|---|---|---|---|---|---|
| D | SCE=0 SCD=0, Q fall | setup fall | 0.01 | 0.01 | 299.9 | 172.5 | 167.0 | 151.0 | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.01 | 0.5 | 498.2 | 363.0 | 357.5 | 341.5 | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.01 | 1.5 | 850.2 | 627.0 | 622.5 | 605.5 | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.5 | 0.01 | 204.0 | 119.5 | 113.0 | 101.5 | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.5 | 0.5 | 403.6 | 311.5 | 304.5 | 292.5 | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 0.5 | 1.5 | 756.8 | 582.5 | 574.5 | 560.5 | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 1.5 | 0.01 | 157.2 | 130.5 | 126.5 | 112.0 | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 1.5 | 0.5 | 358.0 | 322.0 | 317.0 | 302.5 | none |
| D | SCE=0 SCD=0, Q fall | setup fall | 1.5 | 1.5 | 710.0 | 594.5 | 588.0 | 571.5 | none |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.01 | 0.01 | -84.7 | -39.0 | -42.0 | -48.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.01 | 0.5 | -215.9 | -123.5 | -130.5 | -143.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.01 | 1.5 | -309.1 | -143.5 | -153.5 | -177.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.5 | 0.01 | -48.7 | -33.5 | -37.0 | -41.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.5 | 0.5 | -175.0 | -113.5 | -119.0 | -125.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q fall | hold rise | 0.5 | 1.5 | -273.1 | -139.0 | -148.0 | -157.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q fall | hold rise | 1.5 | 0.01 | -62.9 | -91.5 | -93.0 | -97.0 | none |
| D | SCE=0 SCD=0, Q fall | hold rise | 1.5 | 0.5 | -186.8 | -170.0 | -172.0 | -177.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q fall | hold rise | 1.5 | 1.5 | -284.9 | -196.0 | -200.5 | -208.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.01 | 0.01 | 121.6 | 71.5 | 73.0 | 57.0 | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.01 | 0.5 | 261.4 | 174.5 | 177.0 | 157.5 | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.01 | 1.5 | 382.6 | 222.0 | 232.0 | 202.0 | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.5 | 0.01 | 71.0 | 57.5 | 49.0 | 44.0 | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.5 | 0.5 | 202.2 | 146.0 | 138.5 | 130.5 | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 0.5 | 1.5 | 311.2 | 186.0 | 180.5 | 168.0 | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.5 | 0.01 | 80.3 | 108.0 | 100.0 | 96.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.5 | 0.5 | 205.5 | 191.0 | 183.0 | 179.0 | none |
| D | SCE=0 SCD=0, Q rise | setup rise | 1.5 | 1.5 | 308.4 | 226.0 | 219.5 | 213.0 | none |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.01 | 0.01 | -179.9 | -93.5 | -92.0 | -126.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.01 | 0.5 | -377.0 | -273.0 | -267.5 | -313.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.01 | 1.5 | -680.2 | -511.5 | -482.0 | -563.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.5 | 0.01 | -110.9 | -8.0 | -55.5 | -79.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.5 | 0.5 | -310.5 | -211.0 | -240.5 | -267.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q rise | hold fall | 0.5 | 1.5 | -638.1 | -473.0 | -489.0 | -527.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.5 | 0.01 | -73.9 | 12.5 | -67.0 | -89.0 | weste-harris, pushout |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.5 | 0.5 | -275.9 | -184.0 | -253.5 | -277.0 | weste-harris, pushout |
| D | SCE=0 SCD=0, Q rise | hold fall | 1.5 | 1.5 | -609.6 | -472.5 | -507.5 | -538.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q fall | setup fall | 0.01 | 0.01 | 299.9 | 172.5 | 167.0 | 151.0 | none |
| D | SCE=0 SCD=1, Q fall | setup fall | 0.01 | 0.5 | 498.2 | 363.0 | 357.5 | 341.5 | none |
| D | SCE=0 SCD=1, Q fall | setup fall | 0.01 | 1.5 | 850.2 | 627.0 | 622.5 | 605.5 | none |
| D | SCE=0 SCD=1, Q fall | setup fall | 0.5 | 0.01 | 204.0 | 119.5 | 113.0 | 101.5 | none |
| D | SCE=0 SCD=1, Q fall | setup fall | 0.5 | 0.5 | 403.6 | 311.5 | 304.5 | 292.5 | none |
| D | SCE=0 SCD=1, Q fall | setup fall | 0.5 | 1.5 | 756.8 | 582.5 | 574.5 | 560.5 | none |
| D | SCE=0 SCD=1, Q fall | setup fall | 1.5 | 0.01 | 157.2 | 130.5 | 126.5 | 112.0 | none |
| D | SCE=0 SCD=1, Q fall | setup fall | 1.5 | 0.5 | 358.0 | 322.0 | 317.0 | 302.5 | none |
| D | SCE=0 SCD=1, Q fall | setup fall | 1.5 | 1.5 | 710.0 | 594.5 | 588.0 | 571.5 | none |
| D | SCE=0 SCD=1, Q fall | hold rise | 0.01 | 0.01 | -84.7 | -38.5 | -42.0 | -48.5 | weste-harris, pushout, pass-fail |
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
| D | SCE=0 SCD=1, Q rise | hold fall | 0.01 | 1.5 | -680.2 | -511.5 | -482.0 | -563.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q rise | hold fall | 0.5 | 0.01 | -110.9 | -8.5 | -55.5 | -79.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q rise | hold fall | 0.5 | 0.5 | -310.5 | -211.0 | -240.5 | -267.0 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q rise | hold fall | 0.5 | 1.5 | -638.1 | -472.5 | -489.0 | -527.5 | weste-harris, pushout, pass-fail |
| D | SCE=0 SCD=1, Q rise | hold fall | 1.5 | 0.01 | -73.9 | 12.5 | -67.0 | -89.0 | weste-harris, pushout |
| D | SCE=0 SCD=1, Q rise | hold fall | 1.5 | 0.5 | -275.9 | -184.0 | -253.5 | -277.0 | weste-harris, pushout |
| D | SCE=0 SCD=1, Q rise | hold fall | 1.5 | 1.5 | -609.6 | -472.5 | -507.5 | -538.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.01 | 0.01 | 396.3 | 262.0 | 256.5 | 239.0 | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.01 | 0.5 | 570.2 | 439.5 | 434.5 | 417.0 | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.01 | 1.5 | 885.6 | 719.0 | 715.0 | 696.5 | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.5 | 0.01 | 301.7 | 216.5 | 209.0 | 197.5 | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.5 | 0.5 | 475.6 | 395.0 | 387.5 | 376.0 | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 0.5 | 1.5 | 791.0 | 682.5 | 675.0 | 662.5 | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 1.5 | 0.01 | 256.1 | 232.0 | 227.0 | 213.5 | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 1.5 | 0.5 | 431.3 | 412.0 | 406.5 | 393.5 | none |
| SCD | SCE=1 D=0, Q fall | setup fall | 1.5 | 1.5 | 747.8 | 705.0 | 698.0 | 684.0 | none |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.01 | 0.01 | -181.1 | -101.0 | -106.0 | -116.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.01 | 0.5 | -286.7 | -188.0 | -194.0 | -207.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.01 | 1.5 | -405.5 | -253.5 | -260.0 | -280.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.5 | 0.01 | -156.1 | -104.0 | -109.0 | -113.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.5 | 0.5 | -262.9 | -194.0 | -199.0 | -204.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | hold rise | 0.5 | 1.5 | -385.4 | -265.5 | -272.5 | -279.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | hold rise | 1.5 | 0.01 | -180.1 | -168.0 | -170.0 | -174.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q fall | hold rise | 1.5 | 0.5 | -288.1 | -259.0 | -261.5 | -266.5 | weste-harris, pushout, pass-fail |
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
| SCD | SCE=1 D=0, Q rise | hold fall | 0.01 | 0.01 | -245.8 | -162.0 | -151.5 | -201.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q rise | hold fall | 0.01 | 0.5 | -419.7 | -336.0 | -322.0 | -377.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q rise | hold fall | 0.01 | 1.5 | -696.0 | -596.5 | -566.0 | -647.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q rise | hold fall | 0.5 | 0.01 | -195.2 | -94.5 | -140.5 | -168.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q rise | hold fall | 0.5 | 0.5 | -369.1 | -280.0 | -317.0 | -345.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q rise | hold fall | 0.5 | 1.5 | -662.5 | -563.5 | -590.5 | -627.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=0, Q rise | hold fall | 1.5 | 0.01 | -166.7 | -77.0 | -162.0 | -184.5 | weste-harris, pushout |
| SCD | SCE=1 D=0, Q rise | hold fall | 1.5 | 0.5 | -341.8 | -262.5 | -340.5 | -362.5 | weste-harris, pushout |
| SCD | SCE=1 D=0, Q rise | hold fall | 1.5 | 1.5 | -643.8 | -572.5 | -623.5 | -648.5 | weste-harris, pushout |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.01 | 0.01 | 396.3 | 273.0 | 267.5 | 251.5 | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.01 | 0.5 | 570.2 | 452.0 | 446.5 | 430.0 | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.01 | 1.5 | 885.6 | 743.0 | 738.0 | 721.0 | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.5 | 0.01 | 301.7 | 223.5 | 216.0 | 205.0 | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.5 | 0.5 | 475.6 | 402.5 | 395.5 | 384.0 | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 0.5 | 1.5 | 791.0 | 698.5 | 691.0 | 678.5 | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 1.5 | 0.01 | 256.1 | 236.0 | 231.0 | 217.5 | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 1.5 | 0.5 | 431.3 | 416.5 | 411.0 | 398.0 | none |
| SCD | SCE=1 D=1, Q fall | setup fall | 1.5 | 1.5 | 747.8 | 715.0 | 708.5 | 694.5 | none |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.01 | 0.01 | -181.1 | -92.5 | -98.0 | -109.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.01 | 0.5 | -286.7 | -174.5 | -182.0 | -196.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.01 | 1.5 | -405.5 | -226.5 | -237.0 | -260.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.5 | 0.01 | -156.1 | -101.5 | -106.0 | -110.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.5 | 0.5 | -262.9 | -188.0 | -193.5 | -198.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q fall | hold rise | 0.5 | 1.5 | -385.4 | -251.5 | -259.0 | -265.5 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q fall | hold rise | 1.5 | 0.01 | -180.1 | -167.5 | -169.5 | -174.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q fall | hold rise | 1.5 | 0.5 | -288.1 | -256.5 | -259.0 | -263.5 | weste-harris, pushout, pass-fail |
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
| SCD | SCE=1 D=1, Q rise | hold fall | 0.01 | 0.5 | -419.7 | -362.5 | -345.5 | -399.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q rise | hold fall | 0.01 | 1.5 | -696.0 | -637.0 | -601.5 | -682.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q rise | hold fall | 0.5 | 0.01 | -195.2 | -113.5 | -154.0 | -180.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q rise | hold fall | 0.5 | 0.5 | -369.1 | -303.5 | -332.5 | -358.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q rise | hold fall | 0.5 | 1.5 | -662.5 | -600.5 | -617.5 | -649.0 | weste-harris, pushout, pass-fail |
| SCD | SCE=1 D=1, Q rise | hold fall | 1.5 | 0.01 | -166.7 | -83.5 | -171.0 | -192.5 | weste-harris |
| SCD | SCE=1 D=1, Q rise | hold fall | 1.5 | 0.5 | -341.8 | -277.5 | -351.0 | -371.5 | weste-harris |
| SCD | SCE=1 D=1, Q rise | hold fall | 1.5 | 1.5 | -643.8 | -601.5 | -642.5 | -665.5 | weste-harris, pushout |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.01 | 335.3 | 204.5 | 199.0 | 183.0 | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 0.5 | 504.3 | 360.5 | 355.5 | 339.0 | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.01 | 1.5 | 813.6 | 603.5 | 599.0 | 581.0 | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.01 | 239.4 | 151.5 | 144.5 | 133.0 | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 0.5 | 408.5 | 309.5 | 302.5 | 291.0 | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 0.5 | 1.5 | 721.4 | 559.0 | 551.0 | 538.0 | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.01 | 191.4 | 163.0 | 159.0 | 145.0 | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 0.5 | 361.7 | 321.0 | 316.5 | 302.5 | none |
| SCE | D=0 SCD=1, Q fall | setup fall | 1.5 | 1.5 | 675.8 | 572.5 | 566.5 | 551.0 | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.01 | -233.6 | -80.5 | -86.0 | -96.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 0.5 | -346.5 | -211.0 | -219.5 | -235.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.01 | 1.5 | -407.9 | -295.0 | -308.0 | -335.0 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.01 | -173.2 | -85.5 | -89.0 | -94.0 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 0.5 | -281.2 | -213.5 | -219.5 | -226.0 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q fall | hold rise | 0.5 | 1.5 | -341.4 | -298.5 | -309.0 | -319.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.01 | -141.0 | -149.0 | -150.5 | -155.0 | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 0.5 | -249.1 | -279.0 | -281.5 | -286.5 | none |
| SCE | D=0 SCD=1, Q fall | hold rise | 1.5 | 1.5 | -308.1 | -363.0 | -367.5 | -375.0 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.01 | 0.01 | 370.7 | 132.5 | 137.5 | 115.5 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.01 | 0.5 | 475.0 | 280.5 | 288.0 | 262.0 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.01 | 1.5 | 529.1 | 397.5 | 411.5 | 377.5 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.5 | 0.01 | 276.1 | 117.0 | 109.0 | 102.5 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.5 | 0.5 | 380.4 | 257.5 | 250.5 | 241.5 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 0.5 | 1.5 | 434.5 | 365.0 | 361.5 | 346.5 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1.5 | 0.01 | 230.5 | 172.0 | 164.0 | 160.0 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1.5 | 0.5 | 334.8 | 310.5 | 302.5 | 297.5 | none |
| SCE | D=0 SCD=1, Q rise | setup rise | 1.5 | 1.5 | 389.0 | 410.0 | 403.5 | 396.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.01 | 0.01 | -215.3 | -128.5 | -122.5 | -156.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.01 | 0.5 | -384.3 | -278.5 | -267.0 | -308.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.01 | 1.5 | -661.9 | -503.0 | -474.0 | -541.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.5 | 0.01 | -146.3 | -55.0 | -85.5 | -109.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.5 | 0.5 | -315.4 | -218.5 | -238.5 | -264.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q rise | hold fall | 0.5 | 1.5 | -611.2 | -463.0 | -472.0 | -506.5 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q rise | hold fall | 1.5 | 0.01 | -109.3 | -36.0 | -99.0 | -121.0 | weste-harris, pushout |
| SCE | D=0 SCD=1, Q rise | hold fall | 1.5 | 0.5 | -278.4 | -204.0 | -253.0 | -276.0 | weste-harris, pushout, pass-fail |
| SCE | D=0 SCD=1, Q rise | hold fall | 1.5 | 1.5 | -580.3 | -467.5 | -492.0 | -519.5 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.01 | 0.01 | 370.7 | 216.0 | 210.5 | 194.5 | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.01 | 0.5 | 475.0 | 263.5 | 258.0 | 242.0 | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.01 | 1.5 | 529.1 | 245.5 | 240.0 | 223.5 | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.5 | 0.01 | 276.1 | 166.5 | 159.0 | 148.0 | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.5 | 0.5 | 380.4 | 212.5 | 205.5 | 194.0 | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 0.5 | 1.5 | 434.5 | 194.0 | 187.0 | 175.5 | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1.5 | 0.01 | 230.5 | 178.0 | 173.0 | 159.5 | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1.5 | 0.5 | 334.8 | 224.5 | 220.0 | 206.0 | none |
| SCE | D=1 SCD=0, Q fall | setup rise | 1.5 | 1.5 | 389.0 | 206.0 | 201.5 | 188.0 | none |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.01 | 0.01 | -215.3 | -79.5 | -82.5 | -89.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.01 | 0.5 | -384.3 | -234.0 | -237.0 | -243.5 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.01 | 1.5 | -661.9 | -409.5 | -413.0 | -420.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.5 | 0.01 | -146.3 | -73.5 | -77.0 | -81.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.5 | 0.5 | -315.4 | -228.0 | -231.5 | -236.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q fall | hold fall | 0.5 | 1.5 | -611.2 | -404.5 | -408.0 | -412.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q fall | hold fall | 1.5 | 0.01 | -109.3 | -131.5 | -133.0 | -137.0 | none |
| SCE | D=1 SCD=0, Q fall | hold fall | 1.5 | 0.5 | -278.4 | -285.5 | -287.0 | -291.0 | none |
| SCE | D=1 SCD=0, Q fall | hold fall | 1.5 | 1.5 | -580.3 | -462.0 | -463.5 | -467.5 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.01 | 335.3 | 113.5 | 114.5 | 99.0 | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 0.5 | 504.3 | 269.0 | 270.5 | 254.5 | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.01 | 1.5 | 813.6 | 447.5 | 448.5 | 432.5 | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.01 | 239.4 | 99.0 | 90.5 | 85.5 | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 0.5 | 408.5 | 254.5 | 246.0 | 240.5 | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 0.5 | 1.5 | 721.4 | 432.0 | 423.5 | 418.0 | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.01 | 191.4 | 149.0 | 141.0 | 138.0 | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 0.5 | 361.7 | 304.0 | 296.0 | 293.0 | none |
| SCE | D=1 SCD=0, Q rise | setup fall | 1.5 | 1.5 | 675.8 | 481.5 | 473.5 | 470.5 | none |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.01 | -233.6 | -110.0 | -107.0 | -157.5 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 0.5 | -346.5 | -172.0 | -169.5 | -209.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.01 | 1.5 | -407.9 | -159.0 | -156.0 | -195.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.01 | -173.2 | -8.5 | -89.5 | -115.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 0.5 | -281.2 | -83.5 | -140.0 | -164.5 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | hold rise | 0.5 | 1.5 | -341.4 | -75.0 | -126.0 | -150.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.01 | -141.0 | 10.0 | -104.5 | -126.0 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 0.5 | -249.1 | -57.5 | -155.0 | -176.5 | weste-harris, pushout, pass-fail |
| SCE | D=1 SCD=0, Q rise | hold rise | 1.5 | 1.5 | -308.1 | -49.0 | -141.5 | -162.5 | weste-harris, pushout, pass-fail |

## Grids of pin D

| table | CLK index (ns) | D index (ns) |
|---|---|---|
| hold_rising fall_constraint | 0.01, 0.07125, 0.1325, 0.19375, 0.255, 0.31625, 0.3775, 0.5, 0.625, 0.75, 1, 1.25, 1.5 | 0.01, 0.0253125, 0.040625, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5 |
| hold_rising rise_constraint | 0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5 |
| setup_rising fall_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.5, 1, 1.5 |
| setup_rising rise_constraint | 0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |

Screening of SCD at the kit's pairs: the levels agree (largest difference 0.500 ps, tolerance 0.5 ps; every figure agrees). Off the kit's pairs the grid runs SCE=0 SCD=0.

Each table is refined on its own figures. Each round measures the grid, the centre of every cell and the midpoint of every side; a side midpoint further than 0.5 of the bound (5 % or 3 ps) from the straight line between its side's ends splits its interval, and a centre further than that from the bilinear value splits its cell in the axis whose sides lie furthest off.

| table | round | grid | centres | side midpoints | missed | worst error (ps) | its bound (ps) | CLK split at (ns) | D split at (ns) |
|---|---|---|---|---|---|---|---|---|---|
| hold_rising fall_constraint | 1 | 3 x 3 | 4 | 12 | 11 | 16.25 | 3.00 | 0.255, 1 | 0.255, 1 |
| hold_rising fall_constraint | 2 | 5 x 5 | 16 | 40 | 15 | 8.00 | 3.33 | 0.1325, 0.3775, 0.75, 1.25 | 0.1325, 0.3775 |
| hold_rising fall_constraint | 3 | 9 x 7 | 48 | 110 | 16 | 4.38 | 3.00 | 0.19375 | 0.07125 |
| hold_rising fall_constraint | 4 | 10 x 8 | 63 | 142 | 12 | 2.50 | 3.00 | 0.07125, 0.625 | 0.040625 |
| hold_rising fall_constraint | 5 | 12 x 9 | 88 | 195 | 1 | 1.50 | 3.00 | 0.31625 | 0.0253125 |
| hold_rising fall_constraint | 6 | 13 x 10 | 108 | 237 | 0 | 5.75 | 14.47 | - | - |
| hold_rising rise_constraint | 1 | 3 x 3 | 4 | 12 | 14 | 18.00 | 4.95 | 0.255, 1 | 0.255, 1 |
| hold_rising rise_constraint | 2 | 5 x 5 | 16 | 40 | 16 | 7.75 | 3.13 | 0.1325 | 0.1325 |
| hold_rising rise_constraint | 3 | 6 x 6 | 25 | 60 | 12 | 3.25 | 3.00 | 0.07125 | 0.07125, 0.75 |
| hold_rising rise_constraint | 4 | 7 x 8 | 42 | 97 | 2 | 1.75 | 3.00 | 0.040625 | - |
| hold_rising rise_constraint | 5 | 8 x 8 | 49 | 112 | 0 | 2.25 | 5.67 | - | - |
| setup_rising fall_constraint | 1 | 3 x 3 | 4 | 12 | 7 | 15.00 | 6.55 | 0.255, 1 | 1 |
| setup_rising fall_constraint | 2 | 5 x 4 | 12 | 31 | 3 | 9.75 | 7.10 | 0.1325 | - |
| setup_rising fall_constraint | 3 | 6 x 4 | 15 | 38 | 1 | 5.75 | 7.58 | 0.07125 | - |
| setup_rising fall_constraint | 4 | 7 x 4 | 18 | 45 | 0 | 2.25 | 5.83 | - | - |
| setup_rising rise_constraint | 1 | 3 x 3 | 4 | 12 | 13 | 12.50 | 3.00 | 0.255, 1 | 0.255, 1 |
| setup_rising rise_constraint | 2 | 5 x 5 | 16 | 40 | 17 | 9.25 | 3.00 | 0.1325 | 0.1325 |
| setup_rising rise_constraint | 3 | 6 x 6 | 25 | 60 | 6 | 5.50 | 3.00 | 0.07125 | - |
| setup_rising rise_constraint | 4 | 7 x 6 | 30 | 71 | 1 | 3.00 | 3.05 | 0.040625 | - |
| setup_rising rise_constraint | 5 | 8 x 6 | 35 | 82 | 0 | 4.25 | 8.93 | - | - |

## Grids of pin SCD

| table | CLK index (ns) | SCD index (ns) |
|---|---|---|
| hold_rising fall_constraint | 0.01, 0.255, 0.3775, 0.5, 1.5 | 0.01, 0.5, 1, 1.5 |
| hold_rising rise_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.5, 1.5 | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 |
| setup_rising fall_constraint | 0.01, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.5, 1.5 |
| setup_rising rise_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.5, 1.5 | 0.01, 0.255, 0.5, 1, 1.5 |

Screening of D at the kit's pairs: the levels disagree (largest difference 40.500 ps, tolerance 0.5 ps; hold weste_harris differs by 40.500 ps at SCE rise CLK 0.01 ns, SCD 1.5 ns). Off the kit's pairs the grid runs SCE=1 D=0, SCE=1 D=1.

Each table is refined on its own figures. Each round measures the grid, the centre of every cell and the midpoint of every side; a side midpoint further than 0.5 of the bound (5 % or 3 ps) from the straight line between its side's ends splits its interval, and a centre further than that from the bilinear value splits its cell in the axis whose sides lie furthest off.

| table | round | grid | centres | side midpoints | missed | worst error (ps) | its bound (ps) | CLK split at (ns) | SCD split at (ns) |
|---|---|---|---|---|---|---|---|---|---|
| hold_rising fall_constraint | 1 | 3 x 3 | 4 | 12 | 5 | 7.75 | 6.02 | 0.255 | 1 |
| hold_rising fall_constraint | 2 | 4 x 4 | 9 | 24 | 1 | 3.00 | 5.22 | 0.3775 | - |
| hold_rising fall_constraint | 3 | 5 x 4 | 12 | 31 | 0 | 2.25 | 6.95 | - | - |
| hold_rising rise_constraint | 1 | 3 x 3 | 4 | 12 | 9 | 10.50 | 7.20 | 0.255 | 0.255, 1 |
| hold_rising rise_constraint | 2 | 4 x 5 | 12 | 31 | 6 | 4.50 | 4.35 | 0.1325 | 0.1325 |
| hold_rising rise_constraint | 3 | 5 x 6 | 20 | 49 | 2 | 3.25 | 4.33 | 0.07125 | - |
| hold_rising rise_constraint | 4 | 6 x 6 | 25 | 60 | 0 | 3.75 | 9.55 | - | - |
| setup_rising fall_constraint | 1 | 3 x 3 | 4 | 12 | 4 | 15.25 | 11.65 | 0.255, 1 | - |
| setup_rising fall_constraint | 2 | 5 x 3 | 8 | 22 | 2 | 9.50 | 12.17 | 0.1325 | - |
| setup_rising fall_constraint | 3 | 6 x 3 | 10 | 27 | 0 | 5.75 | 12.63 | - | - |
| setup_rising rise_constraint | 1 | 3 x 3 | 4 | 12 | 10 | 15.25 | 6.33 | 0.255 | 0.255, 1 |
| setup_rising rise_constraint | 2 | 4 x 5 | 12 | 31 | 9 | 10.50 | 6.38 | 0.1325 | - |
| setup_rising rise_constraint | 3 | 5 x 5 | 16 | 40 | 2 | 6.00 | 6.63 | 0.07125 | - |
| setup_rising rise_constraint | 4 | 6 x 5 | 20 | 49 | 0 | 3.50 | 7.90 | - | - |

## Grids of pin SCE

| table | CLK index (ns) | SCE index (ns) |
|---|---|---|
| hold_rising fall_constraint | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 | 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5 |
| hold_rising rise_constraint | 0.01, 0.07125, 0.1325, 0.147813, 0.163125, 0.19375, 0.255, 0.31625, 0.3775, 0.5, 0.625, 0.75, 1, 1.25, 1.375, 1.5 | 0.01, 0.040625, 0.07125, 0.1325, 0.19375, 0.255, 0.31625, 0.3775, 0.5, 0.75, 1, 1.25, 1.5 |
| setup_rising fall_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5 | 0.01, 0.5, 1, 1.5 |
| setup_rising rise_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.25, 1.5 | 0.01, 0.07125, 0.1325, 0.19375, 0.255, 0.3775, 0.5, 1, 1.5 |

Left out: SCE hold_rising fall_constraint: round 3: no figure at the side midpoint CLK 0.5 ns, D 0.875 ns: D=0 SCD=1: ngspice reported on 'tran 2.000000e-12 2.776870e-09 0 2.000000e-12': stderr doAnalyses: TRAN:  Timestep too small; time = 2.27687e-09, timestep = 2.5e-24: trouble with node "xdut.a_1767_21#" | stderr tran simulation(s) aborted.

Each table is refined on its own figures. Each round measures the grid, the centre of every cell and the midpoint of every side; a side midpoint further than 0.5 of the bound (5 % or 3 ps) from the straight line between its side's ends splits its interval, and a centre further than that from the bilinear value splits its cell in the axis whose sides lie furthest off.

| table | round | grid | centres | side midpoints | missed | worst error (ps) | its bound (ps) | CLK split at (ns) | SCE split at (ns) |
|---|---|---|---|---|---|---|---|---|---|
| hold_rising fall_constraint | 1 | 3 x 3 | 4 | 12 | 9 | 16.25 | 8.65 | 0.255, 1 | 0.255, 1 |
| hold_rising fall_constraint | 2 | 5 x 5 | 16 | 40 | 15 | 6.00 | 3.35 | 0.1325, 0.3775, 0.75 | 0.1325, 0.3775, 0.75 |
| hold_rising fall_constraint | 3 | 8 x 8 | 49 | 65 | 7 | 3.25 | 3.50 | - | - |
| hold_rising rise_constraint | 1 | 3 x 3 | 4 | 12 | 12 | 23.12 | 3.00 | 0.255 | 0.255, 1 |
| hold_rising rise_constraint | 2 | 4 x 5 | 12 | 31 | 25 | 13.00 | 3.00 | 0.1325, 0.3775, 1 | 0.1325, 0.3775, 0.75, 1.25 |
| hold_rising rise_constraint | 3 | 7 x 9 | 48 | 110 | 45 | 7.50 | 3.00 | 0.07125, 0.19375, 0.31625, 0.75, 1.25 | 0.07125, 0.19375 |
| hold_rising rise_constraint | 4 | 12 x 11 | 110 | 241 | 15 | 3.87 | 4.00 | 0.163125, 0.625, 1.375 | 0.040625, 0.31625 |
| hold_rising rise_constraint | 5 | 15 x 13 | 168 | 362 | 2 | 2.75 | 4.42 | 0.147813 | - |
| hold_rising rise_constraint | 6 | 16 x 13 | 180 | 387 | 0 | 2.00 | 4.00 | - | - |
| setup_rising fall_constraint | 1 | 3 x 3 | 4 | 12 | 7 | 15.00 | 8.15 | 0.255, 1 | 1 |
| setup_rising fall_constraint | 2 | 5 x 4 | 12 | 31 | 3 | 9.75 | 8.70 | 0.1325 | - |
| setup_rising fall_constraint | 3 | 6 x 4 | 15 | 38 | 2 | 5.75 | 9.18 | 0.07125 | - |
| setup_rising fall_constraint | 4 | 7 x 4 | 18 | 45 | 0 | 4.87 | 11.25 | - | - |
| setup_rising rise_constraint | 1 | 3 x 3 | 4 | 12 | 12 | 15.25 | 8.80 | 0.255, 1 | 0.255, 1 |
| setup_rising rise_constraint | 2 | 5 x 5 | 16 | 40 | 13 | 20.25 | 11.55 | 0.1325, 1.25 | 0.1325, 0.3775 |
| setup_rising rise_constraint | 3 | 7 x 7 | 36 | 84 | 6 | 6.88 | 9.90 | 0.07125, 0.75 | 0.07125, 0.19375 |
| setup_rising rise_constraint | 4 | 9 x 9 | 64 | 144 | 0 | 5.37 | 10.75 | - | - |

# tCQ far from the clock at the slowest clock ramp, tt_025C_1v80

Written by `slipwindow converge --far` at commit 6f86b9ee3aba. The far stimulus puts D's threshold crossing 0.8 ns before the capturing edge's ramp begins (the far lead), then steps 0.2 ns further out until tCQ moves by less than 0.1 ps. For each cell at the slowest clock slew that the full scope measures it, each side state and Q edge, the table gives tCQ at the far lead and, for every lead from 3 steps nearer to 4 steps further, tCQ less tCQ at the furthest lead. The column 'at 0.8 ns' is the same difference at the fixed lead that the far stimulus took before it followed the clock's ramp, and tCQ∞ is the far delay that the measure stage takes. Leads are from the clock's threshold crossing.

## hd sky130_fd_sc_hd__dfxtp_1, CLK 1.5 ns

| pin | side state | Q edge | tCQ at the far lead (ps) | 1.450 ns (-3) | 1.650 ns (-2) | 1.850 ns (-1) | 2.050 ns (+0) | 2.250 ns (+1) | 2.450 ns (+2) | 2.650 ns (+3) | 2.850 ns (+4) | at 0.8 ns | tCQ∞ (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | - | rise | 286.52 | -0.131 | -0.103 | -0.080 | -0.060 | -0.042 | -0.027 | -0.012 | +0.000 | -0.270 | 286.52 |
| D | - | fall | 254.01 | -0.016 | -0.014 | -0.012 | -0.010 | -0.007 | -0.005 | -0.002 | +0.000 | -0.035 | 254.01 |

## hd sky130_fd_sc_hd__dfrtp_4, CLK 1.5 ns

| pin | side state | Q edge | tCQ at the far lead (ps) | 1.450 ns (-3) | 1.650 ns (-2) | 1.850 ns (-1) | 2.050 ns (+0) | 2.250 ns (+1) | 2.450 ns (+2) | 2.650 ns (+3) | 2.850 ns (+4) | at 0.8 ns | tCQ∞ (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | - | rise | 340.65 | -0.093 | -0.076 | -0.059 | -0.045 | -0.033 | -0.021 | -0.010 | +0.000 | -0.174 | 340.65 |
| D | - | fall | 390.33 | -0.035 | -0.029 | -0.021 | -0.016 | -0.012 | -0.008 | -0.003 | +0.000 | -0.063 | 390.33 |

## hd sky130_fd_sc_hd__sdfrtp_1, CLK 1.5 ns

| pin | side state | Q edge | tCQ at the far lead (ps) | 1.450 ns (-3) | 1.650 ns (-2) | 1.850 ns (-1) | 2.050 ns (+0) | 2.250 ns (+1) | 2.450 ns (+2) | 2.650 ns (+3) | 2.850 ns (+4) | at 0.8 ns | tCQ∞ (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | SCE=0 SCD=0 | rise | 244.03 | -0.054 | -0.044 | -0.036 | -0.027 | -0.020 | -0.014 | -0.007 | +0.000 | -0.097 | 244.03 |
| D | SCE=0 SCD=0 | fall | 240.16 | -0.028 | -0.023 | -0.019 | -0.016 | -0.011 | -0.007 | -0.004 | +0.000 | +0.012 | 240.16 |
| D | SCE=0 SCD=1 | rise | 244.03 | -0.054 | -0.044 | -0.035 | -0.027 | -0.019 | -0.012 | -0.006 | +0.000 | -0.097 | 244.03 |
| D | SCE=0 SCD=1 | fall | 240.16 | -0.030 | -0.024 | -0.020 | -0.016 | -0.011 | -0.009 | -0.004 | +0.000 | +0.011 | 240.16 |
| SCE | D=0 SCD=1 | rise | 244.00 | -0.037 | -0.031 | -0.024 | -0.019 | -0.013 | -0.009 | -0.004 | +0.000 | -0.068 | 244.00 |
| SCE | D=0 SCD=1 | fall | 240.16 | -0.028 | -0.024 | -0.020 | -0.015 | -0.011 | -0.007 | -0.004 | +0.000 | +0.036 | 240.16 |
| SCE | D=1 SCD=0 | rise | 244.03 | -0.055 | -0.044 | -0.035 | -0.027 | -0.020 | -0.013 | -0.006 | +0.000 | -0.099 | 244.03 |
| SCE | D=1 SCD=0 | fall | 240.17 | -0.028 | -0.023 | -0.019 | -0.015 | -0.011 | -0.008 | -0.002 | +0.000 | +0.059 | 240.17 |
| SCD | SCE=1 D=0 | rise | 244.00 | -0.037 | -0.030 | -0.024 | -0.019 | -0.014 | -0.009 | -0.004 | +0.000 | -0.070 | 244.00 |
| SCD | SCE=1 D=0 | fall | 240.17 | -0.019 | -0.018 | -0.015 | -0.010 | -0.007 | -0.003 | -0.002 | +0.000 | +0.202 | 240.17 |
| SCD | SCE=1 D=1 | rise | 243.99 | -0.034 | -0.029 | -0.023 | -0.018 | -0.013 | -0.008 | -0.004 | +0.000 | -0.064 | 243.99 |
| SCD | SCE=1 D=1 | fall | 240.16 | -0.028 | -0.023 | -0.018 | -0.016 | -0.011 | -0.006 | -0.002 | +0.000 | +0.146 | 240.16 |

## hdll sky130_fd_sc_hdll__dfrtp_4, CLK 2 ns

| pin | side state | Q edge | tCQ at the far lead (ps) | 1.450 ns (-3) | 1.650 ns (-2) | 1.850 ns (-1) | 2.050 ns (+0) | 2.250 ns (+1) | 2.450 ns (+2) | 2.650 ns (+3) | 2.850 ns (+4) | at 0.8 ns | tCQ∞ (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| D | - | rise | 365.22 | -0.105 | -0.084 | -0.066 | -0.050 | -0.035 | -0.022 | -0.011 | +0.000 | -0.213 | 365.22 |
| D | - | fall | 435.47 | -0.034 | -0.028 | -0.022 | -0.018 | -0.014 | -0.008 | -0.004 | +0.000 | -0.043 | 435.47 |

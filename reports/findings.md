# Findings against the shipped tables

Written by `slipwindow report` (slipwindow/report.py) from the figure records under libs/ and the kits' shipped Liberty, with no simulation. The full table is findings.csv, the twin table twins.csv.

| kit | corner | cell | figure record | measured by | in the written library |
|---|---|---|---|---|---|
| hd | tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | libs/hd/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4.figures.json | slipwindow run --scope full at commit 2ed2a5b7eaad | yes |
| hd | tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | libs/hd/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.figures.json | slipwindow run --scope full at commit 9a16db11b286 | yes |
| hd | tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | libs/hd/tt_025C_1v80/sky130_fd_sc_hd__sdfrtp_1.figures.json | slipwindow run --scope full at commit 9e2bc758ccf4 | yes |
| hdll | tt_025C_1v80 | sky130_fd_sc_hdll__dfrtp_4 | libs/hdll/tt_025C_1v80/sky130_fd_sc_hdll__dfrtp_4.figures.json | slipwindow run --scope full at commit 9a16db11b286 | yes |

A row of findings.csv is one measured curve side (a setup or hold, rise or fall constraint) at one slew pair of the kit's index. The shipped value is the kit's table entry there, or the table interpolated bilinearly at a pair that the grid refinement added (marked interpolated, where only the Weste-Harris figure is measured). A shipped setup or hold below the measured one is optimistic under that criterion, and its margin (shipped minus measured) is negative. A missed or failed figure is never counted or drawn. A pin measured in several side states has one row per side state, named with its Q edge in the mode column, and sets_entry tells whether that row's Weste-Harris figure is the entry of the written library.

## Optimistic entries

| kit | corner | criterion | side | at the kit's index: optimistic / compared | interpolated: optimistic / compared | missed or failed |
|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | Weste-Harris | setup | 23 / 144 | 115 / 546 | 0 |
| hd | tt_025C_1v80 | Weste-Harris | hold | 121 / 141 | 806 / 904 | 3 |
| hd | tt_025C_1v80 | push-out | setup | 21 / 144 | 7 / 7 | 0 |
| hd | tt_025C_1v80 | push-out | hold | 113 / 144 | 0 / 0 | 0 |
| hd | tt_025C_1v80 | pass-fail | setup | 21 / 144 | 7 / 7 | 0 |
| hd | tt_025C_1v80 | pass-fail | hold | 99 / 144 | 0 / 0 | 0 |
| hdll | tt_025C_1v80 | Weste-Harris | setup | 9 / 18 | 35 / 99 | 0 |
| hdll | tt_025C_1v80 | Weste-Harris | hold | 11 / 17 | 46 / 72 | 1 |
| hdll | tt_025C_1v80 | push-out | setup | 8 / 18 | 2 / 2 | 0 |
| hdll | tt_025C_1v80 | push-out | hold | 6 / 18 | 0 / 0 | 0 |
| hdll | tt_025C_1v80 | pass-fail | setup | 6 / 18 | 2 / 2 | 0 |
| hdll | tt_025C_1v80 | pass-fail | hold | 4 / 18 | 0 / 0 | 0 |

## The 5 worst entries

| kit | corner | criterion | cell | arc | CLK (ns) | constrained pin (ns) | shipped (ps) | measured (ps) | margin (ps) |
|---|---|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | Weste-Harris | sky130_fd_sc_hd__sdfrtp_1 | SCE hold rise, D=1 SCD=0, Q rise | 0.31625 | 1.5 | -366.37 (interpolated) | -93.00 | -273.37 |
| hd | tt_025C_1v80 | Weste-Harris | sky130_fd_sc_hd__sdfrtp_1 | SCE hold rise, D=1 SCD=0, Q rise | 0.3775 | 1.5 | -358.05 (interpolated) | -85.00 | -273.06 |
| hd | tt_025C_1v80 | Weste-Harris | sky130_fd_sc_hd__sdfrtp_1 | SCE hold rise, D=1 SCD=0, Q rise | 0.255 | 1.5 | -374.68 (interpolated) | -102.50 | -272.19 |
| hd | tt_025C_1v80 | Weste-Harris | sky130_fd_sc_hd__sdfrtp_1 | SCE hold rise, D=1 SCD=0, Q rise | 0.19375 | 1.5 | -383.00 (interpolated) | -113.50 | -269.50 |
| hd | tt_025C_1v80 | Weste-Harris | sky130_fd_sc_hd__sdfrtp_1 | SCE hold rise, D=1 SCD=0, Q rise | 0.625 | 1.5 | -337.25 (interpolated) | -69.00 | -268.25 |
| hd | tt_025C_1v80 | push-out | sky130_fd_sc_hd__sdfrtp_1 | SCE hold rise, D=1 SCD=0, Q rise | 0.01 | 1.5 | -407.94 | -156.00 | -251.94 |
| hd | tt_025C_1v80 | push-out | sky130_fd_sc_hd__sdfrtp_1 | SCE hold fall, D=1 SCD=0, Q fall | 0.01 | 1.5 | -661.85 | -413.00 | -248.85 |
| hd | tt_025C_1v80 | push-out | sky130_fd_sc_hd__sdfrtp_1 | SCE hold rise, D=1 SCD=0, Q rise | 0.5 | 1.5 | -341.42 | -126.00 | -215.43 |
| hd | tt_025C_1v80 | push-out | sky130_fd_sc_hd__sdfrtp_1 | SCE hold fall, D=1 SCD=0, Q fall | 0.5 | 1.5 | -611.20 | -408.00 | -203.20 |
| hd | tt_025C_1v80 | push-out | sky130_fd_sc_hd__sdfrtp_1 | D hold fall, SCE=0 SCD=0, Q rise | 0.01 | 1.5 | -680.16 | -482.00 | -198.16 |
| hd | tt_025C_1v80 | pass-fail | sky130_fd_sc_hd__sdfrtp_1 | SCE hold fall, D=1 SCD=0, Q fall | 0.01 | 1.5 | -661.85 | -420.00 | -241.85 |
| hd | tt_025C_1v80 | pass-fail | sky130_fd_sc_hd__sdfrtp_1 | SCE hold rise, D=1 SCD=0, Q rise | 0.01 | 1.5 | -407.94 | -195.00 | -212.94 |
| hd | tt_025C_1v80 | pass-fail | sky130_fd_sc_hd__sdfrtp_1 | SCE hold fall, D=1 SCD=0, Q fall | 0.5 | 1.5 | -611.20 | -412.00 | -199.20 |
| hd | tt_025C_1v80 | pass-fail | sky130_fd_sc_hd__sdfrtp_1 | SCE hold rise, D=1 SCD=0, Q rise | 0.5 | 1.5 | -341.42 | -150.00 | -191.43 |
| hd | tt_025C_1v80 | pass-fail | sky130_fd_sc_hd__sdfrtp_1 | SCE hold rise, D=1 SCD=0, Q rise | 1.5 | 1.5 | -308.06 | -162.50 | -145.56 |
| hdll | tt_025C_1v80 | Weste-Harris | sky130_fd_sc_hdll__dfrtp_4 | D hold fall | 1.5 | 0.5 | -32.18 | 94.00 | -126.18 |
| hdll | tt_025C_1v80 | Weste-Harris | sky130_fd_sc_hdll__dfrtp_4 | D hold rise | 0.07125 | 1.5 | -177.88 (interpolated) | -87.50 | -90.38 |
| hdll | tt_025C_1v80 | Weste-Harris | sky130_fd_sc_hdll__dfrtp_4 | D hold rise | 0.1325 | 1.5 | -169.62 (interpolated) | -81.00 | -88.62 |
| hdll | tt_025C_1v80 | Weste-Harris | sky130_fd_sc_hdll__dfrtp_4 | D hold rise | 0.040625 | 1.5 | -182.01 (interpolated) | -93.50 | -88.51 |
| hdll | tt_025C_1v80 | Weste-Harris | sky130_fd_sc_hdll__dfrtp_4 | D setup rise | 1.5 | 0.1325 | -7.27 (interpolated) | 79.50 | -86.77 |
| hdll | tt_025C_1v80 | push-out | sky130_fd_sc_hdll__dfrtp_4 | D hold rise | 0.01 | 1.5 | -186.13 | -115.50 | -70.64 |
| hdll | tt_025C_1v80 | push-out | sky130_fd_sc_hdll__dfrtp_4 | D setup rise | 1.5 | 0.07125 | -17.96 (interpolated) | 50.00 | -67.97 |
| hdll | tt_025C_1v80 | push-out | sky130_fd_sc_hdll__dfrtp_4 | D setup rise | 1.5 | 0.1325 | -7.27 (interpolated) | 60.50 | -67.77 |
| hdll | tt_025C_1v80 | push-out | sky130_fd_sc_hdll__dfrtp_4 | D setup rise | 1.5 | 0.01 | -28.66 | 36.00 | -64.66 |
| hdll | tt_025C_1v80 | push-out | sky130_fd_sc_hdll__dfrtp_4 | D setup fall | 1.5 | 0.5 | 110.64 | 174.00 | -63.36 |
| hdll | tt_025C_1v80 | pass-fail | sky130_fd_sc_hdll__dfrtp_4 | D setup rise | 1.5 | 0.1325 | -7.27 (interpolated) | 57.00 | -64.27 |
| hdll | tt_025C_1v80 | pass-fail | sky130_fd_sc_hdll__dfrtp_4 | D setup rise | 1.5 | 0.07125 | -17.96 (interpolated) | 46.00 | -63.97 |
| hdll | tt_025C_1v80 | pass-fail | sky130_fd_sc_hdll__dfrtp_4 | D hold rise | 0.01 | 1.5 | -186.13 | -122.50 | -63.63 |
| hdll | tt_025C_1v80 | pass-fail | sky130_fd_sc_hdll__dfrtp_4 | D setup rise | 1.5 | 0.01 | -28.66 | 32.50 | -61.16 |
| hdll | tt_025C_1v80 | pass-fail | sky130_fd_sc_hdll__dfrtp_4 | D setup fall | 1.5 | 0.5 | 110.64 | 167.00 | -56.36 |

## Side states

Where several side states feed one entry, the written library takes the largest Weste-Harris figure. Each table below counts the written entries that each side state set, and an entry that two side states set with equal figures counts for both.

### Side states of sky130_fd_sc_hd__sdfrtp_1, hd at tt_025C_1v80

| pin | table | side state | written entries it set | written entries |
|---|---|---|---|---|
| D | setup_rising rise_constraint | SCE=0 SCD=0 Q rise | 48 | 48 |
| D | setup_rising rise_constraint | SCE=0 SCD=1 Q rise | 9 | 48 |
| D | setup_rising fall_constraint | SCE=0 SCD=0 Q fall | 28 | 28 |
| D | setup_rising fall_constraint | SCE=0 SCD=1 Q fall | 9 | 28 |
| D | hold_rising rise_constraint | SCE=0 SCD=0 Q fall | 63 | 64 |
| D | hold_rising rise_constraint | SCE=0 SCD=1 Q fall | 9 | 64 |
| D | hold_rising fall_constraint | SCE=0 SCD=0 Q rise | 129 | 130 |
| D | hold_rising fall_constraint | SCE=0 SCD=1 Q rise | 8 | 130 |
| SCD | setup_rising rise_constraint | SCE=1 D=0 Q rise | 29 | 30 |
| SCD | setup_rising rise_constraint | SCE=1 D=1 Q rise | 1 | 30 |
| SCD | setup_rising fall_constraint | SCE=1 D=0 Q fall | 0 | 18 |
| SCD | setup_rising fall_constraint | SCE=1 D=1 Q fall | 18 | 18 |
| SCD | hold_rising rise_constraint | SCE=1 D=0 Q fall | 0 | 36 |
| SCD | hold_rising rise_constraint | SCE=1 D=1 Q fall | 36 | 36 |
| SCD | hold_rising fall_constraint | SCE=1 D=0 Q rise | 20 | 20 |
| SCD | hold_rising fall_constraint | SCE=1 D=1 Q rise | 0 | 20 |
| SCE | setup_rising rise_constraint | D=0 SCD=1 Q rise | 43 | 81 |
| SCE | setup_rising rise_constraint | D=1 SCD=0 Q fall | 39 | 81 |
| SCE | setup_rising fall_constraint | D=0 SCD=1 Q fall | 28 | 28 |
| SCE | setup_rising fall_constraint | D=1 SCD=0 Q rise | 0 | 28 |
| SCE | hold_rising rise_constraint | D=0 SCD=1 Q fall | 14 | 208 |
| SCE | hold_rising rise_constraint | D=1 SCD=0 Q rise | 194 | 208 |
| SCE | hold_rising fall_constraint | none, the table is left out | | |

The levels of SCD under D agreed at the kit's pairs, with a largest difference of 0.50 ps, and SCE=0 SCD=0 was run off them.
The levels of D under SCD disagreed at the kit's pairs, with a largest difference of 40.50 ps, and SCE=1 D=0, SCE=1 D=1 were run off them.

## Conditioning of the holds

A Weste-Harris hold is where the hold curve falls to tpcq, so an error in tpcq moves it by that error divided by the curve's slope there (dtCQ/dtCD between the two lattice samples around the crossing). The table counts the written hold entries whose setting curve crosses flatter than 0.1; a hold at the pass-fail edge has no crossing.

| kit | corner | written hold entries | crossing flatter than 0.1 | at the pass-fail edge |
|---|---|---|---|---|
| hd | tt_025C_1v80 | 620 | 119 | 0 |
| hdll | tt_025C_1v80 | 81 | 0 | 0 |

## Histograms

Shipped minus measured at the kit's own index, in 25 ps bins [low, high); the pictures draw the same bins.

### hd at tt_025C_1v80

Pictures: histogram_hd_tt_025C_1v80_weste_harris.png, histogram_hd_tt_025C_1v80_pushout.png, histogram_hd_tt_025C_1v80_pass_fail.png.

| bin (ps) | Weste-Harris setup | Weste-Harris hold | push-out setup | push-out hold | pass-fail setup | pass-fail hold |
|---|---|---|---|---|---|---|
| -275 to -250 | 0 | 3 | 0 | 1 | 0 | 0 |
| -250 to -225 | 0 | 1 | 0 | 1 | 0 | 1 |
| -225 to -200 | 0 | 1 | 0 | 2 | 0 | 1 |
| -200 to -175 | 0 | 3 | 0 | 4 | 0 | 2 |
| -175 to -150 | 0 | 14 | 0 | 4 | 0 | 0 |
| -150 to -125 | 0 | 8 | 0 | 14 | 0 | 9 |
| -125 to -100 | 4 | 14 | 1 | 8 | 0 | 13 |
| -100 to -75 | 2 | 31 | 5 | 24 | 6 | 11 |
| -75 to -50 | 4 | 21 | 4 | 18 | 4 | 23 |
| -50 to -25 | 6 | 13 | 2 | 16 | 1 | 18 |
| -25 to 0 | 7 | 12 | 9 | 21 | 10 | 21 |
| 0 to 25 | 17 | 8 | 15 | 10 | 3 | 20 |
| 25 to 50 | 14 | 7 | 19 | 9 | 23 | 10 |
| 50 to 75 | 17 | 3 | 13 | 5 | 19 | 7 |
| 75 to 100 | 18 | 1 | 22 | 2 | 11 | 1 |
| 100 to 125 | 14 | 1 | 12 | 5 | 15 | 4 |
| 125 to 150 | 15 | 0 | 16 | 0 | 16 | 3 |
| 150 to 175 | 11 | 0 | 10 | 0 | 12 | 0 |
| 175 to 200 | 4 | 0 | 4 | 0 | 9 | 0 |
| 200 to 225 | 5 | 0 | 4 | 0 | 4 | 0 |
| 225 to 250 | 3 | 0 | 5 | 0 | 6 | 0 |
| 250 to 275 | 0 | 0 | 0 | 0 | 2 | 0 |
| 275 to 300 | 2 | 0 | 2 | 0 | 0 | 0 |
| 300 to 325 | 0 | 0 | 0 | 0 | 2 | 0 |
| 325 to 350 | 0 | 0 | 0 | 0 | 0 | 0 |
| 350 to 375 | 1 | 0 | 1 | 0 | 0 | 0 |
| 375 to 400 | 0 | 0 | 0 | 0 | 1 | 0 |

### hdll at tt_025C_1v80

Pictures: histogram_hdll_tt_025C_1v80_weste_harris.png, histogram_hdll_tt_025C_1v80_pushout.png, histogram_hdll_tt_025C_1v80_pass_fail.png.

| bin (ps) | Weste-Harris setup | Weste-Harris hold | push-out setup | push-out hold | pass-fail setup | pass-fail hold |
|---|---|---|---|---|---|---|
| -150 to -125 | 0 | 1 | 0 | 0 | 0 | 0 |
| -125 to -100 | 0 | 0 | 0 | 0 | 0 | 0 |
| -100 to -75 | 1 | 1 | 0 | 0 | 0 | 0 |
| -75 to -50 | 3 | 0 | 3 | 1 | 3 | 1 |
| -50 to -25 | 1 | 2 | 2 | 3 | 2 | 2 |
| -25 to 0 | 4 | 7 | 3 | 2 | 1 | 1 |
| 0 to 25 | 5 | 4 | 3 | 4 | 4 | 3 |
| 25 to 50 | 2 | 0 | 4 | 3 | 4 | 3 |
| 50 to 75 | 1 | 1 | 2 | 2 | 3 | 4 |
| 75 to 100 | 1 | 1 | 1 | 3 | 0 | 1 |
| 100 to 125 | 0 | 0 | 0 | 0 | 1 | 3 |

## Delay medians against the kits

Each cell's own median error of its delays and slews against its kit's tables, beside signoff's pooled median of the library and its recorded constraint median, from reports/medians.json (slipwindow medians --signoff build/signoff/hd --signoff build/signoff/hdll --out reports/medians.md --commit 9d87a04).

| kit | corner | cell | cell's median (%) | entries | signoff's pooled median (%) | signoff's constraint median (%) | signoff's run |
|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | 19.82 | 324 | 20.75 | 40.14 | signoff/hd.toml at commit 9d87a04, verdict PARTIAL |
| hd | tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | 24.73 | 196 | 20.75 | 40.14 | signoff/hd.toml at commit 9d87a04, verdict PARTIAL |
| hd | tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | 21.87 | 294 | 20.75 | 40.14 | signoff/hd.toml at commit 9d87a04, verdict PARTIAL |
| hdll | tt_025C_1v80 | sky130_fd_sc_hdll__dfrtp_4 | 19.43 | 836 | 19.43 | 30.34 | signoff/hdll.toml at commit 9d87a04, verdict PARTIAL |

## hd against hdll

Each twin is compared at equal physical slews (index times slew_derate_from_library, 1.0 in hd and 0.75 in hdll) at every pair of hd's own constraint index. hd is measured on its own index; hdll is measured at the same physical slews by extra jobs of the full scope that are not written into its Liberty grid. hdll's shipped value is its table interpolated at that pair, and is compared only where its index covers it, and a physical slew past the end of hdll's index is outside its table. The hdll tables were made with a pre-driver waveform (driver_model snps_predriver), while the project drives straight ramps in both kits, so part of a shipped difference is one of definition. Where a pin is measured in more than one side state, each kit's figure is the larger over the side states measured at the pair, as the written tables take the worse side state, and twins.csv names the side states that set each kit's Weste-Harris figure. Differences are hdll minus hd.

At tt_025C_1v80, Q of sky130_fd_sc_hd__dfrtp_4 carries 0.5 fF and Q of sky130_fd_sc_hdll__dfrtp_4 0.5 fF while their constraints are measured, the first load of each kit's CLK to Q table.

The 5 largest disagreements of the shipped tables and of each criterion:

| compared | hd cell | arc | CLK (ns, physical) | D (ns, physical) | hd (ps) | hdll (ps) | hdll minus hd (ps) |
|---|---|---|---|---|---|---|---|
| shipped | sky130_fd_sc_hd__dfrtp_4 | D setup fall | 0.5 | 0.5 | 203.42 | 223.83 | 20.41 |
| shipped | sky130_fd_sc_hd__dfrtp_4 | D setup fall | 0.5 | 0.01 | -4.71 | 11.74 | 16.45 |
| shipped | sky130_fd_sc_hd__dfrtp_4 | D hold fall | 0.5 | 0.5 | -122.51 | -137.80 | -15.29 |
| shipped | sky130_fd_sc_hd__dfrtp_4 | D setup fall | 0.01 | 0.5 | 321.21 | 334.53 | 13.32 |
| shipped | sky130_fd_sc_hd__dfrtp_4 | D hold fall | 0.5 | 0.01 | 75.84 | 63.91 | -11.94 |
| Weste-Harris | sky130_fd_sc_hd__dfrtp_4 | D hold fall | 1.5 | 0.5 | -65.50 | 91.00 | 156.50 |
| Weste-Harris | sky130_fd_sc_hd__dfrtp_4 | D setup fall | 0.01 | 1.5 | 560.00 | 617.50 | 57.50 |
| Weste-Harris | sky130_fd_sc_hd__dfrtp_4 | D hold fall | 0.5 | 0.01 | 139.00 | 84.00 | -55.00 |
| Weste-Harris | sky130_fd_sc_hd__dfrtp_4 | D hold fall | 1.5 | 1.5 | -346.00 | -399.50 | -53.50 |
| Weste-Harris | sky130_fd_sc_hd__dfrtp_4 | D setup fall | 0.5 | 1.5 | 496.50 | 549.50 | 53.00 |
| push-out | sky130_fd_sc_hd__dfrtp_4 | D setup fall | 0.01 | 1.5 | 550.00 | 606.50 | 56.50 |
| push-out | sky130_fd_sc_hd__dfrtp_4 | D setup fall | 0.5 | 1.5 | 484.50 | 536.00 | 51.50 |
| push-out | sky130_fd_sc_hd__dfrtp_4 | D setup fall | 1.5 | 1.5 | 472.00 | 523.00 | 51.00 |
| push-out | sky130_fd_sc_hd__dfrtp_4 | D hold fall | 0.01 | 1.5 | -449.50 | -495.50 | -46.00 |
| push-out | sky130_fd_sc_hd__dfrtp_4 | D hold fall | 0.5 | 1.5 | -409.00 | -453.50 | -44.50 |
| pass-fail | sky130_fd_sc_hd__dfrtp_4 | D setup fall | 0.01 | 1.5 | 540.50 | 596.00 | 55.50 |
| pass-fail | sky130_fd_sc_hd__dfrtp_4 | D hold fall | 0.01 | 1.5 | -505.50 | -560.50 | -55.00 |
| pass-fail | sky130_fd_sc_hd__dfrtp_4 | D setup fall | 0.5 | 1.5 | 475.50 | 526.50 | 51.00 |
| pass-fail | sky130_fd_sc_hd__dfrtp_4 | D setup fall | 1.5 | 1.5 | 462.00 | 513.00 | 51.00 |
| pass-fail | sky130_fd_sc_hd__dfrtp_4 | D hold fall | 1.5 | 1.5 | -427.50 | -478.50 | -51.00 |

The largest disagreement of each pin, by size:

| hd cell | pin | compared | arc | CLK (ns, physical) | D (ns, physical) | hdll minus hd (ps) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | D | shipped | setup fall | 0.5 | 0.5 | 20.41 |
| sky130_fd_sc_hd__dfrtp_4 | D | Weste-Harris | hold fall | 1.5 | 0.5 | 156.50 |
| sky130_fd_sc_hd__dfrtp_4 | D | push-out | setup fall | 0.01 | 1.5 | 56.50 |
| sky130_fd_sc_hd__dfrtp_4 | D | pass-fail | setup fall | 0.01 | 1.5 | 55.50 |

Twin figures that were not measured, by physical slew pair:

| hd cell | kit | CLK (ns, physical) | D (ns, physical) | figures | reason |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | hd | 1.5 | 0.01 | 1 | missed: not met up to 308.0 ps, where tCQ is 340.60 ps |
| sky130_fd_sc_hd__dfrtp_4 | hdll | 1.5 | 0.01 | 1 | missed: not met up to 308.0 ps, where tCQ is 365.09 ps |

| hd cell | hdll twin |
|---|---|
| sky130_fd_sc_hd__dfxtp_1 | none: the hdll kit ships no dfxtp cell |
| sky130_fd_sc_hd__dfrtp_4 | sky130_fd_sc_hdll__dfrtp_4, compared above |
| sky130_fd_sc_hd__sdfrtp_1 | sky130_fd_sc_hdll__sdfrtp_1, not characterised yet |
| sky130_fd_sc_hd__edfxtp_1 | none: the hdll kit ships no edfxtp cell |
| sky130_fd_sc_hd__dlxtp_1 | none: the hdll kit ships no dlxtp cell: its dlxtn latch is open while GATE_N is low, and its dlrtp latch has a reset pin |

# Median errors against the kits' tables

Written by `slipwindow medians --signoff build/signoff/hd --signoff build/signoff/hdll --out reports/medians.md --commit 9d87a04` from signoff's out folders.

signoff's reference check takes the median error of the written delays and slews against the kit's tables of a corner, over all cells, and judges it against the bound for plain or extracted netlists. Constraints are pooled apart and only recorded. Each entry's error below is |own − kit| / |kit| from the own_ps and kit_ps columns of signoff's models/reference.CORNER.csv, split by cell, and the median of all the rows agrees with signoff's figure to the CSV's six significant digits.

## hd

Read from build/signoff/hd, written by signoff 1.6c with the configuration signoff/hd.toml at commit 9d87a04 (verdict PARTIAL).

| library | sha256 |
|---|---|
| libs/hd/tt_025C_1v80/tt_025C_1v80.lib | 3b6eee0614a7d45f |

signoff's notes on the reference check:

- corner tt_025C_1v80: constraints, whose definitions vary, are 40% from the kit's at the median and are not judged here

### hd at tt_025C_1v80

| figure | signoff (%) | from the CSV (%) | entries | signoff item |
|---|---|---|---|---|
| kit_median_error_tt_025C_1v80_plain_pct | 20.749 | 20.749 | 814 | tt_025C_1v80/plain: pass |
| kit_median_error_tt_025C_1v80_constraints_pct | 40.136 | 40.136 | 1135 | recorded, not judged |

Delays and slews, median error in % with the count of entries in parentheses:

| cell | all | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 19.82 (324) | 33.28 (49) | 19.44 (113) | 16.17 (49) | 17.66 (113) |
| sky130_fd_sc_hd__dfxtp_1 | 24.73 (196) | 28.43 (49) | 37.88 (49) | 13.55 (49) | 15.21 (49) |
| sky130_fd_sc_hd__sdfrtp_1 | 21.87 (294) | 27.63 (49) | 25.50 (98) | 24.65 (49) | 17.92 (98) |

Constraints:

| cell | timing type | table | entries | median error (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | all | all | 231 | 34.92 |
| sky130_fd_sc_hd__dfrtp_4 | hold_rising | rise_constraint | 81 | 44.32 |
| sky130_fd_sc_hd__dfrtp_4 | setup_rising | fall_constraint | 60 | 13.50 |
| sky130_fd_sc_hd__dfrtp_4 | setup_rising | rise_constraint | 90 | 34.46 |
| sky130_fd_sc_hd__dfxtp_1 | all | all | 213 | 33.37 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | rise_constraint | 81 | 45.33 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | fall_constraint | 60 | 11.91 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | rise_constraint | 72 | 32.93 |
| sky130_fd_sc_hd__sdfrtp_1 | all | all | 691 | 43.06 |
| sky130_fd_sc_hd__sdfrtp_1 | hold_rising | fall_constraint | 150 | 44.51 |
| sky130_fd_sc_hd__sdfrtp_1 | hold_rising | rise_constraint | 308 | 62.38 |
| sky130_fd_sc_hd__sdfrtp_1 | setup_rising | fall_constraint | 74 | 25.42 |
| sky130_fd_sc_hd__sdfrtp_1 | setup_rising | rise_constraint | 159 | 33.39 |

## hdll

Read from build/signoff/hdll, written by signoff 1.6c with the configuration signoff/hdll.toml at commit 9d87a04 (verdict PARTIAL).

| library | sha256 |
|---|---|
| build/kit/hdll/sky130_fd_sc_hdll__dfrtp_4.spice | 2015ee81ee192005 |
| libs/hdll/tt_025C_1v80/tt_025C_1v80.lib | dc8a981cbb4d407a |

signoff's notes on the reference check:

- corner tt_025C_1v80: constraints, whose definitions vary, are 30% from the kit's at the median and are not judged here

### hdll at tt_025C_1v80

| figure | signoff (%) | from the CSV (%) | entries | signoff item |
|---|---|---|---|---|
| kit_median_error_tt_025C_1v80_plain_pct | 19.433 | 19.433 | 836 | tt_025C_1v80/plain: pass |
| kit_median_error_tt_025C_1v80_constraints_pct | 30.341 | 30.341 | 198 | recorded, not judged |

Delays and slews, median error in % with the count of entries in parentheses:

| cell | all | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | 19.43 (836) | 32.19 (49) | 15.36 (369) | 17.84 (49) | 23.42 (369) |

Constraints:

| cell | timing type | table | entries | median error (%) |
|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | all | all | 198 | 30.34 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | rise_constraint | 81 | 37.95 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | fall_constraint | 45 | 9.21 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | rise_constraint | 72 | 30.88 |

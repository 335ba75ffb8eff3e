# Median errors against the kits' tables

Written by `slipwindow medians --signoff build/signoff/hd --signoff build/signoff/hdll --out reports/medians.md --commit 6f86b9e` from signoff's out folders.

signoff's reference check takes the median error of the written delays and slews against the kit's tables of a corner, over all cells, and judges it against the bound for plain or extracted netlists. Constraints are pooled apart and only recorded. Each entry's error below is |own − kit| / |kit| from the own_ps and kit_ps columns of signoff's models/reference.CORNER.csv, split by cell, and the median of all the rows agrees with signoff's figure to the CSV's six significant digits.

## hd

Read from build/signoff/hd, written by signoff 1.6c with the configuration signoff/hd.toml at commit 6f86b9e (verdict PARTIAL).

| library | sha256 |
|---|---|
| libs/hd/tt_025C_1v80/tt_025C_1v80.lib | 06bef862c9c38024 |

signoff's notes on the reference check:

- corner tt_025C_1v80: constraints, whose definitions vary, are 44% from the kit's at the median and are not judged here

### hd at tt_025C_1v80

| figure | signoff (%) | from the CSV (%) | entries | signoff item |
|---|---|---|---|---|
| kit_median_error_tt_025C_1v80_plain_pct | 20.749 | 20.749 | 814 | tt_025C_1v80/plain: pass |
| kit_median_error_tt_025C_1v80_constraints_pct | 43.578 | 43.578 | 660 | recorded, not judged |

Delays and slews, median error in % with the count of entries in parentheses:

| cell | all | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 19.82 (324) | 33.28 (49) | 19.44 (113) | 16.17 (49) | 17.66 (113) |
| sky130_fd_sc_hd__dfxtp_1 | 24.73 (196) | 28.43 (49) | 37.88 (49) | 13.55 (49) | 15.21 (49) |
| sky130_fd_sc_hd__sdfrtp_1 | 21.87 (294) | 27.63 (49) | 25.50 (98) | 24.65 (49) | 17.92 (98) |

Constraints:

| cell | timing type | table | entries | median error (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | all | all | 114 | 40.41 |
| sky130_fd_sc_hd__dfrtp_4 | hold_rising | rise_constraint | 56 | 44.37 |
| sky130_fd_sc_hd__dfrtp_4 | setup_rising | fall_constraint | 9 | 15.41 |
| sky130_fd_sc_hd__dfrtp_4 | setup_rising | rise_constraint | 49 | 34.62 |
| sky130_fd_sc_hd__dfxtp_1 | all | all | 107 | 38.22 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | rise_constraint | 49 | 50.26 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | fall_constraint | 9 | 14.83 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | rise_constraint | 49 | 34.50 |
| sky130_fd_sc_hd__sdfrtp_1 | all | all | 439 | 45.45 |
| sky130_fd_sc_hd__sdfrtp_1 | hold_rising | fall_constraint | 153 | 42.30 |
| sky130_fd_sc_hd__sdfrtp_1 | hold_rising | rise_constraint | 177 | 63.91 |
| sky130_fd_sc_hd__sdfrtp_1 | setup_rising | fall_constraint | 42 | 25.03 |
| sky130_fd_sc_hd__sdfrtp_1 | setup_rising | rise_constraint | 67 | 31.25 |

## hdll

Read from build/signoff/hdll, written by signoff 1.6c with the configuration signoff/hdll.toml at commit 6f86b9e (verdict PARTIAL).

| library | sha256 |
|---|---|
| build/kit/hdll/sky130_fd_sc_hdll__dfrtp_4.spice | 2015ee81ee192005 |
| libs/hdll/tt_025C_1v80/tt_025C_1v80.lib | 5dd1de0ca7ce8ddb |

signoff's notes on the reference check:

- corner tt_025C_1v80: constraints, whose definitions vary, are 34% from the kit's at the median and are not judged here

### hdll at tt_025C_1v80

| figure | signoff (%) | from the CSV (%) | entries | signoff item |
|---|---|---|---|---|
| kit_median_error_tt_025C_1v80_plain_pct | 19.433 | 19.433 | 836 | tt_025C_1v80/plain: pass |
| kit_median_error_tt_025C_1v80_constraints_pct | 33.923 | 33.923 | 90 | recorded, not judged |

Delays and slews, median error in % with the count of entries in parentheses:

| cell | all | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | 19.43 (836) | 32.19 (49) | 15.36 (369) | 17.84 (49) | 23.42 (369) |

Constraints:

| cell | timing type | table | entries | median error (%) |
|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | all | all | 90 | 33.92 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | rise_constraint | 36 | 39.53 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | fall_constraint | 12 | 10.96 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | rise_constraint | 42 | 32.40 |

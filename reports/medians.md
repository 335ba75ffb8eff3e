# Median errors against the kits' tables

Written by `slipwindow medians --signoff build/signoff/hd --signoff build/signoff/hdll --out reports/medians.md --commit 621bb5a` from signoff's out folders.

signoff's reference check takes the median error of the written delays and slews against the kit's tables of a corner, over all cells, and judges it against the bound for plain or extracted netlists. Constraints are pooled apart and only recorded. Each entry's error below is |own − kit| / |kit| from the own_ps and kit_ps columns of signoff's models/reference.CORNER.csv, split by cell, and the median of all the rows agrees with signoff's figure to the CSV's six significant digits.

## hd

Read from build/signoff/hd, written by signoff 1.6c with the configuration signoff/hd.toml at commit 621bb5a (verdict PARTIAL).

| library | sha256 |
|---|---|
| libs/hd/tt_025C_1v80/tt_025C_1v80.lib | 8c888b8e896d48e6 |

signoff's notes on the reference check:

- corner tt_025C_1v80: constraints, whose definitions vary, are 34% from the kit's at the median and are not judged here

### hd at tt_025C_1v80

| figure | signoff (%) | from the CSV (%) | entries | signoff item |
|---|---|---|---|---|
| kit_median_error_tt_025C_1v80_plain_pct | 20.271 | 20.271 | 520 | tt_025C_1v80/plain: pass |
| kit_median_error_tt_025C_1v80_constraints_pct | 34.357 | 34.358 | 354 | recorded, not judged |

Delays and slews, median error in % with the count of entries in parentheses:

| cell | all | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | 19.82 (324) | 33.28 (49) | 19.44 (113) | 16.17 (49) | 17.66 (113) |
| sky130_fd_sc_hd__dfxtp_1 | 24.73 (196) | 28.43 (49) | 37.88 (49) | 13.55 (49) | 15.22 (49) |

Constraints:

| cell | timing type | table | entries | median error (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_4 | all | all | 177 | 34.31 |
| sky130_fd_sc_hd__dfrtp_4 | hold_rising | rise_constraint | 64 | 44.52 |
| sky130_fd_sc_hd__dfrtp_4 | setup_rising | fall_constraint | 64 | 13.50 |
| sky130_fd_sc_hd__dfrtp_4 | setup_rising | rise_constraint | 49 | 34.62 |
| sky130_fd_sc_hd__dfxtp_1 | all | all | 177 | 34.41 |
| sky130_fd_sc_hd__dfxtp_1 | hold_rising | rise_constraint | 64 | 46.08 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | fall_constraint | 64 | 13.31 |
| sky130_fd_sc_hd__dfxtp_1 | setup_rising | rise_constraint | 49 | 34.50 |

## hdll

Read from build/signoff/hdll, written by signoff 1.6c with the configuration signoff/hdll.toml at commit 621bb5a (verdict PARTIAL).

| library | sha256 |
|---|---|
| build/kit/hdll/sky130_fd_sc_hdll__dfrtp_4.spice | 2015ee81ee192005 |
| libs/hdll/tt_025C_1v80/tt_025C_1v80.lib | 427598d2804c8c50 |

signoff's notes on the reference check:

- corner tt_025C_1v80: constraints, whose definitions vary, are 30% from the kit's at the median and are not judged here

### hdll at tt_025C_1v80

| figure | signoff (%) | from the CSV (%) | entries | signoff item |
|---|---|---|---|---|
| kit_median_error_tt_025C_1v80_plain_pct | 19.434 | 19.434 | 836 | tt_025C_1v80/plain: pass |
| kit_median_error_tt_025C_1v80_constraints_pct | 30.341 | 30.341 | 126 | recorded, not judged |

Delays and slews, median error in % with the count of entries in parentheses:

| cell | all | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | 19.43 (836) | 32.19 (49) | 15.36 (369) | 17.85 (49) | 23.42 (369) |

Constraints:

| cell | timing type | table | entries | median error (%) |
|---|---|---|---|---|
| sky130_fd_sc_hdll__dfrtp_4 | all | all | 126 | 30.34 |
| sky130_fd_sc_hdll__dfrtp_4 | hold_rising | rise_constraint | 42 | 39.74 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | fall_constraint | 42 | 13.05 |
| sky130_fd_sc_hdll__dfrtp_4 | setup_rising | rise_constraint | 42 | 32.40 |

# Convergence of the largest time step, hd tt_025C_1v80

Written by `slipwindow converge` for sky130_fd_sc_hd__dfxtp_1 at its worst slew pair, CLK 1.5 ns and D 1.5 ns. A step converges when a quarter of it moves the Weste-Harris setup, tpcq and hold of both Q edges by less than 0.5 ps.

| step (ps) | Q edge | setup (ps) | tpcq (ps) | hold (ps) | transients |
|---|---|---|---|---|---|
| 1 | rise | 121.50 | 290.14 | -160.50 | 51 |
| 1 | fall | 475.00 | 270.33 | -102.00 | 55 |
| 0.5 | rise | 121.50 | 290.13 | -160.50 | 51 |
| 0.5 | fall | 475.00 | 270.33 | -102.00 | 55 |
| 0.25 | rise | 121.50 | 290.13 | -161.00 | 51 |
| 0.25 | fall | 475.00 | 270.32 | -102.00 | 55 |

| step (ps) | largest move against a quarter step (ps) | converged |
|---|---|---|
| 1 | 0.50 | yes |

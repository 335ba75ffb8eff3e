# Convergence of the largest time step, hd tt_025C_1v80

Written by `slipwindow converge` for sky130_fd_sc_hd__dfxtp_1 at its worst slew pair, CLK 1.5 ns and D 1.5 ns. A step converges when a quarter of it moves the Weste-Harris setup, tpcq and hold of both Q edges by less than 0.5 ps. The figures are lattice points 0.5 ps apart, so the moves are taken between the positions where each condition turns, interpolated between the two lattice samples around it; the move of the lattice figures is shown beside them.

| step (ps) | Q edge | setup (ps) | tpcq (ps) | hold (ps) | setup position (ps) | hold position (ps) | transients |
|---|---|---|---|---|---|---|---|
| 8 | rise | 121.5 | 290.21 | -168.0 | 121.55 | -168.30 | 46 |
| 8 | fall | 475.0 | 270.35 | -102.0 | 475.22 | -102.04 | 43 |
| 4 | rise | 121.5 | 290.21 | -168.0 | 121.55 | -168.13 | 46 |
| 4 | fall | 475.0 | 270.35 | -102.0 | 475.23 | -102.03 | 43 |
| 2 | rise | 121.5 | 290.19 | -167.0 | 121.52 | -167.28 | 46 |
| 2 | fall | 475.0 | 270.34 | -102.0 | 475.18 | -102.00 | 43 |
| 1 | rise | 121.5 | 290.18 | -167.5 | 121.51 | -167.61 | 47 |
| 1 | fall | 475.0 | 270.31 | -101.5 | 475.16 | -101.98 | 44 |
| 0.5 | rise | 121.5 | 290.18 | -167.5 | 121.51 | -167.69 | 47 |
| 0.5 | fall | 475.0 | 270.31 | -101.5 | 475.16 | -101.98 | 44 |

| step (ps) | largest move against a quarter step (ps) | lattice figures' move (ps) | converged |
|---|---|---|---|
| 8 | 1.02 | 1.0 | no |
| 4 | 0.52 | 0.5 | no |
| 2 | 0.41 | 0.5 | yes |

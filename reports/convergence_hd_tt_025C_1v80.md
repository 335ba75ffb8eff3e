# Convergence of the largest time step, hd tt_025C_1v80

Written by `slipwindow converge` for sky130_fd_sc_hd__dfxtp_1 at its worst slew pair, CLK 1.5 ns and D 1.5 ns. A step converges when a quarter of it moves the Weste-Harris setup, tpcq and hold of both Q edges by less than 0.5 ps. The figures are lattice points 0.5 ps apart, so the moves are taken between the positions where each condition turns, interpolated between the two lattice samples around it; the move of the lattice figures is shown beside them.

| step (ps) | Q edge | setup (ps) | tpcq (ps) | hold (ps) | setup position (ps) | hold position (ps) | transients |
|---|---|---|---|---|---|---|---|
| 2 | rise | 121.5 | 290.14 | -160.0 | 121.52 | -160.32 | 52 |
| 2 | fall | 475.0 | 270.36 | -102.0 | 475.23 | -102.34 | 62 |
| 1 | rise | 121.5 | 290.14 | -160.5 | 121.52 | -160.67 | 52 |
| 1 | fall | 475.0 | 270.33 | -102.0 | 475.21 | -102.32 | 56 |
| 0.5 | rise | 121.5 | 290.13 | -160.5 | 121.52 | -160.71 | 52 |
| 0.5 | fall | 475.0 | 270.32 | -102.0 | 475.19 | -102.32 | 56 |

| step (ps) | largest move against a quarter step (ps) | lattice figures' move (ps) | converged |
|---|---|---|---|
| 2 | 0.39 | 0.5 | yes |

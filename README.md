# slip-window

slip-window characterises the setup and hold of sky130 sequential cells again with ngspice, by
the Weste-Harris method and two other criteria, and writes Liberty that OpenSTA and Yosys read.
Every table it writes comes from its own ngspice runs on the kit's netlists; the shipped tables
are read only to compare with.

## Set-up and use

On a fresh machine, with the process kits in `$PDK_ROOT`, the first command installs the package
and runs the main job, the sample scope; the second runs the tests.

    python3 -m pip install -e ".[test]" && python3 -m slipwindow run
    python3 -m pytest -q

The sample scope characterises sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80 afresh into
`build/sample/`. `python3 -m slipwindow run --scope full` characterises every cell and corner
that is built so far and writes the libraries that are committed under `libs/`.

| command | what it does |
|---|---|
| `slipwindow run [--scope sample\|full] [--stages ...] [--jobs N]` | the kit, measure, model and compare stages, and for the full scope the direct runs on every written fragment |
| `slipwindow converge` | the convergence test of the largest time step, written to `reports/` |
| `python3 -m directrun run --liberty LIB --cell CELL --netlist NETLIST --kit hd --corner CORNER` | the independent direct runs at the unseen slew pairs |
| `python3 -m directrun gate --liberty LIB --results RESULTS` | the direct-run accuracy gate |

## Tools

The project needs ngspice 45 with libngspice, the sky130A kit and sky130_fd_sc_hdll in
`$PDK_ROOT`, OpenSTA and Yosys, and the sign-off command `signoff`, which judges every library
the project ships (`signoff run signoff/hd.toml`). Only a run whose last line is SIGNOFF PASS is
signed off. `signoff/pending` lists what is not met or not built yet.

Liberty is read with liberty-parser. The method and its definitions are in `doc/method.rst`,
and the findings of the design review with the tests that cover them in `doc/design_review.rst`.

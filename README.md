# slip-window

slip-window characterises the setup and hold of sky130 sequential cells again with ngspice, by
the Weste-Harris method and two other criteria, and writes Liberty that OpenSTA and Yosys read.
Every table it writes comes from its own ngspice runs on the kit's schematic netlists, which
carry neither wiring capacitance nor junction areas, so its delays and constraints are those of
the schematic and not of the drawn cell until netlists extracted with Magic are measured (a later
release); the shipped tables are read only to compare with.

## Set-up and use

On a fresh machine, with the process kits in `$PDK_ROOT`, the first command installs the package
and runs the main job, the sample scope; the second runs the tests.

    python3 -m pip install -e ".[test]" && python3 -m slipwindow run
    python3 -m pytest -q

The sample scope characterises sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hdll__dfrtp_4 at
tt_025C_1v80 afresh into `build/sample/`, on the grids of the committed fragments under `libs/`. `python3 -m slipwindow run
--scope full` characterises every cell and corner that is built so far, refines the grid of each
constraint table by rule (each round reads the centre and the side midpoints of every cell), runs
the direct runs a third along every side of every cell of each written table, where no round
measured, and writes the libraries that are committed under `libs/` with their records under
`reports/direct/`. It refuses every stage but the kit stage while `slipwindow/`, `directrun/` or
`decks/` differ from the commit, because each record names the commit of the code that made it.

| command | what it does |
|---|---|
| `slipwindow run [--scope sample\|full] [--stages ...] [--kits ...] [--cells ...] [--jobs N]` | the kit, measure, model and compare stages, and for the full scope the direct runs on every written fragment; `--stages` runs exactly the stages named, for every kit of the scope, and `--cells` measures only the cells named, the library keeping the fragments already written of the others. Each measured cell's summary counts its transients run once more after ngspice stopped them, its failed constraint jobs, failed delay and capacitance points and left-out tables apart, and gives the CPU per constraint job against the budget of 25 CPU-seconds a job at tt |
| `slipwindow converge [--steps ...]` | the convergence test of the largest time step, written to `reports/` |
| `slipwindow converge --far [--jobs N]` | tCQ far from the clock at the slowest clock ramp of every cell of the full scope, per side state and Q edge, at leads around the far stimulus's, written to `reports/far_lead_CORNER.md` |
| `slipwindow medians --signoff build/signoff/hd [--signoff build/signoff/hdll] --out FILE --commit C` | each kit's and each cell's median error against the kit's tables, from signoff's reference check (FILE and its `.json` record) |
| `slipwindow report [--out DIR]` | findings against the shipped tables, the hd and hdll twin table and the histograms, from the committed figure records and the kits' Liberty, with no simulation |
| `slipwindow report --signoff build/signoff/shipped_hd [--signoff ...]` | each shipped setup or hold that signoff's arcs check fails must be optimistic in `reports/findings.csv` |
| `python3 -m directrun run --liberty LIB --cell CELL --netlist NETLIST --kit hd\|hdll --corner CORNER [--sides] [--point S,S]` | the independent direct runs at the three locked points of each table, or a third along every side of every cell |
| `python3 -m directrun gate --liberty LIB --results RESULTS [--sides]` | the direct-run accuracy gate, which also fails a table index that is neither the kit's nor a midpoint of a coarser level |
| `python3 -m directrun criteria --results RESULTS --measure MEASURE --point S,S` | every criterion of the measure output against the direct runs at one pair |
| `python3 -m directrun check ...` | the gate and the criteria check together |
| `python3 -m directrun committed --libs libs --records reports/direct` | every committed fragment has a passing record of its sides |

Transients are cached in `build/run/`, keyed by the deck, the files it reads and every parameter,
so a run after a change simulates only what the change touches.

## Tables left out

A constraint table whose figures miss their rule is left out of the written library, and its
reason is a `miss:` row of `signoff/pending`. A timing tool that reads the library then has no
constraint for that edge of the pin and checks nothing there, without a warning. Each committed
library leaves out these tables:

| library | cell | pin | table left out | what a timing tool does not check |
|---|---|---|---|---|
| `libs/hd/tt_025C_1v80` | sky130_fd_sc_hd__dfxtp_1 | D | hold_rising fall_constraint | the hold of a falling D at the rising edge of CLK |
| `libs/hd/tt_025C_1v80` | sky130_fd_sc_hd__dfrtp_4 | D | hold_rising fall_constraint | the hold of a falling D at the rising edge of CLK |
| `libs/hd/tt_025C_1v80` | sky130_fd_sc_hd__sdfrtp_1 | SCE | hold_rising fall_constraint | the hold of a falling SCE at the rising edge of CLK |
| `libs/hdll/tt_025C_1v80` | sky130_fd_sc_hdll__dfrtp_4 | D | hold_rising fall_constraint | the hold of a falling D at the rising edge of CLK |

In dfxtp_1 and both dfrtp_4 the Weste-Harris hold of a rising Q has no figure at the slowest clock
slews, because the setup curve dips below its settled delay there (Measurement method, Criteria).
In sdfrtp_1 the hold of a falling SCE, which the full scope at commit 08e73f4 measures 10 × 9,
passed at all 161 of its points a third along the sides in a direct run of that table alone, but a
fragment is written only once every table of its cell has passed there in one run, and the direct
runs of the cell's other eleven tables have not been made with it. With two of a cell of this table
in a register-to-register path, OpenSTA 3.1.0 reports the check of the kept edge of the pin at the
capturing flip-flop, and for the left-out edge `report_checks` with `-rise_to` or `-fall_to`
answers "No paths found". A path that ends in a left-out edge at one of these cells must therefore
be checked by other means before sign-off, for instance against the kit's own table or with a
transient of the path. `tests/test_left_out.py` holds this table to the committed figure records
and to the `miss:` rows, and runs OpenSTA on each library to confirm both answers.

## Tools

The project needs ngspice 45 with libngspice, the sky130A kit and sky130_fd_sc_hdll in
`$PDK_ROOT`, OpenSTA and Yosys, and the sign-off command `signoff`, which judges every library
the project ships (`signoff run signoff/hd.toml` and `signoff run signoff/hdll.toml`). Only a
run whose last line is SIGNOFF PASS is signed off. `signoff/pending` lists what is not met or not
built yet. The hdll cells are measured and signed off on the kit stage's conversion of the kit's
CDL (`build/kit/hdll/CELL.spice`), which signoff reads through its netlist key, so the kit stage
must have run before `signoff run signoff/hdll.toml`. `reports/medians.md` gives each kit's median
error against its shipped tables and each cell's own, from the rows of signoff's reference check.

## Findings

`reports/findings.md` answers where the shipped hd and hdll setup and hold tables are optimistic,
under which criterion, and where the two kits disagree. `reports/findings.csv` holds every row,
`reports/twins.csv` the twin table, and `reports/histogram_KIT_CORNER_CRITERION.png` the margins
of each kit's own entries. They are written by `slipwindow report` from the figure records that
the full scope commits beside each fragment (`libs/KIT/CORNER/CELL.figures.json`), and CI writes
them again and fails on any difference. `signoff/shipped_hd.toml` and `signoff/shipped_hdll.toml`
run signoff's arcs check on the kits' own Liberty; those runs fail where a shipped table is
optimistic, and CI holds the findings to them.

Liberty is read with liberty-parser. The method and its definitions are in `doc/method.rst`,
and the findings of the design review with the tests that cover them in `doc/design_review.rst`.

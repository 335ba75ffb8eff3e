Design review
=============

Two reviews of the plan gave these findings before it was built. The first gave findings R1 to
R12; the second, which read the plan and the specification and simulated nothing, gave cases S1
to S3. Each finding is listed with its failing case, its severity, the fix and what covers it
now. A finding whose part is not built yet names that part and its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - The budgets did not add up: at ss a transient spans 45 ns and costs 3 to 4.5 s, one pin at
       tt on the bare grid needed 7 to 16 CPU-minutes, and a three-corner sample about 3.9 h on
       2 cores.
     - high
     - Budgets from measured seconds; the sample is one flip-flop at tt; windows sized per slew
       and corner; searches seeded from neighbouring slew pairs; the full scope is a batch job
       whose libraries CI judges without rebuilding them.
     - ``.ci/run`` prints each stage's time and the sample's transient count. On a clean clone at
       commit 42e4615 under ``taskset -c 0,1`` with an empty HOME it took 966 s (16.1 minutes):
       tests 74 s, sample 473 s (113 jobs on the refined grids, 15.2 transients a job of which
       13.5 simulated), direct runs 209 s with one worker, because ``nproc`` followed
       ``OMP_NUM_THREADS=1``, and ``signoff run`` 203 s. With hdll dfrtp_4 in the sample, at
       commit da43d3e, it took 1936 s (32.3 minutes): tests 141 s, sample 1251 s (hd dfxtp_1
       552 s, hdll dfrtp_4 697 s with 84 jobs of 16.6 transients, 14.9 simulated), direct runs
       291 s, ``signoff run`` 235 s for hd (222 s of them its faults) and 8 s for hdll. The CPU
       budget of a constraint job (W6) and the sample's 15 minutes were missed and listed in
       ``signoff/pending``. At commits ec1d673 and 2dca6bd the sample with its direct runs took
       1013 s and 1080 s, and the budget per job was met in the first and missed by one job in
       the second (W6); both stay listed.
   * - R2
     - hdll's ``slew_derate_from_library`` is 0.75 and its driver is a pre-driver; ramps built as
       slew / 0.6 made hdll edges 33 % slow, and twins compared at equal index disagreed by
       812 ps where equal physical slews give 71 ps.
     - high
     - Each kit's own thresholds and derate set its ramps and written transitions; twins are
       compared at equal physical slews; the report states the pre-driver difference.
     - ``tests/test_kit.py``: a 0.5 ns index is a 0.833 ns ramp in hd and 0.625 ns in hdll, read
       from the kits' headers. The twin comparison is not built yet (``plan:report:twins``).
   * - R3
     - One configuration and one pending list for both scopes left the committed full libraries
       judged by nothing, and a median pooled over cells could hide the flip-flops.
     - high
     - One configuration per kit judges ``libs/``; ``[[rebuilt]]`` ties the sample's fresh
       fragments to the committed ones; a fixed combinational cell list; per-cell medians in the
       report.
     - ``signoff/hd.toml`` judges ``libs/hd/`` and ties the sample fragment of dfxtp_1 by
       ``[[rebuilt]]``; ``signoff/hdll.toml`` judges ``libs/hdll/`` and ties hdll dfrtp_4's. CI runs
       both. ``slipwindow medians`` splits signoff's reference rows by cell, and its pooled median
       must equal signoff's figure (``reports/medians.md``).
   * - R4
     - setup_slope_half is missed if the reference shares the product's slope constant;
       hold_sign_flipped is not caught by signoff's arcs check where holds are negative.
     - high
     - The reference owns its definitions and code; the slope fault's build measures the sample
       again; the other two faults only rewrite Liberty; a catcher is named only where a run
       shows it.
     - ``signoff run signoff/hd.toml`` in ``.ci/run`` at commit 42e4615: each fault fails its
       named check and the clean copy passes. hold_sign_flipped and constrained_edge_swapped fail
       the direct-run gate. setup_slope_half is caught by the criteria check at CLK 0.5 ns,
       D 0.5 ns: its setup rise came out at 94.0 ps against the direct 85.05 ps (bound 4.25 ps),
       and its hold fall lost its figure. Until commit 88ff172 the patch reached only the jobs
       that take every criterion, and the gate passed under it; since then it fails the gate too
       (W1).
   * - R5
     - Locked unseen points could not follow grids that differ by corner or gain points: a pair
       at 1.0 ns becomes a grid point when 0.5 to 1.5 ns is bisected.
     - medium
     - The rule is locked, not the points; no unseen point within a tenth of an interval of a
       grid index.
     - ``tests/test_directrun.py``: a refined grid that absorbs an unseen point fails the gate.
   * - R6
     - The constraint groups of sdfrtp_1 and edfxtp_1 carry no ``when``; some enable cases keep
       the stored value, so Q has no edge, and sdfrtp_1's SCE has two setup curves ending with Q
       falling.
     - high
     - Modes from the ff function; a no-edge case judged by Q's excursion; tpcq keyed by pin,
       mode, Q edge and slews; each table takes the worse mode.
     - The rules are in ``doc/method.rst``; the cells are not built yet
       (``plan:cells:sky130_fd_sc_hd__edfxtp_1``, ``plan:cells:sky130_fd_sc_hd__sdfrtp_1``).
   * - R7
     - The hold point was read off cached samples spaced geometrically from the edge, with tpcq
       from another job; a crossing 40 ps from the edge came out at 44.9 to 47 ps.
     - high
     - A job is one setup curve with its hold partner; every figure is the least point of a
       0.5 ps lattice that meets its condition, resting on fresh transients.
     - ``tests/test_search.py``: crossings of made-up 1/x and exponential curves that lie
       between samples are found within 0.5 ps; the direct-run gate checks both hold tables at
       their unseen slew pairs.
   * - R8
     - ``write_path_spice`` writes no ``.temp`` and no corner section, so the replay ran at 27 °C,
       and its ramps ignore hdll's derate.
     - medium
     - A model file per corner with a ``.lib`` and a ``.temp`` line; hdll edges rescaled.
     - Not built yet (``plan:sta:hold_replay``).
   * - R9
     - Read as 3 ps flat, the bound between constraint grid points needed 6, 9 and 5 points per
       axis and about 188 CPU-hours.
     - high
     - The specification's bound: 5 % or 3 ps, whichever is larger; each constraint grid is
       refined by rule at the centre of every cell (third review below).
     - The direct-run gate at the unseen slew pairs of every sample table, in ``.ci/run``; the
       full scope's direct runs at all 85 cell centres of dfxtp_1 at tt, recorded in
       ``reports/direct/``.
   * - R10
     - The Weste-Harris minimum of tDC + tCQ is flat; at a 20 ps step noise spread it by 3.5 ps,
       and at 2 ps the slope −1 point moved 0.7 ps.
     - high
     - The largest time step is fixed by a convergence test at the worst slew pair of each
       corner.
     - ``slipwindow converge``, whose table is ``reports/convergence_hd_tt_025C_1v80.md``; ss
       and ff are not characterised yet.
   * - R11
     - The 25 % kit median holds only at tt: dfxtp_1's plain-netlist delays lie 24 % from the hd
       tables at tt and 35 % at ss.
     - high
     - A corner whose median misses is left out of the library and listed with its error.
     - signoff's reference check at tt in ``signoff run signoff/hd.toml``; ss and ff are not
       characterised yet (``hd:liberty:ss_n40C_1v44/present``, ``hd:liberty:ff_100C_1v95/present``).
   * - R12
     - The hdll CDL names eight 0.36 µm devices of dfrtp_4 and sdfrtp_1 ``nfet_01v8``, which has no
       model bin at that width, so every hdll twin would fail in ngspice.
     - high
     - The conversion writes them as ``special_nfet_01v8``; signoff gets the converted netlists.
     - ``tests/test_kit.py``: every distinct device of the converted dfrtp_4 and sdfrtp_1 loads
       in one ngspice operating point, and the converted dfrtp_4 has every device of the CDL with
       its nodes, size and multiplier, the four 0.36 µm pass devices (MI4, MI42, MI649, MI655)
       being the only ones whose model changes. signoff simulates the converted netlist through
       its netlist key, and its logic check on hdll dfrtp_4 runs in CI.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
   * - S1
     - Setup and hold tables outside the tt sample would ship with no accuracy check: a full-scope
       table 40 ps too small is judged by nothing, because the direct runs cover the sample only
       and ``[[rebuilt]]`` ties only sample cells.
     - high
     - The full scope runs the direct check on every written fragment and commits its outcome
       with the fragment's hash under ``reports/direct/``; CI fails where a committed fragment has
       no matching pass.
     - ``python3 -m directrun committed`` in ``.ci/run``, and its tests in
       ``tests/test_directrun.py``.
   * - S2
     - A latch hold case has no delay that depends on tCD, so all three criteria reduce to
       capture, and the Weste-Harris hold would allow a Q glitch of almost half the swing.
     - high
     - The latch hold takes the no-edge rule: the least tCD at which Q's excursion stays under
       10 % of the swing, in the production search and the direct runs.
     - The rule is in ``doc/method.rst``; dlxtp_1 is not built yet
       (``plan:cells:sky130_fd_sc_hd__dlxtp_1``).
   * - S3
     - The twin table needs shipped hdll values past the end of the shipped tables: five of the
       nine pairs have a slew whose hdll index lies beyond the table's last index.
     - medium
     - Shipped values are compared only at physical slews inside both kits' table ranges; other
       pairs are marked "outside the shipped table" and get only the measured comparison.
     - The rule is in ``doc/method.rst``; the twin table is not built yet (``plan:report:twins``).

Third review: the refinement rule
---------------------------------

The rule that refines constraint grids (``doc/method.rst``, Constraint grids) was given, with the
plan and the specification's files and nothing else, to one reviewer who had no part in it and
was told to break it with made-up tables. Its five findings are V1 to V5; V6 came later.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
   * - V1
     - The rule, the full scope's direct runs and CI's gate all read cell centres. A table whose
       curvatures in the two axes have opposite signs cancels there: setup = 120 + φ(D) − φ(CLK)
       ps with φ(s) = 120 (1 − e^(−s/0.5 ns)) keeps the kit's grid in round 1, yet at CLK 1.4 ns,
       D 0.235 ns the bilinear value lies 6.4 ps from it (bound 3 ps).
     - high
     - Taken with V6: every round reads the side midpoints of every cell.
     - ``tests/test_refine.py``, the saddle case.
   * - V2
     - Leaving one table out keeps the cell, so OpenSTA makes no check for that constrained edge
       and a path through it reports no violation.
     - high
     - Not taken as stated: the specification leaves a missing table out with its error rather
       than the cell. Every table left out is a row of ``signoff/pending`` with its measured
       error, so the library cannot be released, and signoff's liberty check notes the missing
       check. The README names each table that a committed library leaves out and the check that
       a timing tool then does not make.
     - ``tests/test_liberty.py``: a table left out by the measure stage is absent from the
       fragment and its partner is written; the rows of ``signoff/pending``.
       ``tests/test_left_out.py``: the README's tables left out are exactly those of the figure
       records and of the ``miss:`` rows, each committed library lacks the table and keeps its
       partner, and OpenSTA 3.1.0, on two of the cell in a register-to-register path, answers
       "No paths found" for the left-out edge and reports the check of the kept one.
   * - V3
     - The 0.8 share is close to the resolution of a centre error built from five figures each
       resolved to 0.5 ps, and a centre that passes the share can still fail the direct runs,
       which then drop the table with no further round. The axis tie-break compared side
       errors in ps across tables with different bounds.
     - medium
     - Side errors are compared as shares of each table's own bound, and a tie is a difference
       under a tenth of the bound. A table whose centre fails the direct runs is left out and
       listed; it is not sent back into the rounds.
     - ``tests/test_refine.py``: the axis choice with unequal side errors in both orders and
       with equal ones.
   * - V4
     - A kink (two modes crossing) or a jump is never landed on by halving, so the error stops
       shrinking and the table is left out after the last round; nothing caps the grid, and the
       CI sample measures the committed grid, so its cost grows with it.
     - medium
     - Rounds are limited by count and a table still missing is left out with its error. The
       grid size and the sample's cost are measured in ``.ci/run`` and listed where a budget is
       missed. Mode crossings come with the cells that have modes (edfxtp_1, sdfrtp_1).
     - ``tests/test_refine.py``: the round limit leaves a kinked table out with its error.
   * - V5
     - Seeds from neighbouring slew pairs would make a figure depend on which job finished
       first, and so on the number of workers.
     - medium
     - Already met: a job waits for the neighbours that seed it, so its seed depends on the grid
       alone; the final round measures the final grid exactly as the sample does; midpoints are
       rounded to 6 significant digits and written with 10.
     - ``[[rebuilt]]`` in ``signoff run signoff/hd.toml`` ties the sample's fragment to the
       committed one.
   * - V6
     - Direct runs at commit 8c04f1c: hd dfxtp_1's 3 × 3 setup fall table missed by 13.14 ps at
       CLK 0.22 ns, D 0.09 ns; every centre passed.
     - high
     - Side midpoints every round, split at half the bound; direct runs at thirds.
     - ``tests/test_unseen.py``, ``tests/test_refine.py``.

Fourth review: the findings report
----------------------------------

The design of the findings report (figure records, the twin jobs, ``slipwindow report`` and its
agreement with signoff's arcs check on the shipped tables) was given, with the specification and
the plan and nothing else, to one reviewer who had no part in it and was told to break it with
concrete cases. Its twelve findings are F1 to F12.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
   * - F1
     - hdll's twin curves at index 2.0 lie past the end of its shipped table; read as findings
       they would take an extrapolated shipped value and count in hdll's totals alone.
     - high
     - Twin curves feed only the twin table. A pair outside a shipped table gets no shipped value
       and is marked "outside the shipped table".
     - ``tests/test_report.py``: ``test_shipped_between_points`` (a point outside the table) and
       ``test_twin_table`` (the twin row at hd's 1.5 ns).
   * - F2
     - The cross-check with signoff could pass on an empty set: a missing or stale
       ``report.json``, or an hdll run that stops on the CDL's device names.
     - high
     - A missing ``report.json``, a run with no arcs check or one that judged no setup or hold,
       and an unparsed item fail; every cell of the findings must have been judged. The hdll
       configuration names the converted netlists.
     - ``tests/test_report.py``: ``test_signoff_agrees``; ``.ci/run`` stage ``shipped``.
   * - F3
     - Both axes carry 0.01, 0.5 and 1.5 ns, so a swapped reading of related and constrained slew
       would still look plausible.
     - high
     - Both kits' templates give ``related_pin_transition`` as variable_1. The cross-check matches
       signoff's own reading of the shipped entry (hd dfxtp_1 hold rise at CLK 0.01 ns, D 0.5 ns
       is −131.7 ps) to 0.05 ps.
     - ``.ci/run`` stage ``shipped``; ``tests/test_report.py``: ``test_shipped_between_points``, whose
       two axes are weighted unequally, so a swap gives 284 ps for 200 ps.
   * - F4
     - Twin slews fixed to tt's index would be wrong at ss, whose index is 0.01, 2.5 and 5.0 ns.
     - medium
     - The twin pairs are computed from hd's own index and both headers at each corner.
     - ``tests/test_report.py``: ``test_twin_physical_slew``; ``tests/test_cli.py``:
       ``test_twin_pairs_at_hd_physical_slews``.
   * - F5
     - Twins measured at different Q loads would differ for a reason unrelated to the constraint.
     - medium
     - Each bench loads Q with its kit's first CLK→Q load, 0.5 fF in both; findings.md states both
       loads, read from the kits' Liberty.
     - ``reports/findings.md``, hd against hdll.
   * - F6
     - Unanchored bins could mix optimistic and safe margins, and drop values out of range.
     - medium
     - Bin edges are multiples of 25 ps, each bin holds its low edge, the range is taken from the
       values, and a value outside the bins is an error.
     - ``tests/test_report.py``: ``test_histogram_bins`` and
       ``test_histogram_leaves_out_missed_and_failed``.
   * - F7
     - The worst five could list entries that are not optimistic, and ties could reorder.
     - medium
     - Only optimistic rows are listed, with a full sort key.
     - ``tests/test_report.py``: ``test_worst_entries`` and ``test_largest_disagreements``, each in
       both orders.
   * - F8
     - A null figure with no reason would read as "not measured", and a fragment with no record
       would drop out of the findings unseen.
     - medium
     - The record reader fails a null figure with no reason where every criterion was measured;
       the report fails on a fragment with no record beside it.
     - ``tests/test_report.py``: ``test_garbled_inputs``; ``tests/test_cli.py``:
       ``test_compare_stage_with_a_garbled_measure_output_fails``.
   * - F9
     - The pre-driver difference, the left-out tables and the pending rows were not in the design.
     - medium
     - findings.md states the pre-driver difference; rows of a left-out table carry that note; the
       three ``plan:report`` rows leave ``signoff/pending``.
     - ``reports/findings.md``; ``reports/findings.csv``.
   * - F10
     - A signoff item at a pair with no findings row had no defined outcome.
     - medium
     - It is a failed agreement, printed with its pair.
     - ``tests/test_report.py``: ``test_signoff_agrees`` (an item off the findings' pairs).
   * - F11
     - Counts mix own-index and interpolated rows, where Weste-Harris alone is measured.
     - low
     - Own-index and interpolated counts are separate columns; the histograms take own-index rows.
     - ``reports/findings.md``.
   * - F12
     - The medians come from a third input, which must name its run and fail when absent.
     - low
     - ``reports/medians.json`` is written with ``reports/medians.md`` by ``slipwindow medians``,
       names signoff's configuration and commit, and a missing one fails the report.
     - ``tests/test_medians.py``: ``test_record_for_the_report``; ``tests/test_report.py``:
       ``test_garbled_inputs`` (a missing record).

Fifth review: the dfrtp_4 pair and the findings
-----------------------------------------------

The landed dfrtp_4 pair and findings report were read again at commit f57173b, with planted
faults drawn at random and a clean-clone run of ``.ci/run``. Its findings are W1 to W6. The
figures of each failing case come from the review's own runs of the sample at that commit, each
with one planted fault; the figures of the covering runs name their commit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
   * - W1
     - The slope −1 test stood twice in ``slipwindow/flop.py``, once for the jobs that take every
       criterion and once for the Weste-Harris jobs of the refined pairs. setup_slope_half edited
       the first copy only, so 95 of the sample's 113 jobs kept the right definition; tpcq, the
       hold bound and the missed reason were written twice as well.
     - high
     - ``SLOPE``, ``weste_harris_setup``, ``tpcq_of``, ``targets`` and ``within`` define the
       conditions once for both kinds of job and the convergence test. setup_slope_half edits
       ``SLOPE``.
     - ``tests/test_flop.py``: ``test_one_slope_definition_moves_both_paths``,
       ``test_slope_point_between_lattice_points_by_hand`` and
       ``test_slope_never_reaching_minus_one_gives_no_figure``. Under the patch, the sample of
       hd dfxtp_1 measured again in a clean clone at commit f57173b passed the gate, with its
       largest error 2.48 ps against 6.63 ps. In signoff's faults check of ``.ci/run`` at commit
       88ff172 the gate fails at three of its six points (setup rise at CLK 0.040625 ns,
       D 1.25 ns: 143.25 ps against a direct 132.52 ps, bound 6.63 ps). The criteria check fails
       alike at both commits (setup rise at CLK 0.5 ns, D 0.5 ns: 94.00 ps against 85.05 ps,
       bound 4.25 ps, and the hold rise has no figure). Without the patch, the sample measured
       with commit 88ff172's ``flop.py`` and ``search.py`` from the transient cache of commit
       f57173b read the same 1821 transients, simulated none of them and wrote the same curves.
   * - W2
     - A Q load taken from the last index of the CLK→Q table made 111 of 113 jobs fail, and the
       run still printed "0 failed", because that count was of delay points only.
     - high
     - The summary of every measured cell counts failed constraint jobs, failed delay points,
       failed capacitance points and left-out tables apart, and lists each below the line.
     - ``tests/test_measure.py``: ``test_summary_counts_each_loss_apart`` and
       ``test_summary_of_a_clean_cell_counts_zeros``.
   * - W3
     - hdll's ``slew_derate_from_library`` misread as 1.0 went into the written header, and the
       direct runs, which read that header, drove the same wrong ramps, so the criteria check
       passed (1.73 ps against 5.89 ps).
     - high
     - The direct runs read the thresholds and the derate from the kit's shipped Liberty by their
       own reader, and the gate fails a judged header that differs, naming the key.
     - ``tests/test_directrun.py``: ``test_gate_fails_a_derate_that_differs_from_the_kit``,
       ``test_ramps_come_from_the_kit_header`` and
       ``test_gate_holds_a_fragment_to_the_header_the_run_recorded``.
   * - W4
     - ``slipwindow run --scope full --stages kit`` stopped after hd, asking for a measure
       output that no named stage reads.
     - medium
     - A stage's input is read only where a named stage needs it, and a missing input names the
       stage to run first.
     - ``tests/test_cli.py``: ``test_kit_stage_alone_runs_for_every_kit_of_the_full_scope`` and
       ``test_unknown_stage_fails``.
   * - W5
     - ``tests/cases/liberty/kit.json`` named its netlist by a path of the machine that wrote it.
     - low
     - The case names the netlist relative to the project's root.
     - ``tests/test_paths.py``: every file that git lists under ``tests/``, ``libs/`` and
       ``reports/``, and planted files that must fail.
   * - W6
     - The CPU budget of a pin (8 CPU-minutes) was set for the kit's 3 × 3 grid, and the refined
       grids hold 84 to 113 jobs.
     - low
     - The budget is per constraint job, 25 CPU-seconds at tt. The summary of every measured cell
       gives the mean and largest CPU of a job and how many jobs exceed it.
     - ``tests/test_measure.py``: ``test_cpu_per_job_against_the_budget``. ``.ci/run`` at commit
       88ff172 under ``taskset -c 0,1``: 8 of hd dfxtp_1's 113 jobs and 9 of hdll dfrtp_4's 84
       exceed it, every one taking all three criteria, so the budget stood missed in
       ``signoff/pending`` (``miss:budget_cpu_per_job``). With 98 and 78 jobs, ``.ci/run`` at
       commit ec1d673 had none over it (largest 19.84 and 19.82), and at commit 2dca6bd one job of
       hd dfxtp_1 took 26.22 CPU-seconds with the same simulated transients, so the budget stands
       missed.

Sixth review: modes of the scan flip-flop
-----------------------------------------

The rules for cells with modes (Measurement method, Modes and side states) were given to a reviewer
who read only the specification of sdfrtp_1, the plan and the rules, and worked cases through the
ff function of sdfrtp_1 by hand. Its findings are M1 to M10. It simulated nothing; the figures of
the covering runs name their commit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
   * - M1
     - Read from the plan alone, the hold partner's early move at a fixed 1.2 ns before CLK seemed
       to take the table's slew, so at D 1.5 ns (a 2.5 ns ramp) the early move and the timed move
       would overlap and the pin would never cross its threshold.
     - none
     - No change: the early move is a 20 ps ramp (Measurement method, The bench), only the timed
       move takes the table's slew, and the rest is measured from the early move's end.
     - ``tests/test_flop.py``: ``test_capture_time_by_hand`` (a hold case waits 1.2 ns after the
       20 ps early move) and ``test_window_ends_a_settling_time_after_the_last_input_move``.
   * - M2
     - The plan keys tpcq by pin, mode, Q edge and slews, and D's two SCD levels share the mode
       ``!SCE``, so a hold partner could take the other level's tpcq and come out optimistic by
       more than 3 ps.
     - high
     - tpcq is taken inside the job from its own setup curve, and a job is one side state, so no
       key is shared between levels.
     - ``slipwindow/flop.py`` ``setup_hold_job`` takes tpcq with ``slope_point`` on the setup
       curve of the same call; ``tests/test_modes.py``: ``test_held_pins_of_each_side_state`` gives
       each level its own side state.
   * - M3
     - The held-pin check of the specification was missing from the rules, and RESET_B's level was
       not derived from the clear expression.
     - medium
     - Every other pin of the next state is held at its side level and checked over the whole
       transient like the asynchronous pins, whose inactive level comes from ``clear`` or
       ``preset`` (``kit.inactive_level``).
     - ``tests/test_modes.py``: ``test_held_pin_just_inside_and_past_ten_percent`` and
       ``test_select_pin_at_the_wrong_level_fails_the_point`` (SCE held high while D is measured
       with SCE low fails in ngspice); ``tests/test_reset.py`` for RESET_B.
   * - M4
     - The CLK→Q and clear states did not say how the stored opposite value is set, so a late
       move of a side pin could push tCQ out and "largest over the states" would write it.
     - medium
     - In each CLK→Q state only the pin whose move makes the edge moves, with the far stimulus;
       the other pins hold their levels from the start. The clear stores 1 with the nearest
       assignment that stores 1 and moves the other pins at least 0.5 ns before RESET_B falls.
     - ``tests/test_modes.py``: ``test_clock_arc_states_capture_the_edge_by_the_first_sensitive_pin``
       and ``test_clear_arc_states_and_the_storing_levels``. At CLK 0.5 ns and 9.57 fF, single
       points at commit 781b6de gave CLK→Q delays within 0.15 ps over the four states of each Q
       edge, and clear delays within 0.01 ps over the eight states of each CLK level.
   * - M5
     - The direct runs take the largest figure over the side states and compare it with the
       Liberty value within the bound, so a production fault that drops a side state whose
       figure lies within the bound of the other passes: 150 ps written where the side states
       give 150 and 156 ps is 6 ps optimistic and inside 7.8 ps.
     - medium
     - The direct runs derive the side states from the judged Liberty with their own evaluator
       (``directrun/library.py``). No structural comparison of the production's side states with
       the direct runs' is built, so a dropped side state is caught only where its figure lies
       past the bound.
     - Open: ``miss:direct_gate_passes_a_dropped_side_state`` in ``signoff/pending``.
   * - M6
     - After the levels agree, the refined pairs run one level while the direct runs compare with
       the larger of both, so up to 0.5 ps of the screening's tolerance adds to a centre's
       refinement error of up to 2.4 ps.
     - medium
     - No change: the direct runs at every final interval centre run every side state and leave
       out any table that misses, so the margin is measured rather than assumed.
     - The direct stage of the full scope at commit 4d5b740 ran both levels at every centre of
       D's fall-edge grid (7 x 6), the one that the screening let run SCD low alone: the worst
       errors were 1.70 ps against 3.00 ps (hold_rising rise_constraint) and 4.67 ps against
       6.84 ps (setup_rising fall_constraint). Both tables are still left out, because ngspice
       stopped the direct deck at one centre (``miss:hd_tt_sdfrtp_1_D_hold_rise_direct``).
   * - M7
     - The rules did not say which of the two tables of a grid decides a split, or what a failed
       centre does.
     - medium-low
     - Each written table of the grid is judged at each centre on its own larger value, and a
       centre with no figure leaves the table out with its reason (as for dfxtp_1). Since the
       seventh review each table has a grid of its own, so a table splits only its own grid.
     - ``tests/test_refine.py``: ``test_the_hold_table_alone_splits_the_shared_grid`` and
       ``test_failed_centre_leaves_the_table_out``; ``tests/test_measure.py``:
       ``test_setup_and_hold_tables_are_refined_apart``.
   * - M8
     - "A missing figure leaves the table out" could be read to include push-out and pass-fail
       figures, which Liberty never carries.
     - low-medium
     - Only a missing Weste-Harris figure leaves a table out; the others are recorded.
     - ``tests/test_modes.py``: ``test_a_missed_push_out_leaves_no_table_out`` and
       ``test_a_side_state_with_no_figure_leaves_the_table_out``.
   * - M9
     - The screening's 0.5 ps and "equal" figures might sit below the figures' repeatability, and
       the nine pairs were written as tt's slews.
     - low
     - No change to the tolerance: every figure is the least lattice point of a condition that
       rests on two transients, so a rerun gives the same figure whatever seeds the search, and
       equal figures are exact multiples of 0.5 ps. The pairs are each pin's own kit index.
     - ``tests/test_modes.py``: ``test_levels_just_inside_agree`` and
       ``test_levels_just_past_disagree``; the seed independence by ``tests/test_flop.py``
       ``test_job_figures_are_the_least_lattice_points``.
   * - M10
     - The rules do not carry over to edfxtp_1, whose ``next_state`` names its state IQ, grouping
       several free pins was ambiguous, and no side state was given for capacitance.
     - low
     - A mode that fixes the stored state is refused with a clear error; a pin is free only where
       flipping it keeps every side state with its polarity, so an L-shaped set of side states
       leaves no pin free; capacitance takes each pin's first side state.
     - ``tests/test_modes.py``: ``test_enable_flop_modes_hold_the_stored_state_only_for_the_enable``
       and ``test_three_side_states_of_two_pins_leave_no_pin_free``. The capacitance's dependence
       on the side state is not measured.

Seventh review: tpcq between lattice points and a grid per table
----------------------------------------------------------------

The two rules that replaced tpcq at a lattice point and the shared grid of a setup table and its
hold partner (Measurement method, Criteria and Constraint grids) were given, with the plan and the
specification's files and nothing else, to one reviewer who had no part in them and was told to
break them with concrete cases. It worked made-up curves with its own scripts and simulated no cell.
Its findings are N1 to N8.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
   * - N1
     - The three samples turn 1 fs of tCQ noise into a scatter of tpcq that grows with the
       curvature radius τ of the setup curve (tpcq − tCQ∞ on an exponential): 16 fs at τ = 10 ps,
       94 fs at τ = 50 ps, so a hold crossing at 0.075 would scatter by 1.3 ps at τ = 50 ps.
     - high as stated; low as measured
     - No change. tpcq − tCQ∞, the τ of the case, reaches 27.2 ps in the committed records (hdll
       dfrtp_4, D rise at CLK 0.01 ns, D 1.5 ns). On that curve at commit 3578368 four lattices
       shifted by quarter steps gave tpcq within 30 fs of each other, where tCQ at the lattice
       point spread over 374 fs, so the noise of a real curve is below the finding's model.
     - ``tests/test_flop.py``: ``test_tpcq_under_femtosecond_noise`` (400 draws of 1 fs noise at
       τ = 9 ps: standard deviation under 15 fs, mean within 20 fs of the closed form) and
       ``test_tpcq_off_the_lattice_against_the_closed_form``.
   * - N2
     - The hold condition is taken as monotonic. A hold curve that meets tpcq from 48 to 57 ps,
       leaves it until 138 ps and stays under it after (tCQ∞ + 10 e^(−tCD/30 ps) − 2 e^(−((tCD −
       50 ps)/12 ps)²) ps against tpcq = tCQ∞ + 0.1 ps) gives 48 ps from one seed and 138.5 ps
       from another, and the direct window centred on the written value cannot tell.
     - medium
     - Not changed. The direct runs take the last fall to tpcq in their window, which differs
       from the production's least lattice point only on such a curve. The figure records keep
       figures and not samples, so the committed hold curves were not searched for such a hump.
       The case is kept and listed.
     - ``tests/test_flop.py``: ``test_a_hold_curve_that_meets_tpcq_twice_gives_a_figure_that_depends_on_the_seed``;
       open as ``miss:hold_condition_assumed_monotonic`` in ``signoff/pending``.
   * - N3
     - The rules named the direct runs' tpcq estimator without defining it, and gave the window's
       step as at most an eighth of the bound and also as 1 and 2 ps, which is more than 0.375 ps
       at the 3 ps bound.
     - medium
     - The method now states the direct estimator (central differences interpolated to −1, tCQ
       interpolated linearly, the hold at the last fall to tpcq), the slope on record and the step
       rule (the finest step times the largest whole number within an eighth of the bound, never
       under the finest).
     - ``doc/method.rst``, The direct-run reference: at the worst-conditioned hold centre of
       sdfrtp_1 the four settings of relative tolerance and largest step gave holds within 0.41 ps
       of each other, and the deck's own setting lay 0.14 ps from the finest.
   * - N4
     - The slope at the crossing drives no decision, its one-step secant is biased where the hold
       curve is flattest, and its sign was stated two ways.
     - low
     - The slope is dtCQ/dtCD between the two samples around the crossing, signed (negative on a
       hold curve that settles from above), and the findings count the written holds whose slope
       is flatter than 0.1 in magnitude. No table is left out on its slope.
     - ``tests/test_report.py``: ``test_flat_crossings_of_written_holds_are_counted``;
       ``reports/findings.md``, Conditioning of the holds: 74 of hd's 435 written hold entries
       and none of hdll's 36 cross flatter than 0.1 (records of commits b1f4e4a and a46d2e4).
   * - N5
     - With each table on its own grid the sample scope, which measures the committed fragment's
       grids, seeds a job from other neighbours than the full scope did, and a table left out of
       the fragment has no grid to measure.
     - medium
     - Every figure is the least lattice point of its condition, so a seed places samples and
       moves no figure; the sample measures each written table's own grid and leaves out a table
       that the fragment leaves out. The direct runs give a hold point without a setup table a
       setup window from the setup table of its edge, or a full setup sweep where that table is
       left out.
     - ``tests/test_flop.py``: ``test_job_figures_are_the_least_lattice_points`` (seeds 9 ps off
       either way give the same figures); ``tests/test_directrun.py``: the windows at hold-only
       centres; the ``[[rebuilt]]`` items of ``signoff run signoff/hd.toml`` in CI.
   * - N6
     - The rules said a failed job leaves out the two tables that its curves feed, although its
       point may lie on one table's grid only.
     - medium
     - A failed job leaves out each table whose grid holds its point; the model already placed a
       side only on its own table's grid.
     - ``tests/test_liberty.py``: ``test_a_failed_job_leaves_out_only_the_tables_that_hold_its_point``.
   * - N7
     - Direct runs at every centre of four separately refined tables have no cap: SCE's 23 × 24
       grid of commit 781b6de would need about 59 CPU-hours at tt, and a second pass repeats the
       first.
     - medium
     - Each table's grid is refined on its own figures, so a setup table no longer takes its hold
       partner's grid; a direct job whose deck is unchanged reads its log again, so the second pass
       simulates only the jobs whose tables changed. The stage's time is reported.
     - ``tests/test_direct_deck.py``: ``test_a_job_with_the_same_deck_reads_its_log_again``. The
       direct stage of sdfrtp_1 at commit ca16ddc judged all 12 tables at 618 points with 45389
       transients and 40006 CPU-seconds, 86 minutes on 8 cores after a first attempt on 6 cores was
       stopped and its 90 finished points were read again; every centre passed, so no second pass
       ran. SCE's largest grid has 110 centres.
   * - N8
     - A setup at the pass-fail edge fails its job, although tCQ there is a usable bound.
     - low
     - Not taken: samples that do not bracket −1 fail the job by the method's rule, and the setup
       curve steepens without bound at its edge, so no committed job met the case.
     - ``tests/test_flop.py``: ``test_samples_that_do_not_bracket_the_slope_fail``; the full scope
       at commits b1f4e4a and a46d2e4 failed no constraint job in any of the four cells.

Measurement method
==================

slip-window measures each constrained pin of a sequential cell with ngspice on the kit's own
device models (``libs.tech/combined/sky130.lib.spice`` at the corner's section and temperature)
and on the kit's schematic netlists, which carry neither wiring capacitance nor junction areas,
so its delays and constraints are those of the schematic and not of the drawn cell until
netlists extracted with Magic are measured (a later release). The setup and hold curves of the
Weste-Harris method give the three criteria; the Weste-Harris figures are written to Liberty, the
other two stay in the measure output.

Stimulus
--------

Every input edge is a straight ramp. A table slew is the time between the kit's lower and upper
slew thresholds after scaling by ``slew_derate_from_library``, so the whole ramp lasts
slew × derate × 100 / (upper − lower). With 20 % and 80 % thresholds a 0.5 ns index is a
0.833 ns ramp in hd (derate 1.0) and a 0.625 ns ramp in hdll (derate 0.75). A measured transition
is written back as its threshold time divided by the derate. Delays are taken at the kit's input
and output thresholds (50 % in both kits).

The bench
---------

One deck (``decks/flop.sp``) serves every figure of a flip-flop. Every pin of the ``next_state``
has a source. The constrained pin makes the moves below, and every other pin stays at its side
level throughout, checked like an asynchronous pin (below): a transient in which one strays more
than 10 % of the swing from its level is a failed point. A short clock pulse (0.5 ns high,
20 ps edges) first stores a known state, so every internal node starts from a real state and no
``.ic`` is used, and Q is given 15 ns per pF of load to reach the stored level (``tpre``). A
transient whose Q is not within 10 % of the stored level when the capturing edge starts is a
failed point. In the hold cases D then moves, with a 20 ps ramp, to the level that the capturing
edge is to see. Last, D makes the move whose timing is measured, with the table's slew, and the
capturing clock edge takes the table's clock slew.

Each transient places the capturing edge as early as its stimulus allows, so that no transient
idles before it: D's timed ramp starts no earlier than 100 ps after ``tpre`` plus the 20 ps early
move, and the clock's ramp no earlier than 100 ps after that. In the hold cases the capturing edge
crosses at least 1.2 ns after D's early move, because the master settles slowly from that move.
With 0.4 ns the full scope at commit 78bd113 wrote a Weste-Harris hold rise of −47.0 ps at
CLK 0.1325 ns, D 0.255 ns, where a direct run gives −49.0 ps. Single production jobs at seven slew
pairs, run at commit 3e5a9c4 with a rest of 1.2 ns and of 2 ns (and of 0.4 or 0.8 ns), gave equal
Weste-Harris holds for 1.2 and 2 ns, and push-out and pass-fail figures within one lattice step.

The transient ends 0.5 ns after both the clock and D have stopped moving; that end stands for the
next clock edge. D may lead the capturing edge by up to 0.8 ns plus half its ramp at tt, and
follow it by up to 0.3 ns plus half its ramp. The capturing edge is placed 37.1 fs off the 0.5 ps
lattice of the other source corners, because ngspice stops with "timestep too small" where a
source corner falls within a rounding error of a time step. It stops so too where the timed ramp
ends a rounding error away from the clock's ramp, at a tDC of (1 − xd) rd − (1 − xc) rc (312.5 ps at
CLK 0.5 ns, SCE 0.875 ns in sdfrtp_1). A constraint transient that ngspice stops is run once more
with tDC 1 fs larger, which moves its tCQ by no more than 1 fs times the setup curve's slope; a
delay, clear or capacitance transient is run once more with its step and step limit 0.985 times
smaller. Only a second stop fails the job or point, and each cell's summary counts these second
runs.

tCQ with D far from the clock (tCQ∞) comes from a far stimulus: a 20 ps D edge whose threshold
crossing comes 0.8 ns before the capturing edge's ramp begins. Its lead from the clock's threshold
crossing therefore follows the clock's ramp: 0.808 ns at hd's 0.01 ns clock slew (a 16.7 ps ramp)
and 2.05 ns at a 2.5 ns ramp (hd's 1.5 ns and hdll's 2.0 ns index). It is checked against the lead
200 ps nearer. Where tCQ still moves by 0.1 ps or more, the edge steps 200 ps further out and is
checked against the lead before, up to four steps. It does not depend on the table's data slew,
so the jobs at one clock slew share its transients. The CLK→Q delay tables use the same stimulus
at the far lead.

Until commit bac7a90 the lead was 0.8 ns from the clock's threshold crossing at every clock slew,
so at a 2.5 ns ramp D moved 0.45 ns after the clock's ramp had begun. The twin jobs of hdll dfrtp_4
at its 2.0 ns index failed the check at commit 06f1e90, and single far transients of hd sdfrtp_1 at
commit 781b6de moved tCQ of a falling Q by up to 1.08 ps between leads of 0.6 and 0.8 ns.
``reports/far_lead_tt_025C_1v80.md`` (``slipwindow converge --far``) gives tCQ at eight leads around
the far lead, at each cell's slowest clock slew, in every side state and for both Q edges. From the
far lead to 0.8 ns further out, tCQ creeps by at most 0.06 ps in every cell (report at commit
6f86b9e). At the fixed 0.8 ns lead, tCQ lay from 0.27 ps under (hd dfxtp_1, Q rise) to 0.20 ps
over (hd sdfrtp_1, SCD with SCE=1 D=0, Q fall) its value at the furthest lead.

Measured again with the far lead (``slipwindow run --scope full`` at commit bac7a90, against the
records of commit 3610605), no constraint table and no Weste-Harris or pass-fail figure moved.
tCQ∞ moved by at most 0.21 ps (hd dfxtp_1, CLK 1.5 ns), and nine push-out holds at CLK 1.5 ns
moved by one 0.5 ps lattice step, none by more. The CLK→Q tables moved by at most 0.26 ps but at
the largest load of the two hd cells of drive 1, where a falling Q's delay moved by up to 8.65 ps
(dfxtp_1) and 11.95 ps (sdfrtp_1) at CLK 0.650743 ns; both dfrtp_4 moved by at most 0.13 ps.
There the longer lead gives Q more time to settle from the storing pulse, which 15 ns of settling
per pF does not finish at 0.162 pF: Q is still 39 mV under the rail
when the capturing edge's ramp begins, and tCQ grows by 7 ps more with D 4.5 ns ahead. This is
listed as ``miss:delay_tables_q_unsettled_at_large_load``.

Every transient is kept in a cache in the run folder (``build/run/KIT/CORNER/transients``), keyed
by the deck as loaded with the content of every file it reads (the netlist, and the model
library's section with everything it includes), each parameter sent, the ``tran`` line, the
vectors read back, the session's settings and the libngspice build. A transient whose key is
stored is read back instead of simulated; a changed deck, parameter, model section, netlist or
step is a new key. The cache serves the jobs that share a far stimulus, the refinement rounds
that measure a grid again, and signoff's fault copies, which are made with the build folder. The
figures count every transient a search reads; the run also reports how many ngspice simulated.

The four cases
--------------

tDC is the time from D's threshold crossing to the clock's, positive when D moves first, and tCQ
the time from the clock's crossing to Q's. tCD = −tDC is the clock-to-D-change time of the hold
cases. The cases follow the erratum to Weste and Harris's figure of the four curves (*Hold time
definition in Weste and Harris, CMOS VLSI Design*, the question's second edit and the comments
on the answer): a 0 is captured on the "D falls, Q falls" and "D rises, Q falls" curves, and a 1
on the "D rises, Q rises" and "D falls, Q rises" curves.

========== ======== ================== ========== ====== =================================
case       stored Q D before the edge  D after    Q edge Liberty group
========== ======== ================== ========== ====== =================================
setup rise 0        rises tDC before   1          rise   setup_rising, rise_constraint
setup fall 1        falls tDC before   0          fall   setup_rising, fall_constraint
hold rise  1        0                  rises tCD  fall   hold_rising, rise_constraint
hold fall  0        1                  falls tCD  rise   hold_rising, fall_constraint
========== ======== ================== ========== ====== =================================

A capture is correct when Q ends within 10 % of the expected rail at the end of the window and,
in the hold cases, crosses half the swing only once. A setup curve and the hold curve with the
same Q edge and the same slews form one job (setup rise with hold fall, setup fall with hold
rise).

A case is named by the constrained pin's own move, so a setup case whose pin rises feeds
``setup_rising`` ``rise_constraint`` whichever way Q moves. For D, and for any pin whose rise makes
the next state rise, the Q edge is the pin's. Where the pin's rise makes the next state fall (SCE with
D high and SCD low), the stored and captured levels of Q are the table's with Q's edge reversed.

Modes and side states
---------------------

A constrained pin is measured in every side state in which it can change the next state. A side
state is an assignment of the other pins of the ``ff`` group's ``next_state`` in which the two levels
of the pin give different next states. Its polarity is +1 where the pin rising makes the next state
rise and −1 where it makes it fall. A pin is free where flipping it in every side state gives a side
state of the same polarity. The mode is the levels that the side states fix, written as a Liberty
expression. The kit stage derives them from the function, so no cell is named in the code.

===== =================== ========== ======== ===============================================
pin   mode                free pins  polarity side states run
===== =================== ========== ======== ===============================================
D     ``!SCE``            SCD        +1       SCE low, SCD low and high
SCD   ``SCE``             D          +1       SCE high, D low and high
SCE   ``!D&SCD``          none       +1       D low, SCD high: Q follows SCE
SCE   ``D&!SCD``          none       −1       D high, SCD low: Q opposes SCE
===== =================== ========== ======== ===============================================

A job is one setup curve with its hold partner in one side state, for one edge of the pin's setup
move. Each hold partner takes tpcq from its own job's setup curve, so tpcq comes from the same Q edge
and the same side levels. Each Liberty table entry takes the largest Weste-Harris figure over the
side states that feed it, and the figure record names the curves that set each entry (``set_by``).
A side state with no Weste-Harris figure at a point leaves the table out with its reason, because
the larger value is then unknown. Missed push-out or pass-fail figures stay in the measure output
and leave nothing out. SCE's four tables each take the worse of its two Q edges:

================================== =============================== ===============================
table of SCE                       D low, SCD high                 D high, SCD low
================================== =============================== ===============================
``setup_rising rise_constraint``   setup, Q rise                   setup, Q fall
``hold_rising fall_constraint``    hold partner, Q rise            hold partner, Q fall
``setup_rising fall_constraint``   setup, Q fall                   setup, Q rise
``hold_rising rise_constraint``    hold partner, Q fall            hold partner, Q rise
================================== =============================== ===============================

Each table is refined on its own grid (Constraint grids), on the larger value at each point where
several side states or Q edges feed it.

The free pin's levels are screened at the kit's own slew pairs of the pin (nine in tt). Both levels
run there with all three criteria for both edges. They agree where every figure of setup and hold,
each criterion at each pair and edge, differs by no more than 0.5 ps between the levels, or is missed
at both. A failed job, or a figure at one level only, is a disagreement. Where they agree, the
refinement and every pair off the kit's pairs run the free pins low alone, and the kit's pairs keep
the larger of both levels. Where they disagree, every point runs both levels and takes the larger.
The measure output and the figure record give the screening (``screening``): the largest difference,
every difference, the outcome with its reason and the levels used off the kit's pairs.

In the full scope of sdfrtp_1 at commit 781b6de, D's two SCD levels gave the same lattice point in all
108 figures (nine pairs, two edges, setup and hold, three criteria), so D's refinement ran SCD low.
SCD's two D levels differed by more than 0.5 ps in 102 of the 108, the most by 41.5 ps (the
Weste-Harris hold of a rising SCD at CLK 0.01 ns, SCD 1.5 ns), so every point of SCD ran both levels.

A pin whose mode fixes the stored state (DE of edfxtp_1, whose ``next_state`` names IQ) is refused
until the rule for cases with no Q edge is built.

Criteria
--------

============================ ============================================ ==========================================
criterion                    setup                                        hold
============================ ============================================ ==========================================
Weste-Harris (Liberty)       tDC where dtCQ/dtDC = −1; tpcq is tCQ there  least tCD that captures with tCQ ≤ tpcq
10 % push-out                least tDC with tCQ ≤ 1.1 tCQ∞                least tCD with tCQ ≤ 1.1 tCQ∞
pass-fail                    least tDC that captures                      least tCD that captures
============================ ============================================ ==========================================

The Weste-Harris setup is the point of the "D falls, Q falls" kind of curve where its slope is −1,
which is where tDC + tCQ is least; tpcq bounds tCQ for any D that arrives earlier, and the hold
time is the least clock-to-D-change time that still captures with tCQ ≤ tpcq (*Hold time
definition in Weste and Harris, CMOS VLSI Design*, the question and the accepted answer). The
10 % push-out and the pass-fail criteria are those of *How are setup and hold values decided for
a flip flop* (the replies on clock-to-Q push-out and on the pass/fail method).

tCQ∞ is tCQ with D far from the clock, from the far stimulus: where moving D a further 200 ps
earlier changes tCQ by less than 0.1 ps, or the curve fails. The hold curves take tpcq and tCQ∞
from the setup curve of their Q edge, so each hold figure comes from exactly one setup curve.

tpcq is tCQ at the slope −1 point itself, taken between the lattice samples around the setup. The
forward differences of the setup's lattice point k, from k − 1 to k and from k to k + 1, stand for the
slope at their centres and bracket −1 by the definition of k; the slope is interpolated linearly
between them to −1, and tCQ is read there from the parabola through the three samples, whose slope
is exactly that line (``slope_point`` in ``slipwindow/flop.py``). No extra transient is run. Where
k − 1 does not capture, the samples do not bracket −1 and the job fails with that reason.

The full scope at commit 781b6de took tpcq as tCQ at the lattice point k. tCQ moves by up to half a
picosecond per step there, so tpcq lay up to a quarter of a picosecond from tCQ at the slope −1
point, and where the hold curve crosses tpcq at a shallow slope the hold moves many times as far. In
that run D's hold of a falling D in sdfrtp_1 at D 0.040625 ns read −1.5, 1.5, 4.5 and 0.5 ps at CLK
1.25, 1.375, 1.4375 and 1.5 ns, and its refinement chased this scatter until it gave up.
The direct runs take tpcq between their own samples by their own estimator (below).

Each Weste-Harris hold records the hold curve's slope at its crossing (``crossing_slope``), dtCQ/dtCD
between the lattice point of the figure and the one before it. An error in tpcq moves the hold by that
error divided by this slope, so a slope near zero marks a hold that rests on tpcq's last digits. A
hold at the pass-fail edge, where the point before does not capture, has no such slope.

With a slow clock edge the setup curve of a rising Q can dip below its settled delay before it
settles: D that arrives just before the clock gives a slightly faster Q than D that arrived long
before. tpcq then lies below tCQ∞, while the hold curve settles from above to about tCQ∞, so no
tCD meets tCQ ≤ tpcq and the Weste-Harris hold does not exist at that slew pair. Such a figure is
recorded as missed, with the delay that the hold curve reached, and its table is left out of the
written library and listed in ``signoff/pending``; the other two criteria are still reported.

Searches
--------

Every figure is resolved on a lattice of 0.5 ps in tDC or tCD, and is defined as the least lattice
point that meets its condition: capture for pass-fail, tCQ under its bound for push-out and
Weste-Harris hold, and a forward difference of tCQ over one lattice step no steeper than −1 for
the Weste-Harris setup. Each condition is monotonic along the curve, so the figure is the same
whichever bracket the search starts from, and every figure rests on two fresh transients 0.5 ps
apart. No crossing is interpolated between samples; tpcq, a delay rather than a time of the
constrained pin, is the one value taken between them.

The figures of neighbouring slew pairs only place the first samples of each search. The pass-fail
edge is bracketed around the neighbours' edge, 2 ps wide where three neighbours give the seed and
16 ps wide otherwise, and the width doubles until the outcome changes. The edge is then found by
bisection, except that after each new captured sample the next sample is placed where the inverse of
tCQ's excess over tCQ∞, taken as linear through the two captured samples nearest the edge, reaches
zero.

The other figures are searched past the edge. Each search starts from the samples already taken, and
where those do not yet bracket its figure, from the neighbours' spacing between that figure and the
one found before it on the curve, which for the first is the pass-fail edge. Each further sample is
placed where the known samples put the figure. For a bound on tCQ, the log of tCQ's excess over tCQ∞
is interpolated between the samples on either side of the bound and bent through a third sample
beside them. For the Weste-Harris setup, the log of the difference of neighbouring samples per step
is interpolated to where it passes one pitch, after each difference is scaled as on an exponential
to the one-step difference at its centre. An estimate that keeps placing samples next to the same
end of the bracket is overruled by steps of 4, 8, 16 and more lattice points, and a bracket that
four samples do not halve is bisected. A bound under tCQ∞ is checked first at the far end of the
window, where it is either met or missed.

A job may spend at most 60 transients at tt; a job that runs out, a curve that never changes outcome
inside its window, or any ngspice error makes the job fail, and nothing is written for it: each
table whose grid holds the job's point is left out of the library and listed with the reason. A
failed delay or capacitance point leaves the whole cell out.

Each worker keeps one ngspice session through libngspice, with one thread and its own run folder,
and changes the deck's parameters with ``alterparam`` and ``reset`` between transients. Jobs wait
for the neighbours that seed them, so the figures do not depend on the number of workers or the
order in which jobs finish.

Largest time step
-----------------

The largest time step of every transient is fixed per corner by a convergence test at the
corner's slowest slew pair: a step is taken when a quarter of it moves the Weste-Harris setup,
tpcq and hold of both Q edges by less than 0.5 ps. Because the figures are lattice points, the
test compares the positions where each condition turns, interpolated between the two lattice
samples around it. ``slipwindow converge`` runs the test and writes its table to ``reports/``.
The deck's relative tolerance is 1e-5: with 1e-4, ``slipwindow converge`` at tt found the hold
of a slowly settling hold curve moving 0.85 ps between a 2 ps and a 0.5 ps step, and 0.67 ps
between 1 ps and 0.25 ps.

Delay tables and capacitance
----------------------------

The CLK→Q tables are measured with the far stimulus: delay and transition of both Q edges at each
input slew and load, with 0.5 ns plus 20 ns per pF of load for Q to finish its transition. The full
scope refines each arc's grid against 5 % or 2 ps: a
cell whose simulated centre lies further than 0.8 of that from the bilinear value of any table of
the arc is split at its centre, in the axis or axes that its side midpoints show to need it, in up
to two splitting rounds, so that the table holds 5 % between points.
Input capacitance is the charge that the input's source delivers over one edge divided by the
swing, for both edges of every input. Each pin of the next state is taken from its early move in its
first side state, and CLK from the storing pulse.

The written library keeps the kit's timing groups of each arc. hd gives dfrtp_4 one CLK→Q group
with four tables and one RESET_B→Q group, neither with a ``when``. hdll splits CLK→Q by D (a
rise-only group with ``when : "(D&RESET_B)"`` and a fall-only one) and RESET_B→Q into four groups,
one per level of CLK and D. Each group keeps its ``when``, ``sdf_cond`` and ``timing_sense``, and
the tables it holds. The groups of one arc share one grid. A table entry is the largest over the
side states that the group's ``when`` allows, each table apart: the delay of the slowest state,
and the largest transition. The slowest state's own transition jumps where the slowest state
changes. In hd's clear arc that left a centre 8.2 ps from the bilinear value, against a 2 ps
bound, after two splitting rounds (full scope at commit 1d19d66, stopped there).

=============== ================================================== ======================================
arc             side states simulated                              group without ``when`` takes
=============== ================================================== ======================================
CLK→Q           every assignment of the next state's pins that     the largest of those of each Q edge
                captures the edge, RESET_B high (one in dfrtp_4,
                four in sdfrtp_1)
RESET_B→Q clear CLK low or high with every assignment of the next  the largest of them all
                state's pins (four in dfrtp_4, 16 in sdfrtp_1)
=============== ================================================== ======================================

In each CLK→Q state the far stimulus moves the first pin, in the order of the ``next_state``
expression, whose move makes the edge, and the other pins hold their levels. The clear stores 1 with
the assignment nearest to the state that stores 1 and then moves the pins that differ.

Asynchronous pins
-----------------

A pin named by the ``ff`` group's ``clear`` or ``preset`` is driven by a source of its own, held at
the level that lets the clock act (RESET_B high for ``clear : "!RESET_B"``). Every transient sets
its timing, because ngspice keeps an altered parameter for the rest of the session. In the setup,
hold and CLK→Q transients the pin stays at that level throughout; a transient in which it leaves
the level by more than 10 % of the swing is a failed point, like one whose stored level is wrong.

The clear arc starts from Q stored at 1 by the storing pulse with D high. CLK and D are then
brought to the side state. With CLK low, D moves to its level once Q has settled at 1
(``tpre``). With CLK high, the clock rises again while D is still high, and D crosses 100 ps after
that edge, so that Q stays at 1. RESET_B falls 0.5 ns after the last move, with the table's slew, and the delay runs from
its threshold crossing to Q's. A transient whose Q is not at 1, or whose CLK is not at its side
level, when RESET_B starts to fall, or whose Q does not fall exactly once and end within 10 % of
ground, is a failed point. The capacitance of RESET_B is taken from a 20 ps fall and rise 1 ns
apart in the state CLK low, D high.

Constraint grids
----------------

The full scope refines each constraint table's grid by rule, each table on its own figures, so
the four tables of a pin can end with four grids, and each Liberty table carries its own index_1
and index_2. A job measures a setup curve with its hold partner, so a point of either table's grid
runs the whole job, and a job that the other table's grid already holds is run once. The hold figure
of a job at a point of the setup table's grid alone (or the reverse) feeds no table; the report and
the figure record keep each side only where its own table has the point. In the full scope at commit
781b6de the setup and hold tables of one edge shared one grid, and a hold that needed a fine grid made its setup
partner as fine: D's setup rise table of sdfrtp_1 was refined to 14 × 10 and SCE's setup fall to
23 × 24 by their holds. Each table's grid starts as the kit's, and each round, at most eight:

1. runs the production job at every grid point, seeded from its grid neighbours;
2. runs it at the centre of every cell and at the midpoint of every side of every cell, seeded
   bilinearly from the cell's corners;
3. compares, for each written table, the Weste-Harris figure at each side midpoint with the
   straight line between its side's ends, and at each centre with the bilinear value of the grid.

The share of the bound that a point may lie off is ``[refine] share`` of ``signoff/accuracy.toml``
(0.5), and the bound is that of the unseen points (5 % or 3 ps, whichever is larger). A side midpoint
further off than that splits the interval it lies in. A centre further off than that splits its cell
in the axis whose side midpoints lie further off, and in both axes where the two differ by less
than a tenth of the bound, which is under the 0.5 ps resolution of the figures at the 3 ps bound. A
round that splits nothing ends the refinement. The share is half the bound because a step or a kink
between two points, such as a change of the worse side state, can lie up to twice as far off as it
shows at the midpoint. A split inserts the interval's midpoint (6 significant digits) into the
axis, so every index is a kit index or the midpoint of two indices of a coarser level. A table that
still has an interval to split in the last round, or whose grid point, centre or side midpoint has
no figure, is left out of the library and listed with its error.

At the kit's slew pairs a job measures all three criteria, which the criteria report compares with
the kit's tables. At the pairs that refinement adds it measures the Weste-Harris figures alone,
growing each bracket from the seed's figure: the Weste-Harris conditions are false wherever the
curve does not capture, so they need no pass-fail edge, and the figure is the same least lattice
point. Both kinds of job read one definition of each condition in ``slipwindow/flop.py``: the
slope −1 point (``SLOPE``), tpcq as tCQ there, the bound tCQ ≤ tpcq of the hold and the 10 %
push-out bound, so a change to one of them moves every job of a grid.

Every job of a table's final grid is measured as the sample scope measures it, and its figures do
not depend on which round, table or neighbour first asked for it, so the written tables are the
ones that CI reproduces. The sample scope never refines: it measures on the grids of the committed
fragment, constraint and delay, table by table, and a missing or unreadable fragment stops it. A
table that the committed fragment leaves out has no grid there, so the sample leaves it out too.
The measure output and the criteria report record each round, the centres and side midpoints
tried, and the splits.

The direct-run reference
------------------------

The direct runs are a second, independent measurement: their own deck, one batch ngspice process
per job, a uniform sweep of tDC, and the criteria taken by plain finite differences from their own
definitions, with no code or constant shared with the production search. A point planned from a
table sweeps a window centred on the table's bilinear value there, reaching 1.5 times the bound
plus three steps to either side. Its step is the finest step (1 ps for setup, 2 ps for hold) times
the largest whole number that keeps it within an eighth of the bound, and never less than the
finest, so at the 3 ps bound the steps are the finest ones. A figure that is not bracketed at least one step inside its window
fails the point: it lies further than the bound from the Liberty value, so no value is given for
it. A point asked for by name (``--point``) sweeps the whole curve from its pass-fail edge, and
there the direct runs check every criterion of the measure output.

The direct runs take the slope of the setup curve at each sample as the central difference of its two
neighbours, interpolate it linearly to −1 between the two samples around the first crossing, and read
tpcq there by linear interpolation of tCQ between the samples. The hold is where the hold curve last
falls to tpcq, interpolated linearly between the samples on either side, and its slope there
(``crossing_slope``, dtCQ/dtCD between those two samples) is recorded and printed by the gate beside
the hold's error. Both slopes are signed: a hold curve falls towards tCQ∞ as tCD grows, so its slope
is negative, and "flatter than 0.1" compares its magnitude. Where a setup window is coarser than the
finest step, the shift of the hold that tpcq's error can cause is estimated by dropping every other
setup sample, and a hold that it could move by a tenth of its bound is measured again with the
finest setup step.

The reference's own precision was measured where a hold rests most on tpcq. Of the last round's
centres of sdfrtp_1's hold tables in the full scope at commit a46d2e4, the curve that sets the value
crosses tpcq flattest at CLK 1.375 ns, SCE 0.43875 ns of SCE's ``hold_rising rise_constraint`` (side
state D=1 SCD=0, slope −0.048). The direct deck of commit b1f4e4a swept that curve in full
(``--point``) with its relative tolerance and largest step replaced:

=============== ================== ================= ========== ==============
reltol          largest step       Weste-Harris hold tpcq       crossing slope
=============== ================== ================= ========== ==============
1e-4 (the deck) 2.01 ps (the deck) −59.23 ps         250.543 ps −0.0485
1e-5            2.01 ps            −58.82 ps         250.502 ps −0.0485
1e-4            1.01 ps            −59.15 ps         250.518 ps −0.0480
1e-5            1.01 ps            −59.10 ps         250.511 ps −0.0480
=============== ================== ================= ========== ==============

The holds lie within 0.41 ps of each other, and the deck's own setting lies 0.14 ps from the finest,
so the deck keeps reltol 1e-4 and the 2.01 ps step. The same four settings at D's hold of a falling D
at CLK 1.4375 ns, D 0.040625 ns (side state SCE=0 SCD=0, slope −0.079) gave 2.25, 2.59, 2.30 and
2.36 ps.

A hold point that no setup table of its edge shares still needs tpcq. Its setup curve sweeps a window
centred on that setup table's bilinear value there, which is not judged; where the window gives no
tpcq, or the setup table is left out, the setup curve is swept in full from its pass-fail edge.

ngspice's control language hands a vector to a command (``$&``) with six significant digits, so a stop
time of 2.780708333 ns reached ``tran`` as 2.78071 ns. The deck rounds each stop up to a whole
picosecond and reads it back, so that ``tran`` and the completion test see the same stop, and passes
x to ``alterparam`` in two parts (the six digits and the rest). A transient is complete where its last
time point lies within 1e-21 s of the stop; completed ngspice-45 runs ended within 2e-24 s of it. At
CLK 0.3775 ns, D 0.19375 ns (sdfrtp_1, SCE=0 SCD=0) the last regular step of one hold sample ended
6.3e-18 s short of the rounded stop, the sliver that was left stopped ngspice with "timestep too
small", and the old test (within 1 ps of the unrounded stop) passed it, so the retry at the second
step limit never ran. ``tests/test_direct_deck.py`` runs that sample and gets its figure.

Each direct job keeps its ngspice log with a key of its deck, the cell's subcircuit and the model
library; a job whose key is unchanged reads its log again instead of simulating, which spares the
second pass of the direct stage every job of the tables that stayed written.

For a cell whose ``next_state`` has several pins, the direct runs derive each constrained pin's
side states from the judged library's ``ff`` group with their own evaluator, hold the other pins at
their levels with DC sources (a transient in which one strays more than 10 % of the swing fails the
point), and run every side state, without screening. Each entry is compared with the largest
figure over the side states that feed its table. A side state whose figure lies below its window
cannot be the largest and is passed over where another side state has a figure; one above its
window fails the entry, as does an entry whose side states all lie below. Because the windows are
centred on the written value, which is the larger side state's, the smaller side state's setup
often lies outside its window, and its tpcq is then unknown; such a job runs again with its setup
curve swept in full from its pass-fail edge, keeping its hold window.

The direct runs never take their stimulus from the library they judge. ``directrun run`` reads
time_unit, ``slew_derate_from_library`` and the input, output and slew thresholds from the kit's
shipped Liberty at the corner (``sky130_fd_sc_hd__CORNER.lib`` under ``libs.ref`` for hd, the
gzipped ``nldm`` file for hdll), reading only the header before the first cell group with its own
reader. A missing, unreadable or incomplete kit header stops the run, and no default is assumed,
because every shipped corner states its derate (1.0 in hd, 0.75 in hdll). The results record the
kit's header, the kit file's path under ``$PDK_ROOT`` and the judged library's own header. The gate
holds the judged header to the kit's key by key, and for a bare cell fragment it takes the header
that the run recorded of the library it read. A difference, or results with no kit header, fails
the gate, and the full scope's direct stage stops instead of leaving tables out. A characteriser
that misreads the kit's derate therefore drives other ramps than the direct runs, and its library
fails the gate by its header even before its tables are compared.

The direct runs judge points that no refinement round measures. Refinement measures only at dyadic
fractions of the kit's intervals, and a point a third along an interval of the final grid is never
one of them. CI's gate judges three points per table, each coordinate an index of the table's own
grid or a fraction along its first or last interval (``[unseen] points`` of
``signoff/accuracy.toml``): a third along the first related-pin interval at the first
constrained-pin index, the last related-pin index two thirds along the last constrained-pin
interval, and two thirds along the last related-pin interval with a third along the first
constrained-pin interval. The full scope judges the point a third along every side of every cell of
every table's final grid (``--sides``), with no cap on their count. There, a table with a point
that misses the bound, or that has no direct figure, is left out, the fragment is written again and
judged again, and the passing outcome is recorded with the fragment's hash under
``reports/direct/``. Both compare the Liberty value with the direct figure within 5 % or 3 ps,
whichever is larger.

An index of a judged table that is neither an index of the kit's own table nor the midpoint of two
indices of a coarser level fails the gate, because a third along its interval could then fall on a
point that refinement measured. ``directrun run`` reads the kit's own tables of the cell from the
kit's Liberty and records them (``kit_tables``) for this. Records name paths relative to the
project's root, and CI accepts a committed fragment only with a passing record of its sides.

Findings against the shipped tables
-----------------------------------

The full scope writes a figure record beside each fragment (``libs/KIT/CORNER/CELL.figures.json``):
every curve of the final grids with its criteria, tpcq and the hold's crossing slope, without the
samples, and the tables left out with their reasons. Each pin's curves are a table, its columns
once and a row of values a curve. ``slipwindow report`` reads these records and the kits' shipped
Liberty and nothing else that the runs made, so it simulates nothing, and CI writes the report
again and compares it with the committed one. The criteria report beside it
(``reports/criteria_KIT_CORNER_CELL.md``) gives every criterion at the kit's own pairs and each
table's grid and refinement rounds in brief. A figure record may hold at most 250 kB, a criteria
report 100 kB, and every other committed file under ``libs/`` and ``reports/`` 250 kB
(``slipwindow/files.py``). The record of sdfrtp_1 at commit 781b6de held 1516 curves in 1.0 MB.
From the full scope at commit 9e2bc75, on the side rule, its figure record is 275 kB and its
direct-run record, a line for each of 1219 judged table points, 293 kB; with
``reports/findings.csv`` (339 kB) they are over their limits, a listed miss in ``signoff/pending``
until a shorter record format is built.

A record names the commit of the code that made it. The full scope refuses every stage but the kit
stage while ``slipwindow/``, ``directrun/`` or ``decks/`` differ from that commit or hold a file
that it lacks, so no committed record comes from code that was never committed.

A finding is one side of one curve, a setup or hold with its rise or fall constraint, at one slew
pair of the kit's own index. A pin measured in several side states has a row for each, whose mode
column names the side state and Q edge, and whose ``sets_entry`` column says whether that curve's
Weste-Harris figure is the written entry. At the kit's index pairs the shipped value is the table entry itself.
At a pair that the grid refinement added it is the shipped table interpolated bilinearly, and the
row is marked interpolated; only the Weste-Harris figure is measured there. A shipped setup or
hold below the measured one is optimistic under that criterion, and the margin (shipped minus
measured) is then negative. A missed or failed figure is written as such, never as a number, and
is neither counted nor drawn. Rows of a table that the written library leaves out carry that note.

The histograms take the margins at the kit's own index pairs, setup and hold apart, in 25 ps bins
whose edges are multiples of 25 ps, each bin holding its low edge, so 0 is an edge and a margin of
exactly 0 is counted on the safe side. The text table in ``reports/findings.md`` and the pictures
use the same bins.

The hd and hdll twins are compared at equal physical slews (index × ``slew_derate_from_library``,
1.0 in hd and 0.75 in hdll) at every pair of hd's own constraint index. hd is measured there on its
own grid; the full scope measures hdll at the same physical slews with extra jobs that take every
criterion and never reach its Liberty grid. Both benches load Q with the first load of their
kit's CLK→Q table, 0.5 fF in both. Shipped values are compared only at physical slews inside both
kits' table ranges, interpolated there; a pair outside either range (hd's 1.5 ns is hdll's 2.0) is
marked "outside the shipped table" and given only its measured comparison, because a value past
the end of a shipped table would be an extrapolation. The hdll tables were made with a pre-driver
waveform and the project drives straight ramps in both kits, so part of a shipped difference is
one of definition.

A twin row is one table of one pin (setup or hold, rise or fall constraint) at one pair, as the
Liberty tables are. Where a pin is measured in several side states (D with SCD at either level,
SCE in its two modes, SCD with D at either level), each kit's figure of the row is the larger of
its side states' figures at that pair, as the written tables take the worse side state, and
``reports/twins.csv`` names the side states that set each kit's Weste-Harris figure. hd takes every
side state measured at the pair, which at its own index pairs is every state; hdll takes the side
states that its screening kept, since only those get twin jobs. A side state with no figure
leaves the row's figure missed, with that state's reason.

signoff's arcs check, run on the kits' shipped Liberty (``signoff/shipped_hd.toml`` and
``signoff/shipped_hdll.toml``, arcs alone), tries each setup and hold table at one grid point and
reports the shipped entries at which the netlist fails. ``slipwindow report --signoff`` reads its
``report.json`` and fails unless each such entry has a row of ``reports/findings.csv`` that is
optimistic under pass-fail and under every criterion whose figure there is no looser than
pass-fail's, and unless every cell of the findings was judged. A pin measured in several side states
has one row per side state at each entry, and one optimistic row is enough, because the netlist
fails the shipped value in that side state.

Rules for cells still to come
-----------------------------

Some cases of an enable or select pin keep the stored value, so Q has no edge (DE falling before
CLK with D unlike Q, DE rising after CLK). For these the criterion is the least tDC or tCD at which
Q's excursion stays under 10 % of the swing, and pass-fail is the least at which Q ends correct.

For the latch the closing GATE edge plays the clock's part and the D-to-Q delay plays tCQ's,
because Q follows D while the gate is open. A latch hold case has no delay that depends on tCD:
Q has already followed D before the gate closes, so "tCQ ≤ tpcq" and push-out hold at every tCD
that captures, and capture alone would accept an excursion of Q of almost half the swing.
The latch hold therefore takes the no-edge rule: the least tCD at which Q's excursion stays under
10 % of the swing, in the production search and the direct runs alike.

The hdll CDL names the 0.36 µm pass devices of dfrtp_4 and sdfrtp_1 ``nfet_01v8``, for which the
combined models have no bin at that width, so ngspice stops with "could not find a valid
modelname". The conversion writes them as ``special_nfet_01v8``, the name that hd's SPICE gives the
same devices; every other device keeps its model, size and multiplier.


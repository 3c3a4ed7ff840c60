Characterisation
================

``agave char`` writes the Liberty file of one corner from ngspice runs on the
netlists that ``signoff extract`` writes, which are the netlists that
sign-off simulates again. The corner's process, supply and temperature are
read from its ``[[corner]]`` entry in ``signoff/agave.limits.toml``. The
models are the kit's ``libs.tech/combined`` library at that process. One
ngspice session runs per corner, held to one simulation thread, and its decks
are kept in ``build/char/CORNER/``.

Tables
------

Every table is indexed by the input slews and output loads of
``spec/characterisation.toml``, seven of each. The slews reach past the
slowest output slew of a loaded inv_1 at ss, and the loads reach past the
block's 50 fF port load. Delays are taken at 50% of the supply on input and
output, and slews between 20% and 80%. The driver is a straight ramp from
rail to rail, so a ramp of slew S takes S / 0.6 from 0 to the supply. The
thresholds and the driver waveform are stated in the Liberty header.

Each cell is loaded once, with a ramp source on every input, a load
capacitor on every output and one supply source for VPWR and VPB. The lines
of the kit's model section for the corner's process are copied into the deck
with absolute paths, and every path that the deck names is quoted, so that a
project or netlist folder may hold spaces. A deck that names the section with ``.lib`` takes
several times longer to load, and ngspice 45 takes longer still for every
further cell that it loads that way in one session.

Every edge is a transient run of its own. The sources and load are changed
with ``alter`` and the run starts from the operating point, which is the
state that a cell in a design is in after a long quiet spell. The input ramp
starts at 0.2 ns and the run ends ``settle_ns`` after the ramp. The time
step is at most ``step_ps`` and at most the ramp over ``edge_points``. An
output edge that holds fewer than ``edge_points`` time points between its
slew thresholds is run again at a step of its slew over ``edge_points`` plus
two, because crossings are read by linear interpolation between time points.
An output that has not come within 5% of its rail by the end of its run
fails the cell.

Ranges
------

The corner and every key of ``spec/characterisation.toml`` are checked
against the ranges below before the run folder is cleared and before the
first ngspice run. A key that is not listed is refused, every number must be
finite, and a count must be written as a whole number. Each index rises from
entry to entry, the thresholds rise from ``slew_lower_threshold`` through
``delay_threshold`` to ``slew_upper_threshold``, and ``constraint_range_ns``
holds two rising values.

=============================== ================ ==========================================================
key                             range            reason
=============================== ================ ==========================================================
corner ``vdd``                  1.5 to 5.5 V     holds every corner of a 3.3 V library with margin, and
                                                 ends 10% above the 5.0 V gate rating that the name
                                                 g5v0d10v5 states
corner ``temp``                 -55 to 150 C     holds the military range and automotive grade 0
entries of ``slews_ns``,        2 to 10          two are the least that a timer interpolates between, and
``loads_ff`` and                                 a 10 x 10 table takes about twice the runs of the 7 x 7
``constraint_slews_ns``
``slews_ns``,                   0.01 to 10 ns    a quarter of the fastest committed slew to five times the
``constraint_slews_ns``                          slowest
``loads_ff``                    0.1 to 1000 fF   more than ten times the largest committed load
thresholds                      0.1 to 0.9       of the supply, short of the tails where an output creeps
``settle_ns``                   0.5 to 50 ns     ten times the committed 5 ns
``step_ps``,                    1 to 500 ps      the step is held to the ramp over ``edge_points`` as well,
``clocked_step_ps``,                             and at 1 ps a 50 ns run already takes 50,000 points
``constraint_step_ps``
``edge_points``                 2 to 100         two points are the least that a crossing is interpolated
                                                 between, and 100 is ten times the committed 10
``pushout``                     0.01 to 0.5      brackets the customary 10% between a bound close to the
                                                 delay's measurement error and one too loose to mark the
                                                 edge of capture
``bisection_steps``             1 to 20          twenty halvings of a 20 ns bracket leave 19 fs, far below
                                                 any time step
``constraint_range_ns``         -10 to 10 ns     more than three times the committed bracket
``width_high_ns``,              0.1 to 20 ns     more than three times the committed values
``preamble_ns``
=============================== ================ ==========================================================

The corner's name names the run folder ``build/char/CORNER/`` and the
Liberty operating conditions, and the Liberty file's name without its
extension names the library. Each must be an identifier that is not a
Verilog keyword, and the corner's process must name a section of the kit's
model library.

Arcs
----

Every input is switched in every side state in which it moves the output.
Where an input has more than one such state, each state is written as its
own timing group with its ``when`` condition, and the default group takes
the slowest state at each table entry, separately for rise and fall. For
aoi21_1 this gives B1 at A1A2 = 00, 01 and 10 and a default arc of the three.

Power and capacitance
---------------------

The figures are taken as follows.

========================= ===========================================================
figure                    measurement
========================= ===========================================================
internal power            energy drawn from the cell's supply over one edge's run, less
                          the leakage at the end of the run over its length and, for a
                          rising output, less the load's C V\ :sup:`2`
input-pin power           the same energy for an input that toggles in a side state
                          where no output moves, at the smallest load, per input slew
leakage                   power drawn from the supply at the operating point, for each
                          input state, and their mean as ``cell_leakage_power``
pin capacitance           charge drawn from the input's source over one edge divided
                          by the swing, at the middle slew and load
max_transition            the largest input slew of the tables
max_capacitance           the largest load of the tables
========================= ===========================================================

Tap and fill cells are written with their area and supply pins only.

A cell without inputs, such as tiehilo_1, has no arcs, and its one leakage
state is written without a ``when`` condition.

Flip-flop
---------

dfxtp_1 is written as an ``ff`` group with ``clocked_on`` and
``next_state``, and its clock pin carries ``clock : true``. The operating
point of a flip-flop may hold either state, so every run starts with a
preamble. The clock rises at the fastest ramp, stays high for
``preamble_ns`` and falls again, which stores the level that D holds, and
the run goes on ``preamble_ns`` after that edge, when the output and the
local clock buffer are quiet. The time step of these runs is at most
``clocked_step_ps``. The setup, hold and pulse width searches run at a step
of at most ``constraint_step_ps``, which resolves the race between D and the
clock phases at the master's input.

A flip-flop run that ngspice stops because its time step has fallen below
the least that it takes is made once more at 0.9 of the step. At a step of a
few picoseconds a time point can fall a few hundred ulps short of a waveform
corner or of the run's end, and the step that ngspice then takes to reach it
is too short for Newton's method to converge. The second run puts its time
points elsewhere, and a second stop fails the cell.

================= =====================================================================
table             measurement
================= =====================================================================
CLK to Q          ``rising_edge`` arc, non-unate, 7 x 7 over clock slew and Q load.
                  D takes the new level at the fastest ramp and settles the upper
                  end of ``constraint_range_ns`` before the clock's ramp starts. The output
                  edge is held to ``edge_points`` as for the combinational cells.
setup, hold       ``setup_rising`` and ``hold_rising``, 3 x 3 over the clock slew
                  (``index_1``) and the D slew (``index_2``) of
                  ``constraint_slews_ns``, for D rising (``rise_constraint``) and
                  falling (``fall_constraint``)
pulse width       ``min_pulse_width`` of CLK over the three clock slews, the high
                  pulse as ``rise_constraint`` and the low pulse as
                  ``fall_constraint``, each the wider of storing a high and storing
                  a low
clock pin power   energy of a clock rise and fall with D at the stored level, written
                  for ``!D&!Q`` and ``D&Q`` per clock slew
D pin power       energy of a D rise and fall with the clock held low and held high,
                  written for ``!CLK`` and ``CLK``, storing a low
leakage           power drawn at the end of a quiet spell in each of the eight states
                  of CLK, D and Q
================= =====================================================================

A constraint is the least time at which the flip-flop still stores the new
level with a CLK to Q delay no longer than the delay at the passing end of
the search, pushed out by ``pushout``. Setup is taken from the middle of the
D ramp to the middle of the clock ramp, and hold and pulse width likewise.
For hold, the preamble stores the level opposite to the one that the clock
must store, so that a correct capture moves the output. The search first runs
the passing end, which gives the reference delay, then the failing end, and
then halves the bracket ``bisection_steps`` times. Its time therefore does
not depend on the corner. A bracket that does not pass at its passing end or
that passes at its failing end fails the cell with the arc named, and no
value is written from the search's end point. A clock pulse narrower than its
ramp turns back before it reaches the rail, so that its two middles are the
width apart.

Constraint step
---------------

The step of the constraint searches is checked by ``tests/test_constraints.py``
on the extracted dfxtp_1, with the characteriser's stimulus and Q at the
grid's least load. ``make constraint-step`` characterises dfxtp_1 at both
corners with ``constraint_step_ps`` halved into
``tests/cases/constraint_step/``, and every setup, hold and pulse width entry
of the committed Liberty files must lie within 1 ps of that run. Thirteen
halvings of the 6 ns bracket leave 0.73 ps, so the two runs may differ by one
halving and no more.

The tests also run ngspice on the cell at every entry of both corners with a
2 ps step, and the cell must end each run within 10% of the supply of the
level that it has to store. For the hold of D falling at 0.4 ns clock and
data slews at tt, the least offset at which the cell keeps the high is found
to 0.6 ps at a 2 ps and at a 1 ps step. The two must agree within 1 ps, and
the cell must keep the high at the table's entry.

Failures
--------

Cells are characterised one at a time. A cell whose netlist is missing or
whose simulation or measurement fails is named with its netlist and the arc
and table point where it failed, and is left out. A cell source that cannot
be read, a source given twice and a second source of one cell are refused in
the same way, and the cell is characterised once. The other cells are
written, and the command exits non-zero.

The corner, the grid, the kit's models under ``PDK_ROOT``, the netlist
folder and the place of the Liberty file are checked before any file is
touched, and a fault in any of them stops the command with no file written
or removed. A run in which no logic cell is characterised, such as one whose
netlist folder holds none of the cells, writes no Liberty file and leaves an
older one in place. The file is written beside its place as ``.partial`` and
renamed into place, so that a failure leaves the older file as it was.

Every failure is printed on its own line as the label, ``failed:``, the file
with its line where there is one, and the reason. The label is ``char`` for
the corner, the grid, the kit and the output, and the cell or its source
otherwise.

Results
-------

The Liberty tables at tt give the following delays at fanout 4, read by
bilinear interpolation at a 0.6 ns input slew and a load of four times the
Liberty capacitance of the loading pin, from the Liberty files committed with
this document. The balance bench's delays are from
``signoff sim signoff/agave.toml balance --corner tt_025C_3v30`` on the same
extracted cells, loaded by four copies of the pin.

================================ ========= ========= ========= =========
cell and input                   table     table     bench     bench
                                 tpLH (ps) tpHL (ps) tpLH (ps) tpHL (ps)
================================ ========= ========= ========= =========
inv_1 A                          309.7     363.2     311.3     323.6
inv_2 A                          305.0     356.4     305.7     315.7
nand2_1 A                        327.0     384.6     328.7     335.1
nand2_1 B                        356.6     389.3     348.3     349.2
aoi21_1 A1                       451.7     505.7     437.3     457.7
aoi21_1 A2                       497.1     514.3     492.3     461.7
aoi21_1 B1, A1A2 = 00            362.1     442.4     357.2     386.0
aoi21_1 B1, A1A2 = 10            426.7     454.0     422.2     392.2
aoi21_1 B1, A1A2 = 01            407.1     442.9     402.2     381.0
clkbuf_4 A                       453.3     445.7     450.5     431.9
================================ ========= ========= ========= =========

The tables agree with the bench on rising outputs and give falling outputs
up to 16% slower. The load gates are pmos-heavy, and a falling input at such
a gate sees less capacitance above the delay threshold than below it, since
the pmos channel forms only in the lower half of the swing. A Liberty pin
capacitance is one charge over the whole swing, so a timer that loads a
driver with it overstates the delay of a falling output. In a run of
``agave char`` that took each pin's charge only up to the delay threshold,
inv_1 A read 3.68 fF rising and 2.93 fF falling against 3.95 fF over the
whole swing, and the table delays at those loads came within 1.5 points of
the bench's balance for every row of the table as it then stood, before
aoi21_1's MPA2 took its third finger. That definition was not kept,
because sign-off compares each pin capacitance with the charge over the whole
swing and found the new value more than 1.35 times smaller on six pins. The bias matters for the
distortion that OpenSTA reports for the PWM block.

For dfxtp_1 the tables give the following, with the bench's CLK to Q at
fanout 4 of D. The bench's loads are clocked with the flip-flop, so their D
pins see the clock high when Q moves, and the table delay is read at four
times the charge over swing of D with the clock high, 1.12 fF, as sign-off's
capacitance item gives it, rather than at the Liberty capacitance of D, which
is the larger value with the clock low.

============================================ ========== ==========
figure                                       tt 3.3 V   ss 3.0 V
                                             25 C       85 C
============================================ ========== ==========
CLK to Q rise, table at 0.6 ns and 4.5 fF    626.5 ps   863.8 ps
CLK to Q fall, table at 0.6 ns and 4.5 fF    602.5 ps   826.5 ps
CLK to Q rise, balance bench                 625.3 ps   864.5 ps
CLK to Q fall, balance bench                 611.2 ps   839.1 ps
balance bench, ``balance_dfxtp_1``           2.27%      2.98%
setup, D rising, CLK and D at 0.4 ns         59.3 ps    73.2 ps
setup, D falling, CLK and D at 0.4 ns        76.2 ps    82.0 ps
hold, D rising, CLK and D at 0.4 ns          126.7 ps   173.6 ps
hold, D falling, CLK and D at 0.4 ns         -21.2 ps   -5.9 ps
============================================ ========== ==========

The ss column of the bench is from the same command with
``--corner ss_085C_3v00``.

In the ``make constraint-step`` run committed in ``tests/cases/constraint_step/``,
6 of the 42 constraint entries at tt and 3 at ss lie one halving, 0.73 ps,
from the committed tables, and the others are equal. The hold test's own
search, run by hand with the functions of ``tests/test_constraints.py`` on
commit d1a2086, put the edge for D falling at 0.4 ns clock and data slews at
tt between -34.8 and -34.2 ps at both the 2 ps and the 1 ps step. The cell
keeps the high from -34.2 ps, 13.0 ps before the table's entry.

Run time
--------

``make bench-char`` characterises both corners as two processes and prints
each corner's wall time and count of transient runs. In ``.ci/run`` on a
clean clone of commit d1a2086, held to two cores with ``taskset -c 0,1``,
``agave char`` printed 656 s and 2536 runs at tt and 651 s and 2444 runs at
ss, buf_2 and tiehilo_1 included, and the characterisation stage took 664 s.
Of the runs at tt, 1016 are dfxtp_1's, and its 720 constraint search runs at
the 5 ps step take most of the time. ``make constraint-step`` is not run by
``make test``. Its run committed with this document took 1024 s at tt and
989 s at ss as two processes on a machine with other work running.

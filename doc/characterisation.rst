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
with absolute paths. A deck that names the section with ``.lib`` takes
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

Failures
--------

Cells are characterised one at a time. A cell whose netlist is missing or
whose simulation or measurement fails is named with the arc and table point
where it failed, and is left out. The other cells are written, and the
command exits non-zero.

PWM block
=========

``agave_pwm`` is the PWM core of the gate driver, built from AGAVE cells
only. It proves the library in a placed and routed block, and sign-off's
``routed`` item judges its layout. ``make block`` maps it with Yosys and
places and routes it with OpenROAD-flow-scripts on the platform that
``make platform`` assembles in ``build/platform/agave/``.

Design
------

An 8-bit counter wraps every 256 clocks. The duty input is taken into the
duty register in the clock in which the counter holds 255, so a period in
progress keeps its duty. The output register sets ``pwm`` while the count is
below the held duty, so ``pwm`` is high for ``duty`` clocks of each period,
never for a duty of 0 and for 255 of 256 clocks at 255. ``pwm_n`` comes from
a second register on the inverted compare. Reset is synchronous, because
dfxtp_1 has none.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``clk``
     - input
     - clock, 50 MHz
   * - ``rst``
     - input
     - synchronous reset, active high
   * - ``duty[7:0]``
     - input
     - clocks of ``pwm`` high in each period of 256
   * - ``pwm``
     - output
     - PWM output, low in reset
   * - ``pwm_n``
     - output
     - complement of ``pwm``, high in reset

.. list-table::
   :header-rows: 1

   * - register
     - bits
     - loaded
   * - ``count``
     - 8
     - every clock, cleared in reset
   * - ``duty_held``
     - 8
     - from ``duty`` when ``count`` is 255, cleared in reset
   * - ``pwm_q``, ``pwm_n_q``
     - 1 each
     - every clock, from the compare ``count < duty_held`` and its inverse

Each output register drives its output driver, and the driver drives the
port, so only one gate-loaded net lies between the clock edge and the port.
The drivers are clkbuf_4, the library's strongest balanced cell, and drive
the specified port load of ``block/pwm/limits.sdc``.

Sign-off requires every row cell in the block, and mapping cannot promise
that. In the runs given under Results it chose one inv_2 and two buf_2, which the flow later removed,
and no clkbuf_4 or tiehilo_1. The RTL therefore instantiates those cells by
name on real logic, each with the attributes ``keep`` for Yosys and
``dont_touch`` for OpenROAD.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - use
   * - ``reset_buffer``
     - agave__buf_2
     - buffers ``rst`` to the reset logic of every register
   * - ``reset_tie``
     - agave__tiehilo_1
     - the reset values of ``pwm_q`` (LO) and ``pwm_n_q`` (HI)
   * - ``compare_inverter``
     - agave__inv_2
     - the inverted compare into ``pwm_n_q``
   * - ``pwm_driver``, ``pwm_n_driver``
     - agave__clkbuf_4
     - the output drivers

The tap and fill cells are placed by the flow, and clkbuf_4 is also the
clock tree's buffer.

Output path
-----------

The flow buffers ports unless a driver or its net is kept, and a buffer
between a driver and its port would leave the distortion bench judging a path
that the block does not have (design review B1). The drivers carry
``dont_touch`` from the RTL. The hook ``block/pwm/dont_touch.tcl``, run before
the floorplan, marks the net from each output register to its driver and the
net from the driver to its port, and the flow runs with
``DONT_BUFFER_PORTS=1``. The registers themselves are not marked, because
clock tree synthesis must connect their clock pins. ``tests/test_pwm.py``
requires each port of the final netlist to be driven by its clkbuf_4 straight
from a dfxtp_1.

Clock check
-----------

``make clock-check`` times the routed block with OpenSTA at both corners.
``scripts/clock_report.tcl`` reads the final netlist, its SPEF, the corner's
Liberty file and ``block/pwm/pwm.sdc``, propagates the clock and writes
``build/clock/CORNER.rpt``. ``scripts/clock_check.tcl`` then judges both
reports against ``block/pwm/limits.sdc`` and the distortion bench.

.. list-table::
   :header-rows: 1

   * - report line
     - content
   * - ``corner NAME``
     - the corner, on the first line
   * - ``sink PIN NS``
     - the propagated latency of the rising clock edge at one register clock pin
   * - ``arrival OUTPUT EDGE NS``
     - the latest arrival of the output's rise or fall, from the clock edge at ``clk``
   * - ``arc OUTPUT EDGE ROLE INSTANCE CELL NS``
     - one cell arc of that path, ``clock`` or ``data``, from OpenSTA's JSON path report to 1 ps
   * - ``end``
     - the last line

Skew is the spread of the latencies over all register clock pins. The SDC's
clock uncertainty is a setup and hold margin, not skew, and is left out,
although OpenSTA's ``report_clock_skew`` adds it. The distortion of an output
is the absolute difference of its rise and fall arrival, and the signed value
is printed beside it. The check fails when skew or either distortion is over
its limit at either corner, and when the cells of an output path differ from
the bench's. The cells of a path are the clock buffer that drives the
register's clock pin, the register and every cell after it. The bench's cells
are found by following each output back through the deck, from each
instance's output to the net on its first pin, which is A of a buffer and CLK
of the flip-flop. The check also fails when the bench loads a port with
other than the limits' port load, when a corner's report is missing or has no
end line, when a line cannot be parsed, when a section is missing or a figure
is not a number.

Distortion bench
----------------

``benches/dcd.sp`` is the sign-off bench ``dcd``. It simulates the output
path of the block from the extracted cells at each corner: a clkbuf_4 clock
buffer with eight dfxtp_1 clock pins on its output, as on the output
registers' clock buffer in the routed block, the two output registers and
their clkbuf_4 drivers, each into the port load of 50 fF. The clock edge is a
0.1 ns ramp. ``pwm``'s register stores low, high and low on three rising
edges and ``pwm_n``'s the complement, so each output rises and falls once. An
arrival runs from the clock buffer's input to the port, each at 50% of the
supply.

The bench prints each arc, each arrival and each output's rise minus fall
with its sign, as ``pwm_rise_minus_fall_ps`` and
``pwm_n_rise_minus_fall_ps``. It prints the worst absolute value over both
outputs as ``distortion_ps``, which the locked row ``duty_distortion`` judges,
because a late fall gives a negative difference that a row with a maximum
only would pass (design review B2). The bench has no routed wire, whereas
OpenSTA's figures carry the block's wires through the SPEF.

``make agreement`` runs the bench at both corners with ``signoff sim`` and
``scripts/distortion_agreement.tcl`` compares each output's rise minus fall
with OpenSTA's in the clock check's reports, within the limits'
``pwm_distortion_model_error_ns``, and prints the share of the register arc
and the driver arc from each. It then makes the same comparison once more on
a copy of the path whose two drivers are the deliberately unbalanced case
``tests/cases/driver_unbalanced.toml``, clkbuf_4 with its second-stage pmos
at the width of its nmos (design review B3). The case is laid out by
``agave layout``, passes sign-off's drc and lvs in ``make probe``, is extracted by ``signoff extract`` with
``tests/cases/dcd_unbalanced.toml`` and characterised by ``agave char`` at
both corners. OpenSTA times ``tests/cases/dcd_unbalanced.v``, the bench's
instances, under ``tests/cases/dcd_unbalanced.sdc`` with no SPEF, and the
bench runs as ``benches/dcd.sp`` with the two drivers replaced.

A late clock sink is planted by ``tests/faults/late_clock_sink.patch``, a
deliberate test bug, which clocks ``count[0]`` through two kept inverters on
``clk``. Sign-off's fault ``late_clock_sink`` rebuilds the block from the
patched RTL and requires ``make clock-check`` to fail on the skew. The
inverters are not marked ``dont_touch``, because clock tree synthesis
reconnects the first one's input, and a kept buffer in their place is taken
out by the flow's buffer removal.

Platform
--------

``platform/`` holds the platform's sources. ``make platform`` copies them
into ``build/platform/agave/`` with the following parts of the kit, the flow
and the library.

.. list-table::
   :header-rows: 1

   * - file
     - source
   * - ``config.mk``, ``fastroute.tcl``, ``agave.lyt``
     - ``platform/``
   * - ``make_tracks.tcl``, ``tapcell.tcl``, ``pdn.tcl``
     - ``platform/``, written by ``agave template`` from ``spec/template.toml``
   * - ``lef/agave.tlef``
     - the kit's technology LEF ``sky130_fd_sc_hd__nom.tlef``
   * - ``lef/agave_cells.lef``
     - the site LEF and every cell LEF of ``build/lef/``, merged
   * - ``lib/``
     - the Liberty files of ``build/lib/`` at both corners
   * - ``gds/``
     - each cell's GDS, written by Magic from its .mag (``platform/write_gds.tcl``)
   * - ``rcx_patterns.rules``
     - the kit's OpenRCX rules ``rules.openrcx.sky130A.nom.calibre``
   * - ``agave.lyp``
     - the kit's KLayout layer properties
   * - ``setRC.tcl``
     - the flow's sky130hd platform

Signal routing runs on met1 to met5, and li1 serves pin access only, as on
the kit's hd platform, because li1 wires laid in empty sites meet the li1
rails of fill cells placed after routing (li.3). Taps stand in a checkerboard
at the template's tap distance, which keeps every diffusion within 15 um of a
tap contact (LU.2 and LU.3 of Magic's full deck). The power grid puts VPWR
and VGND on the met1 rails, with straps on met4 and met5. The flow skips
instances marked ``dont_touch`` when it connects supply pins, so
``pdn.tcl`` lifts the mark while it connects them. The core origin lies on
whole sites and rows, so that rows, sites and tracks line up. The block's
``CORE_AREA`` is given on them, and OpenROAD's floorplan moves any other
origin up to the next site and row with the warning IFP-0028.

The layer RC values in ``setRC.tcl`` are those of the kit's hd platform and
are not fitted to AGAVE's rows. They stand on the pending list as
``plan:platform:layer_rc``.

Results
-------

The figures below come from ``make block`` and the sign-off that
``.ci/run`` ran on a clean clone of commit 78c015f, pinned to two cores with
``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 80.64 by 81.40 um, 6564 um\ :sup:`2`
   * - core
     - 71.04 by 73.26 um, 18 rows of 148 sites, 5204 um\ :sup:`2`
   * - cell area after synthesis
     - 2716 um\ :sup:`2`, 52% of the core
   * - cell area when routed, taps and the flow's buffers included
     - 2993 um\ :sup:`2`, 58% of the core
   * - instances
     - 516, 301 of them fill and 50 tap
   * - wire
     - 2901 um, with 71 violations after the first pass of the detailed router and none after the fourth
   * - antennas
     - no net or pin violation in the flow's ``check_antennas``
   * - sign-off ``routed``
     - no violation of any rule in Magic's full deck or KLayout's deck, 970
       devices matched by LVS, every row cell used as now drawn
   * - flow time
     - 72 s for ``make block``, of which 23 s global routing and 28 s
       detailed routing

.. list-table::
   :header-rows: 1

   * - cell
     - instances
     - placed by
   * - agave__nand2_1
     - 73
     - mapping
   * - agave__inv_1
     - 32
     - mapping
   * - agave__aoi21_1
     - 29
     - mapping
   * - agave__dfxtp_1
     - 18
     - mapping
   * - agave__clkbuf_4
     - 5
     - the RTL (2 output drivers) and clock tree synthesis (3)
   * - agave__buf_2
     - 4
     - the RTL (1) and the flow's buffering during placement (3)
   * - agave__inv_2
     - 3
     - the RTL (1), clock tree synthesis as a dummy load (1) and mapping (1)
   * - agave__tiehilo_1
     - 1
     - the RTL
   * - agave__tap_1
     - 50
     - the tap script
   * - agave__fill_1, _2, _4, _8
     - 86, 77, 53, 85
     - the flow's filler placement

The flow checks setup and hold at tt only. ``make clock-check`` and
``make agreement`` gave the figures below, in ps, in the ``.ci/run`` of a
clean clone of commit 1a89671 on two cores, which also ran the block and
sign-off's faults. OpenSTA's arrivals
run from the clock edge at ``clk`` and hold the clock tree's root buffer and
the routed wires, and the bench's run from its clock buffer's input, so only
the differences of rise and fall are compared.

.. list-table::
   :header-rows: 1

   * - corner
     - skew
     - output
     - OpenSTA rise, fall
     - OpenSTA rise minus fall
     - bench rise, fall
     - bench rise minus fall
     - apart
   * - tt_025C_3v30
     - 1.5
     - ``pwm``
     - 1672.4, 1644.6
     - +27.8
     - 1272.7, 1231.1
     - +41.7
     - 13.9
   * - tt_025C_3v30
     -
     - ``pwm_n``
     - 1659.7, 1630.2
     - +29.5
     - 1272.7, 1231.1
     - +41.7
     - 12.2
   * - ss_085C_3v00
     - 1.6
     - ``pwm``
     - 2326.7, 2281.4
     - +45.4
     - 1773.6, 1711.0
     - +62.6
     - 17.2
   * - ss_085C_3v00
     -
     - ``pwm_n``
     - 2309.1, 2261.4
     - +47.7
     - 1773.6, 1711.0
     - +62.6
     - 14.9

Skew is limited to 50 ps, distortion to 100 ps and the difference of OpenSTA
and the bench to 20 ps (``block/pwm/limits.sdc``). Both agree that the rise
is the later edge. Of the bench's 41.7 ps at tt, 35.5 ps is the register's
CLK to Q and 6.2 ps the driver, against 25.0 and 2.0 ps from OpenSTA's arcs,
which are rounded to 1 ps. On the copy below, which has no wires, the
tables give the register's CLK to Q rise within 1 ps of the bench and its
fall 9 ps slower, the falling bias of a gate-loaded net that
Characterisation, Results describes at fanout 4.

On the copy with the unbalanced drivers both outputs are alike, and the
driver's arc is the bulk of the distortion.

.. list-table::
   :header-rows: 1

   * - corner
     - OpenSTA rise minus fall
     - bench rise minus fall
     - apart
     - driver arc, OpenSTA and bench
     - register arc, OpenSTA and bench
   * - tt_025C_3v30
     - +283.3
     - +294.6
     - 11.3
     - +257.6, +259.1
     - +26.4, +35.5
   * - ss_085C_3v00
     - +409.1
     - +422.3
     - 13.3
     - +370.0, +371.5
     - +39.0, +50.9

With the late clock sink planted, sign-off's fault ``late_clock_sink`` found
``count[0]``'s clock pin 208.9 ps after the earliest, ``count[6]``'s, at tt
and 288.9 ps after it at ss, and the check failed on both.

Design review findings
======================

This table keeps the findings of the design review of the AGAVE plan, R1 to
R11 and R4b, the cases of a second reading of the plan, C1 and C2, the
findings E1 to E5 of the review of the engine-growth change, B1 to B5 of
the review of the block change and F1 and F2, found by runs after the fourth
review, with the fix, or the reason for none, and the test or run that covers
each. A
finding whose part is not built yet names the part and stays on the pending
list, ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - R1
     - With only metal labelled, the nwell and the substrate of inv_1 extract as unnamed nodes and LVS fails on the ports VPB and VNB.
     - high
     - The engine labels VPB on the nwell and VNB on a pwell shape over the nmos band of every logic cell.
     - Sign-off ``lvs`` passes on inv_1 (2 devices, 6 ports), tap_1 and fill_1. Closed for the built cells.
   * - R2
     - Under the clkbuf_4 Wp = Wn layout fault a bench reaches only nets labelled in the top cell, so the stage rows find no vector and the fault is not caught.
     - high
     - Cell sources list ``probes``, and the writer labels each on li1 in the top cell without making it a port.
     - The writer test on ``tests/cases/probe_buf.toml`` checks the label. clkbuf_4 lists its inner net ``mid`` as a probe, and in ``signoff run signoff/agave.toml`` the faults ``clkbuf_equal_widths_stage1`` and ``clkbuf_equal_widths_stage2`` (``tests/faults/clkbuf_equal_widths.patch``) are caught by the stage rows at 83.7% and 88.3%, measured at that net under the layout fault, and ``clkbuf_equal_widths_whole`` by the whole-cell row at 38.5%. Closed.
   * - R3
     - Mapping picks one flip-flop and may drop a constant, so dfxtp_lp_1, dfxtp_1 or tiehilo_1 may be missing from the block and ``routed`` fails.
     - high
     - The block RTL instantiates such cells by name on real logic with keep and dont_touch, and dfxtp_lp_1 is dont_use for mapping.
     - ``block/pwm/pwm.v`` instantiates buf_2, tiehilo_1, inv_2 and the two clkbuf_4 drivers by name, and sign-off ``routed`` finds every row cell in the routed block as now drawn. dfxtp_lp_1 is not built, and its dont_use entry in ``platform/config.mk`` has no cell to act on yet (``plan:cell:agave__dfxtp_lp_1``).
   * - R4
     - A one-site tap between two logic cells leaves hvntm and n diffusion too close to the p+ tie.
     - high
     - ``agave__tap_1`` is two sites wide (``tap.sites``).
     - Sign-off ``abutment`` passes on inv_1, tap_1 and fill_1, and sign-off ``routed`` passes drc in Magic and KLayout on the PWM block, whose taps stand between logic cells. Closed.
   * - R4b
     - With hvntm down to the VGND edge a tap in the flipped row meets the band at a corner (hvntm.1), and short hvi leaves notches at row ends (hvi.2a).
     - high
     - The ties sit at the rails, the hvntm band starts at the same line in every cell, tap and fill included, and the hvi band reaches past the row edges, all from the template.
     - Sign-off ``abutment`` and ``drc`` pass on inv_1, tap_1 and fill_1.
   * - R5
     - The nfet and pfet thresholds differ, so sizing for equal transition times leaves tpLH and tpHL far apart.
     - medium
     - Cells are sized where the delays balance at the balance bench's ramp and load.
     - ``make study-pn`` records tpLH and tpHL as well as the transition times, and puts the delay balance of the ``self`` network at a higher Wp/Wn than the transition balance (``doc/pn_sweep.rst``). inv_1, inv_2 and nand2_1 are sized by ``doc/sizing.rst``, and sign-off's rows ``balance_inv_1``, ``balance_inv_2`` and ``balance_nand2_1`` pass on the extracted cells. Closed for the built cells.
   * - R6
     - A single-finger limit on Wn + Wp lets devices overflow their own band.
     - medium
     - The template states each band, the engine checks the lines against hvdifftap.18, diff/tap.17 and the implant rules, and refuses a finger wider than its band.
     - The unit test ``every template limit passes at the limit and fails one grid step past it`` sets each of the 43 limits in its table of the comparisons of ``check_template`` exactly at its limit, which must pass, and one grid step past it, which must fail with its own message. The four sizes that divisions and loops need (row height, site width, grid and met1 pitch) are tested at zero only. The cell reader's band limit, diff/tap.2 and poly.13 are tested the same way in ``device sizes pass at their rules and fail one grid step past them``. Sign-off ``drc`` passes on every built cell, aoi21_1 among them with its series nmos in two fingers each and its pmos in two and three.
   * - R7
     - Inner met1 between tracks blocks two of the nine free tracks.
     - medium
     - The router runs met1 only on template tracks, keeps the track nearest each pin free, and reports the tracks a cell uses.
     - The router's via test checks that its met1 lies on a track. Each logic cell states ``met1_tracks``, the router closes the other tracks once a cell has used that many, and the unit test ``a route within the met1 budget passes at the budget and fails one track over it`` holds the budget. In the status lines of ``agave layout`` aoi21_1 uses 4 tracks, dfxtp_1 5, clkbuf_4 and inv_2 one each, each with a free track kept over every pin. In ``make block`` the PWM block routes with no violation in the flow's detailed router, and it passes sign-off ``routed`` (``doc/pwm_block.rst``, Results). Closed.
   * - R8
     - The PWM edges come from one register, so the distortion is the CLK-to-Q rise minus fall plus the driver, and Liberty errors can hide the whole limit.
     - high
     - Balance rows for dfxtp_1 at both corners, balanced output drivers, and a distortion bench that OpenSTA must match within 20 ps.
     - dfxtp_1 is built with its output stage sized for CLK to Q (``doc/cells.rst``), and ``signoff run signoff/agave.toml`` measures ``balance_dfxtp_1`` at 2.3% at tt and 3.0% at ss on the extracted cell. Its Liberty CLK to Q tables, read at the bench's slew and load, agree with the bench within 1.5% at both corners (``doc/characterisation.rst``). At fanout 4 the combinational tables read falling outputs up to 16% slower than the bench, because a pin capacitance over the whole swing overstates a pmos-heavy gate's load above the delay threshold, and this bias reaches OpenSTA's distortion figure. The block's output drivers are clkbuf_4. The distortion bench ``benches/dcd.sp`` simulates the extracted output path at both corners, and sign-off's ``duty_distortion`` row judges its ``distortion_ps``, 41.7 ps at tt and 62.6 ps at ss against 100 ps. ``make agreement`` finds OpenSTA's rise minus fall on the routed block 12.2 to 17.2 ps from the bench's at both corners, against 20 ps (``doc/pwm_block.rst``, Results). Closed.
   * - R9
     - Obstacles bloated by half a wire let a via's met1 pad stand under m1.2 from a rail.
     - high
     - Clearance is taken per node: half the wire for a wire node, half the met1 pad for a via node, and mcon.2 between cuts.
     - Router unit tests place a wire and a via exactly at the clearance beside a rail and refuse them one grid step inside, and fail with ``tests/faults/router_clearance.patch`` applied. Sign-off ``drc`` passes on the built cells, and the same patch is the ``[[fault]]`` ``router_clearance``, which ``signoff run signoff/agave.toml`` catches by li.3 in aoi21_1 at 13 places. Laid out from a patched copy of commit 0c3149e, aoi21_1, buf_2, clkbuf_4, dfxtp_1, inv_2 and tiehilo_1 differ from their unpatched .mag files, and inv_1, nand2_1, the tap and the fill cells lay out the same.
   * - R10
     - A cell that fails to route leaves no netlist, and one session over all netlists then writes no Liberty for the others either.
     - medium
     - ``agave layout`` builds cells one at a time, and a failing cell prints a status line and leaves no views while the others are built.
     - The command test ``test_one_unroutable_cell_leaves_the_others_built`` lays out ``tests/cases/unroutable.toml``, an inverter that places but whose output cannot be routed, beside tap_1 and fill_1, and finds the two built and no views of the inverter. ``agave char`` does the same, and the unit test ``a missing netlist leaves that cell out, named, and keeps the others`` holds it. Closed.
   * - R11
     - The CI shares left no reserve, and 7 x 7 constraint tables need too many bisections.
     - medium
     - Shares leave 15 minutes in reserve, CI prints each stage's time, and constraint tables are to be 3 x 3.
     - ``.ci/run`` prints each stage's time. In ``.ci/run`` on a clean clone of commit d1a2086 on two cores the characterisation stage, both corners as two processes with dfxtp_1, buf_2 and tiehilo_1 included, took 664 s, past its 10-minute share, since dfxtp_1's constraint searches run at a 5 ps step (``doc/characterisation.rst``, Run time). The overrun stands on the pending list as ``miss:ci:stage_shares``. The flip-flop's setup and hold tables are 3 x 3 over three of the seven slews, and every search halves its bracket a fixed 13 times. Closed, with the stage share open.
   * - C1
     - The distortion bench prints rise minus fall arrival, a signed number, and the locked row has only a maximum, so an output that falls 250 ps late passes. The OpenSTA figure has the same sign problem.
     - high
     - The bench is to print ``|rise - fall|`` as ``dcd.distortion_ps`` and keep the signed values for the 20 ps comparison with OpenSTA, and OpenSTA is to be gated on the absolute value for each output.
     - The bench prints the worst absolute value as ``distortion_ps`` and each output's signed value apart, and ``scripts/clock_check.tcl`` fails when the absolute difference of either output is over its limit. ``tests/test_dcd_bench.py`` runs the bench's measures on set edges and finds 130 ps for a fall 130 ps late, and ``tests/test_clock_check.py`` fails a fall and a rise each 100.001 ps late and passes both at 100 ps. Closed.
   * - C2
     - A balance bench that holds A1 and A2 of aoi21_1 low measures B1 with both A pmos conducting, and misses the slower rise with one of them off.
     - medium
     - The bench switches each input in every side-input state that lets it move the output and reports the worst, and the Liberty files carry each state as a ``when`` arc with the slowest as the default.
     - ``make study-aoi21`` on a schematic aoi21 with equal 1.68 um pmos at tt 3.3 V 25 C, loaded by four B1 pins, gave a B1-to-Y tpLH of 357 ps at A1A2 = 00, 447 ps at 10 and 416 ps at 01, so the rise is 25% longer at 10, against the 33% that an RC estimate of a 2R over a 1.5R pull-up gives. The fall, which B1 drives through its own nmos, moved by under 5%. On the extracted aoi21_1 the balance bench finds the B1 rise 18% longer at A1A2 = 10 than at 00 (422 and 357 ps), and ``balance_aoi21_1`` passes at 7.8%. Closed.
   * - E1
     - A split column cannot stack its two gate contacts in the gap between the bands, and side by side they widen the column pitch.
     - high
     - Each gate of a split column is contacted inside its own band, the nmos cut above its finger and the pmos cut below its own, with the poly cut between them, and the placer refuses a split column whose finger widths add up to more than the limit that ``split_finger_limit`` derives from the band lines and the rules (``doc/template.rst``). The psdm band is notched around a pmos gate contact in its band.
     - The unit tests in ``engine/tests/test_split.cpp`` place a transmission gate at the limit and refuse it one grid step past it, find the poly cut exactly poly.2 at the limit and one step wider one step inside it, sweep every split of the widths up to the limit for the contact, poly, li1 and psdm rules, and set the pitch of split columns side by side by poly.2 and by li.3 between pads. ``tests/cases/split_tg.toml``, a transmission gate at the limit, ``tests/cases/split_mux2.toml``, a multiplexer of two transmission gates and an inverter, and ``tests/cases/split_pair.toml``, two split columns at the poly.2 pitch under one psdm notch, pass ``drc`` and ``lvs`` in ``make probe``, with the transmission-gate latch ``tests/cases/tg_latch.toml``, whose two transmission gates the search pairs into split columns. Built one grid step past the limit, the transmission gate fails poly.2 in both decks, and split_pair with its two psdm notches left apart fails psdm.2 in KLayout. Closed.
   * - E2
     - A search that routes every move, with ``cells`` a phony target that each stage of CI lays out again, costs a large share of CI.
     - high
     - ``cells`` is the stamped file target ``build/cells.stamp``, which depends on the engine, the template and the cell sources. The column search scores moves by an estimate (breaks, length, crossings) and routes at most four placements, and the router keeps its search buffers from net to net.
     - The command test ``test_make_lays_out_the_cells_after_agave_cdl_fails`` runs ``make cells`` on a copy. ``make bench-engine`` lays out the ten cells in 0.55 to 0.59 s, against 6.4 to 7.3 s for the engine of commit d5d3787 on the same machine, and the 14-device latch ``tests/cases/tg_latch.toml`` in about 1 s, both from ``make probe`` and ``make bench-engine`` runs here. The search tests in ``engine/tests/test_search.cpp`` cover a shuffled source and orders of unequal breaks in both listings. Closed.
   * - E3
     - A pmos contact stack centred in its finger brings its li1 within 0.155 um of the VPWR rail's li1 for about one width in eight.
     - medium
     - The placer centres each stack in the window that keeps its cuts licon.5c inside the finger and its li1 li.3 clear of the rail li1, and drops cuts that do not fit.
     - ``pmos contact stacks keep li.3 to the VPWR rail at every finger width`` sweeps Wp from 0.42 to 1.90 um in 5 nm steps, in one and two fingers, and measures the gap of every li1 shape to both rails. The nmos row is swept the same way. The same sweep compiled against the placer of commit de743b4 failed for the pmos at 0.630 to 0.660, 0.970 to 1.000, 1.310 to 1.340 and 1.650 to 1.680 um. Sign-off ``drc`` passes on inv_1 and inv_2, whose stacks moved 0.01 um down.
   * - E4
     - The block flow looks the tie cell up in the Liberty, but tiehilo_1 was planned after the block.
     - medium
     - tiehilo_1 is built before the block, with its Liberty entry at both corners.
     - ``signoff run signoff/agave.toml --only lock,drc,lvs,pex,lef,abutment,original,logic,liberty,arcs,rebuilt,spec`` passes every item of agave__tiehilo_1, and sign-off ``routed`` finds it in the routed PWM block as now drawn. Closed.
   * - E5
     - Pin stripes cross every gate pad, so a pin needs li.1 plus li.3 to every other net's gate pad, and most tracks of a long chain are not legal.
     - medium
     - A pin left without a track takes one whose stripe keeps li.3 to every other net's li1 within its height, shortened to the gap between the contact stacks where a full stripe does not fit, and a placement that leaves a pin no track is rejected.
     - ``a pin stripe keeps li.1 plus li.3 to another net's gate pad`` accepts a stripe exactly 0.34 um from another net's pad and refuses one 5 nm closer, and ``tests/cases/no_pin_track.toml`` fails naming the cell and the pin. The searched nand2 and aoi21 cases pass sign-off drc and lvs in ``make probe``. Closed.
   * - B1
     - The flow buffers ports unless a driver or its net is dont_touch, so once buf_2 exists it stands between the output driver and ``pwm``, and the distortion bench judges a path that the block does not have.
     - high
     - The output drivers and their nets are dont_touch, the flow runs with ``DONT_BUFFER_PORTS=1``, and the clock check fails when the cells of an output path differ from the bench's.
     - The drivers carry ``dont_touch`` from the RTL and ``block/pwm/dont_touch.tcl`` marks the nets on each side of them. ``tests/test_pwm.py`` requires each port of the final netlist to be driven by its clkbuf_4 straight from a dfxtp_1, with no other pin on either net, and its reader names a buf_2 put before the port in ``tests/cases/pwm/buffered_output.v``. The clock check fails when the cells of an output path differ from the bench's, as ``test_a_cell_added_to_an_output_path_fails`` shows with a buf_2 added to the report of ``pwm``'s falling path and ``test_a_bench_with_a_cell_added_to_an_output_path_fails`` with one added to the bench. ``make clock-check`` finds clkbuf_4, dfxtp_1 and clkbuf_4 on each output path of the routed block at both corners, as in the bench. Closed.
   * - B2
     - A bench that prints rise minus fall passes a late fall of any size under a row with a maximum only, and a signed worst over two outputs picks the wrong one.
     - high
     - The distortion bench prints the worst absolute difference over both outputs and keeps the signed values apart.
     - ``tests/test_dcd_bench.py`` gives the bench's measures a fall 130 ps late on one output and a rise 40 ps late on the other, each output in turn, and requires 130 ps. ``tests/test_clock_check.py`` judges each output as the worse in turn. Closed.
   * - B3
     - On a balanced path a distortion read at twice its value still agrees with the bench within 20 ps, and the falling bias of the tables can put a correct library past 20 ps.
     - medium
     - The agreement is also taken on a copy of the path with a deliberately unbalanced driver, and a miss is listed with its figures.
     - ``make agreement`` compares at both corners on the routed block and on a copy of the path whose drivers are the deliberately unbalanced case ``tests/cases/driver_unbalanced.toml``, where OpenSTA gives 283.3 ps at tt and 409.1 ps at ss against the bench's 294.6 and 422.3 ps (``doc/pwm_block.rst``, Results). In ``tests/test_distortion_agreement.py`` a distortion read at twice its value on an unbalanced path and a swapped edge both fail. No miss. Closed.
   * - B4
     - Stage shares measured on 8 cores grow about fourfold on 2 cores, and a width search that routes a few placements at each of many widths costs over a minute on one failing cell in every CI run and fault copy.
     - medium
     - Shares are 2-core wall times, and each cell's search routes at most a fixed count of placements over all widths.
     - ``.ci/run`` prints the time of the build, the characterisation, the block and each test stage apart, and the closing note of each issue gives them on 2 cores. The engine's width choice is not built and is pending as ``plan:engine:width_choice``.
   * - B5
     - With taps 27.84 um apart within a row, a row cell wider than about 27 sites cannot be placed between taps.
     - medium
     - The template states the tap distance and the in-row tap pitch, and the cell loader refuses a row cell wider than the pitch less the tap.
     - ``a row cell fits between two taps of a row`` accepts 56 sites and refuses 57, ``the in-row tap pitch is the whole sites in twice the tap distance`` refuses a pitch one site over and one site under, and by command ``tests/test_refuse.py`` builds a 56-site cell and ``tests/cases/refused_cells.toml`` refuses a 57-site one. The routed PWM block, with the tap script written from the template's distance, passes sign-off ``routed``, whose drc runs Magic's LU.2 and LU.3. Closed.
   * - F1
     - The nmos band ended diff/tap.9, 0.34 um, below the well line, a low-voltage rule. Under hvi, hvdifftap.18 and .24 ask 0.43 um between HV n+ diffusion and an HV nwell, so nand2_1, aoi21_1, dfxtp_1 and the routed block break them, and sign-off passes them, because its KLayout deck has no HV diff/tap section and Magic's deck uses 0.34 um.
     - high
     - The well line stands at 1.59 um, hvdifftap.18 above the nmos band, which the template check holds, and aoi21_1's MPA2 takes a third finger in the narrower pmos band (``doc/template.rst``, Device bands). ``make drc-feol`` runs the kit's full KLayout deck with its FEOL section on over every cell and the routed PWM block in ``make test``, and the gap in sign-off stands on the pending list as ``tool:drc:hvdifftap``. The hvntm band runs past the side edges, because the full deck also found hvntm.1 in a lone fill_1.
     - ``every template limit passes at the limit and fails one grid step past it`` holds the band top at hvdifftap.18 below the line and refuses it one grid step closer. ``tests/test_drc_feol.py`` passes a probe whose n+ diffusion stands 0.43 um from the nwell and fails one 5 nm closer on hvdifftap.18 and .24, and fails a missing or garbled report, a missing deck or GDS and a KLayout error. ``scripts/drc_feol.py`` run over the GDS of a build of commit 1482076 found hvdifftap.18 and .24 once each in nand2_1 and dfxtp_1, twice each in aoi21_1, 149 and 4 times in the routed PWM block, and hvntm.1 once in fill_1. ``make drc-feol`` on this change finds no marker in any cell or the routed block. Closed, with the sign-off gap open.
   * - F2
     - At a 100 ps step the setup and hold searches misjudged dfxtp_1's capture, leaving three tt entries where it stored the wrong level.
     - high
     - The searches run at ``constraint_step_ps``.
     - ``tests/test_constraints.py`` simulates every entry and checks a half-step run. Closed.

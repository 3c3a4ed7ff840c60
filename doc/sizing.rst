Sizing
======

AGAVE cells are sized so that every input gives equal tpLH and tpHL at its
output under the conditions of the balance bench: a straight input ramp from
0 to 100% of the supply in 1 ns, a load of four copies of the driven input
pin, and the tt corner at 3.3 V and 25 C. Equal transition times are not the
aim. The nfet and pfet thresholds of the thick-oxide devices differ, so an
inverter with equal rise and fall times still has tpLH well above tpHL
(design review, finding R5).

Inverters
---------

Wn is 0.42 um, the least width of the thick-oxide devices (diff/tap.2). Wp is
Wn times the Wp/Wn where tpLH and tpHL balance in the ``self`` network of the
P/N sweep, which carries the balance bench's ramp and load
(``doc/pn_sweep.rst``), rounded to 0.01 um. Stronger drives repeat the 1X
devices as fingers, so inv_2 has two fingers of inv_1's nmos and two of its
pmos.

Folding
-------

Each device lies in its own band, nmos below the well line and pmos above
it, and the band's height in ``spec/template.toml`` is the widest single
finger. A wider device is folded into ``nf`` equal fingers on neighbouring
columns that share their source and drain diffusions. Folding adds columns
and diffusion capacitance, so a stack is kept to one finger per device where
its band allows.

Stacks
------

On a 1 ns ramp the delay depends mostly on where the input crosses the gate's
switching point, and less on the drive of the stack. A series stack widened
to k times the inverter's width therefore switches early and its output falls
much sooner than it rises. The inputs of a stack also differ, since one
input's device lies between the rail and the inner node and the other's
between the inner node and the output. At equal widths ``make study-nand2``
finds their imbalances of opposite sign, so no width common to both inputs
balances both. Stacks are sized in three steps.

1. Series devices are widened from the inverter's width towards k times it,
   but no further than one finger of their band.
2. Parallel devices start at the inverter's Wp, and the device of each input
   is then set so that its own input balances.
3. The widths are kept only when the balance bench passes on the extracted
   cell.

``make study-nand2`` runs ``studies/nand2_stack.sp``, a schematic nand2 at
fanout 4 of the driven pin on the bench's ramp, through the three choices
that led to nand2_1. Input A drives the device next to VGND and input B the
one next to Y.

.. list-table::
   :header-rows: 1

   * - variant
     - MNA, MNB (um)
     - MPA, MPB (um)
     - A imbalance
     - B imbalance
   * - stack at twice Wn
     - 0.84, 0.84
     - 1.57, 1.57
     - 39.2%
     - 14.6%
   * - stack at one finger of the band
     - 0.61, 0.61
     - 1.57, 1.57
     - 14.5%
     - 9.4%
   * - pmos set for each input
     - 0.61, 0.61
     - 1.80, 1.30
     - 3.6%
     - 4.5%

aoi21_1 follows the same steps with a two-device stack in each row. Its
pmos stack puts MPB1 under the parallel pair MPA1 and MPA2, so B1 rises
through one A device in states 10 and 01 and through both in state 00, and
the balance bench judges B1 in all three. ``make study-aoi21-sizing`` runs
``studies/aoi21_sizing.sp``, a schematic aoi21 under the bench's ramp and
load, through three sizings.

.. list-table::
   :header-rows: 1

   * - variant
     - MNA1, MNA2, MNB1 (um)
     - MPA1, MPA2, MPB1 (um)
     - worst case
     - imbalance
   * - one finger of each band
     - 0.61, 0.61, 0.42
     - 1.81, 1.81, 1.81
     - B1 in state 10
     - 34.1%
   * - pmos and A stack folded
     - 1.00, 1.00, 0.50
     - 3.60, 3.60, 2.40
     - A1
     - 12.1%
   * - widths of the cell
     - 1.10, 1.00, 0.54
     - 3.60, 3.81, 2.40
     - B1 in state 10
     - 13.2%

In one finger of its band the pmos cannot lift B1 in states 10 and 01, so
every pmos and the A stack are folded into two fingers, against the rule of
step 1 that keeps a stack to one finger where its band allows. MPA2 takes
a third finger, since two fingers of its width are wider than the pmos band
(``doc/template.rst``, Device bands). The A widths
of the cell came from a coordinate search over the six widths on this
schematic, whose script is not kept in the project, and
MNB1 and MPB1 were then set on the extracted cell with the balance bench,
because the extracted wiring moves the B1 states by several points. The
schematic of the cell misses the bench's limit in state 10, and the extracted
cell meets it (see Results).

clkbuf_4 is two inverters at the inverter ratio. The first stage has the
devices of inv_1 and drives the second, which has four fingers of the same
devices, so each stage works into about four times its own input as the
bench assumes. The net between the stages is the probe ``mid``, where the
bench measures each stage alone.

buf_2 has the same two stages with a second stage of two fingers, the
devices of inv_1 and then those of inv_2. Its first stage drives about twice
its own input, and its second stage about twice its own at the bench's load
of four buf_2 inputs. ``mid`` is its probe as in clkbuf_4.

dfxtp_1 is sized for the balance of CLK to Q at fanout 4 of its D pin at
both corners, through its output stage and its slave input gate
(``doc/cells.rst``).

Where two fingers of different widths share a diffusion, as nand2_1's pmos
do, the layout engine runs the wider finger's diffusion poly.7 past its gate
over its whole width and ends it poly.4 short of the narrower gate. That
gate pitch grows to fit.

Balance bench
-------------

``benches/balance.sp`` is the ``balance`` bench of
``signoff/agave.toml``. Sign-off runs it on the extracted cells and judges
the ``balance_CELL`` rows of the specification. Each cell is driven from the
ramp on one input at a time, with its side inputs at the level that lets that
input move the output, and drives four copies of itself through the same
input pin. Delays are taken from 50% of the input to 50% of the output.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``CELL_PIN_tplh``, ``CELL_PIN_tphl``
     - delays of the output for input PIN, in seconds (inv_1 and inv_2 print
       them as ``CELL_a_...``)
   * - ``CELL_PIN_pct``
     - ``|tpLH - tpHL|`` of input PIN over their mean, in percent, for cells
       with more than one input
   * - ``CELL_pct``
     - the worst input's figure, which the row judges
   * - ``aoi21_1_b1_STATE_...``
     - input B1 with A1 and A2 at STATE (00, 10 or 01)
   * - ``clkbuf_4_stage1_...``, ``clkbuf_4_stage2_...``, ``buf_2_stage1_...``, ``buf_2_stage2_...``
     - A to ``mid`` and ``mid`` to X, from the probe net ``mid``
   * - ``dfxtp_1_tplh``, ``dfxtp_1_tphl``
     - CLK to Q as Q rises and falls, with a clock of the flip-flop's own whose
       1 ns edges come every 4 ns, so that three edges fit the bench's window

Results
-------

The widths below are those of the cell sources. The imbalance is the
figure of each balance row in ``signoff run signoff/agave.toml``, on the
extracted cells at tt, and for dfxtp_1 at ss as well.

.. list-table::
   :header-rows: 1

   * - cell
     - nmos (um)
     - pmos (um)
     - worst input
     - imbalance
   * - inv_1
     - MN0 0.42
     - MP0 1.57
     - A
     - 3.9%
   * - inv_2
     - MN0 0.84 in 2 fingers
     - MP0 3.14 in 2 fingers
     - A
     - 3.2%
   * - nand2_1
     - MNA 0.61, MNB 0.61 in series
     - MPA 1.80, MPB 1.30
     - A
     - 1.9%
   * - aoi21_1
     - MNA1 1.10 and MNA2 1.00 in series, each in 2 fingers, MNB1 0.54
     - MPA1 3.60 in 2 fingers, MPA2 3.81 in 3 fingers, MPB1 2.40 in 2 fingers
     - B1 in state 00
     - 7.8%
   * - clkbuf_4 whole
     - MN0 0.42, MN1 1.68 in 4 fingers
     - MP0 1.57, MP1 6.28 in 4 fingers
     - A
     - 4.2%
   * - clkbuf_4 first stage
     - MN0
     - MP0
     - A to mid
     - 3.8%
   * - clkbuf_4 second stage
     - MN1
     - MP1
     - mid to X
     - 5.5%
   * - buf_2 whole
     - MN0 0.42, MN1 0.84 in 2 fingers
     - MP0 1.57, MP1 3.14 in 2 fingers
     - A
     - 0.8%
   * - buf_2 first stage
     - MN0
     - MP0
     - A to mid
     - 2.3%
   * - buf_2 second stage
     - MN1
     - MP1
     - mid to X
     - 1.5%
   * - dfxtp_1 at tt
     - MN10 0.61, the rest 0.42
     - MP10 1.40, MP3 1.50, MP6 0.80, MP0, MP1 and MP7 1.00, the rest 0.42
     - CLK to Q
     - 2.3%
   * - dfxtp_1 at ss
     - as at tt
     - as at tt
     - CLK to Q
     - 3.0%

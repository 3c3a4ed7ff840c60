Cells
=====

This page gives the circuit of each cell whose form is a choice. The
function, pins and sizes of every cell are in its source in ``cells/``, and
the sizing rules in ``doc/sizing.rst``.

tiehilo_1
---------

``agave__tiehilo_1`` is the tie cell of the block flow's ``hilomap`` and
``repair_tie_fanout``. Its two devices are cross-coupled. MP0 drives HI from
VPWR under the gate LO, and MN0 drives LO to VGND under the gate HI, so a
gate that the cell feeds reaches a rail only through a channel and never
through a bare wire.

.. list-table::
   :header-rows: 1

   * - device
     - drain
     - gate
     - source
   * - MN0
     - LO
     - HI
     - VGND
   * - MP0
     - HI
     - LO
     - VPWR

The pair has one stable state. HI is joined only to the drain of MP0 and to
a gate, so MP0 pulls it to VPWR whatever the level of LO, and MN0 then pulls
LO to VGND. Both channels carry no current in that state, so the cell's
leakage is that of its junctions alone. Both devices are at the least
width, since the cell drives only gate loads and no edge.

The source gives the one split column, with MN0 and MP0 under different
gates, because the engine pairs an nmos with a pmos only where they join the
same two nets. ``agave layout`` lays it out in four sites without met1, and
in three sites it needs a met1 track.

buf_2
-----

``agave__buf_2`` is the data buffer of the block flow's resizer. The flow's
resizer takes a cell named clkbuf as a clock buffer only, and clock tree
synthesis stops with "no buffers found" where no other buffer exists. Its
first stage has the devices of inv_1 and its second stage the two fingers of
inv_2, and the net ``mid`` between them is labelled for the balance bench.
The engine chooses its columns and pin tracks, and ``agave layout`` lays it
out in seven sites with one met1 track.

dfxtp_1
-------

``agave__dfxtp_1`` is a positive-edge master-slave D flip-flop of
transmission gates, the conventional flip-flop of figure 2 of "An Innovative
Methodology for the Design Automation of Low Power Libraries". CLK drives
only a local clock buffer of two inverters, whose outputs ``clkn`` and
``clkp`` are the two clock phases of every transmission gate. Q is driven by
an output inverter from the slave's storage node.

.. list-table::
   :header-rows: 1

   * - stage
     - devices
     - open while
   * - clock buffer
     - MN0, MP0 (CLK to clkn), MN1, MP1 (clkn to clkp)
     -
   * - master input gate
     - MN2, MP2 (D to m1)
     - CLK is low
   * - master inverter and feedback
     - MN3, MP3 (m1 to m2), MN4, MP4 (m2 to f1), feedback gate MN5, MP5 (f1 to m1)
     - the feedback gate while CLK is high
   * - slave input gate
     - MN6, MP6 (m2 to s1)
     - CLK is high
   * - slave inverter and feedback
     - MN7, MP7 (s1 to s2), MN8, MP8 (s2 to f2), feedback gate MN9, MP9 (f2 to s1)
     - the feedback gate while CLK is low
   * - output
     - MN10, MP10 (s1 to Q)
     -

Transmission-gate latches were chosen over clocked inverters. Each gate is
one split column of two devices, where a clocked inverter needs a stack of
four, so the cell's 22 devices stand in 11 columns, four of them split, and
the engine's search pairs every gate into its column from the schematic
table alone. The
feedback inverters are at the least widths, since a closed transmission gate
isolates them from the node that the input gate drives.

The output stage sets the balance of CLK to Q. Q falls when s1 rises through
the pmos of the slave input gate, which passes a rising level well and a
falling one poorly, and then through the nmos of the output inverter. MP6 is
therefore wider than MN6, MP3 is wider than the other inverter pmos so that
m2 rises quickly, and MN10 takes one finger of its band. Those four widths
were set by trial on a schematic of the cell at both corners, runs that are
not kept in the project, and then measured on the extracted cell by the
balance bench (``doc/sizing.rst``).

The cell source gives no column order and no pin tracks. ``agave layout``
lays it out in 26 sites with five met1 tracks, and the source states
``met1_tracks = 5`` so that a change of router that takes more fails. The
clock phases are named in ``clocks`` and are routed first.

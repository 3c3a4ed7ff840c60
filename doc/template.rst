Row template
============

The row template fixes the frame that every AGAVE cell is drawn in: the row
and site, the routing tracks, the rails, the well line, the device bands, and
the marker and implant lines. Its values live in ``spec/template.toml`` and
nowhere else. The layout engine reads them, checks every line against the
rules it is derived from, and refuses to build from a template that breaks
one. This page names the keys and gives the reason for each line.

Lengths are in um on the kit's 5 nm grid. A value off that grid, a value that
is not a finite number or one more than 100 um from the origin is an error,
and so is a key that the engine does not read. ``tap.sites`` lies from 1 to 8
and ``router.retries`` from 0 to 100.

Row and site
------------

Cells are placed in rows of height ``row.height`` on the site
``row.site``, which is ``row.site_width`` wide, of class CORE and symmetric in
Y. Every cell is a whole number of sites wide and has symmetry X Y, so rows
may be flipped to share rails. ``agave template`` writes the site into
``lef/agave_site.lef``.

Tracks
------

Signal pins are vertical li1 stripes centred on the lines
``tracks.li1_offset + k * tracks.li1_pitch``, where ``k`` is the pin's track
in the cell source. met1 tracks run in both directions at
``tracks.met1_pitch`` from ``tracks.met1_offset``. Nine of the eleven
horizontal met1 tracks of a row are clear of the rails.

Above met1 the block is routed on the tracks of the kit's hd library.
``tracks.met2_pitch`` to ``tracks.met5_pitch`` and their offsets are the
PITCH and OFFSET of each layer in the kit's technology LEF,
``sky130_fd_sc_hd__nom.tlef``, and apply in both directions. Each offset lies
from zero to below its pitch. The command test ``tests/test_tracks.py`` reads
that LEF and requires the template to equal it.

``agave template`` writes ``spec/tracks.info`` and the block's track script
``platform/make_tracks.tcl`` from these keys. The script gives li1 the site
pitch across the row and the met1 pitch along it, met1 its own pitch in both
directions, and each layer above the pitch of the technology LEF.

Inner met1 runs only on these tracks. For each pin, the met1 track nearest
its centre is kept free over the pin for the block's router, and the status
line of ``agave layout`` gives the number of horizontal met1 tracks that a
cell uses. A track is free where a met1 wire on it keeps m1.2 from both
rails, and a cell source's ``met1_tracks``, the most tracks its route may
take, lies from 0 to the count of free tracks.

Rails
-----

VGND runs along the bottom edge and VPWR along the top edge, each centred on
the edge. Each rail is a met1 strip ``rails.met1_width`` wide over a li1
strip ``rails.li1_width`` wide, joined by mcons every ``rails.mcon_pitch``
from ``rails.mcon_offset``. The li1 rail is wider than in the kit's hd cells
so that it covers the tap contacts, which sit off the edge with the ties.

Well
----

The nwell runs from the line ``well.line`` to ``well.top`` above the row and
``well.overhang`` past both side edges, so that the wells of flipped rows
merge under the shared VPWR rail. Twice the line must be at least nwell.8,
which keeps the wells of rows that share a VGND rail apart. The overhang
and ``tap.inset`` together give the n+ tie its diff/tap.19 of nwell at the
end of a row. VPB is labelled on the nwell.

Logic cells carry a pwell shape from ``markers.pwell_bottom`` to
``markers.pwell_top`` over the nmos band, on which VNB is labelled.

Device bands
------------

Each band limits its own devices. An nmos finger lies in the band from
``bands.nmos_bottom`` to ``bands.nmos_top`` and a pmos finger in the band from
``bands.pmos_bottom`` to ``bands.pmos_top``. A device wider than its band is
folded into fingers, one column each. Gates have ``l`` of at least poly.13
and fingers ``w`` of at least diff/tap.2.

.. list-table::
   :header-rows: 1

   * - line
     - held by
   * - ``nmos_bottom``
     - ``markers.hvntm_bottom`` plus hvntm.3, and diff/tap.15b to the p+ tap of the flipped row
   * - ``nmos_top``
     - hvdifftap.18 below ``well.line``
   * - ``pmos_bottom``
     - diff/tap.17 above ``well.line``
   * - ``pmos_top``
     - psd.5a under ``markers.psdm_top``, and diff/tap.3 from the n+ tap that a tap cell in the flipped row puts over the VPWR rail

nmos fingers sit on the bottom of their band and pmos fingers on its top,
next to their rails.

Every AGAVE nwell lies under hvi, so n diffusion keeps hvdifftap.18 and
.24, 0.43 um, from it, and not the 0.34 um of the low-voltage rule
diff/tap.9 that Magic's deck applies. The well line stands at 1.59 um to give
that room, which leaves the nmos band at 0.61 um and narrows the pmos band to
1.81 um, 0.09 um less than with the line at 1.50 um. Lowering the nmos band
instead would have left it 0.52 um, under the nmos fingers of nand2_1,
aoi21_1 and dfxtp_1 (0.54 to 0.61 um), none of which can be split into
fingers of at least diff/tap.2. Of the built cells only aoi21_1 had a pmos
finger wider than 1.81 um, and its MPA2 takes a third finger. Neither of
sign-off's decks checks hvdifftap.18 and .24, so ``make drc-feol`` runs the
kit's full KLayout deck with its FEOL section on over every cell and the
routed block (see Checks).

Diffusion keeps ``bands.side_margin``, at least hvntm.3, from the side
edges, so that the hvntm that Magic grows around n diffusion stays inside
the cell. Where two
columns share a diffusion net, the diffusion is shared. It is contacted once
if the net reaches anything else, and left without a contact if it only
joins the two devices. Elsewhere the diffusion is broken, with diff/tap.15a
between the pieces.

A diffusion contact is a stack of licon.1 cuts at licon.2 spacing, covered
by li1 that runs li.5 past the end cuts. The stack is centred in a window
that keeps its cuts licon.5c inside the finger and its li1 li.3 clear of the
rail li1, and holds as many cuts as that window fits. Centred in the finger
alone, a pmos stack's li1 would come within li.3 of the VPWR rail at some
widths. A finger whose window holds no cut is refused.

Gate contacts and pins
----------------------

A column's gate nets are those of its devices. The cell source may name a
column's ``gate``, which must then be the ``g`` of each of its devices.
Where its nmos and pmos share a gate, the gate has a poly contact centred on ``bands.gate_contact``,
between the bands, clear of n diffusion by licon.14 and of p diffusion by
licon.9. A li1 pad covers it with li.5 at both ends.

A column whose nmos and pmos devices have different gates is split, so that
a transmission gate or a clocked inverter takes one column. Its poly is cut
between the fingers and each piece is contacted in its own band: the nmos
cut licon.14 above its finger and the pmos cut licon.9 below its own, each
also far enough that its pad keeps li.3 to the li1 of its finger's contact
stacks. Each piece runs licon.8 past its cut and at least poly.8 past its
finger. A split gate's li1 pad is the shared gate's pad laid flat, licon.1
plus li.5 at each end wide and li.1 high, so that the two pads need no more
room than the poly cut between them.

The two contacts do not fit in the gap between the bands, so the fingers
must leave room for them. With nmos fingers on the bottom of their band and
pmos fingers on the top of theirs, the sum of a split column's two finger
widths may be at most ``pmos_top - nmos_bottom`` less the poly above the
nmos finger (licon.14 + licon.1 + licon.8), poly.2 and the poly below the
pmos finger (licon.9 + licon.1 + licon.8), or less the two pads and li.3
between them where that is more. In this template that is 3.18 - (0.41 +
0.21 + 0.455) = 2.105 um, and the poly cut is then exactly poly.2. The
engine derives the limit in one function, ``split_finger_limit``, and the
placer refuses a split column past it with the cell, the column and the sum.
A column with one finger has one gate and is never split.

Columns stand far enough apart that gate pads side by side keep li.3, and
that a split column's contact keeps licon.14 or licon.9 to the diffusion of
a neighbour whose finger in that row is wider.

The kit's licon.9 keeps a poly contact 0.11 um from psdm, and the
template's licon.9 is Magic's form of that rule, which adds psd.5a to reach
p diffusion. The psdm band of the markers would cover the pmos contact of a
split column, so the placer notches the band from its bottom edge around
each poly contact that comes closer than licon.9 less psd.5a, at least
psdm.1 wide, and joins notches that stand closer than psdm.1. Neither
deck checks licon.9 against psdm, so the clearance rests on the unit tests,
while KLayout's psdm rules judge the notched band.

A pin stripe spans ``bands.pin_bottom`` to ``bands.pin_top`` unless the cell
source gives its own ``bottom`` and ``top``. The placer refuses a stripe that
comes closer than li.3 to li1 of another net.

Markers and implants
--------------------

Magic grows hvi, hvntm, nsdm and psdm from the device layers when it writes
GDS, and the grown shapes stop short of the cell edges. Every cell therefore
carries full-width bands of each on fixed lines, written as the Magic
properties ``MASKHINTS_HVI``, ``MASKHINTS_HVNTM``, ``MASKHINTS_NSDM`` and
``MASKHINTS_PSDM``, so that abutted cells meet on straight edges in every
flip.

.. list-table::
   :header-rows: 1

   * - band
     - keys
     - cells
     - reason
   * - hvi
     - ``markers.hvi_bottom`` to ``markers.hvi_top``, ``markers.hvi_overhang`` past the sides
     - all
     - Magic grows the hvi of a small p+ tap to 0.84 um, past the row edge, and a shorter band leaves a notch at the end of a row (hvi.2a)
   * - hvntm
     - ``markers.hvntm_bottom`` to ``markers.hvntm_top``, ``markers.hvntm_overhang`` past the sides
     - all, tap and fill included
     - the band starts where the p+ tap's hvntm block ends, so that it neither meets the flipped row's band at a corner (hvntm.1) nor stands under 0.7 um from it (hvntm.2), and ends hvntm.3 above the nmos band. It runs past the sides far enough that a one-site cell standing alone is hvntm.1 wide
   * - nsdm
     - ``markers.nsdm_bottom`` to ``markers.nsdm_top``
     - logic and fill
     - nsd.5a around the nmos band
   * - psdm
     - ``markers.psdm_bottom`` to ``markers.psdm_top``
     - logic and fill
     - psd.5a around the pmos band. Its top is where the tap's nsdm starts in the flipped row above, so the two implants meet without overlap, and it keeps psdm.1 to the psdm of the flipped row
   * - psdm (tap)
     - ``markers.tap_psdm_bottom`` to ``markers.tap_psdm_top``
     - tap
     - psd.5a around the p+ tie
   * - nsdm (tap)
     - ``markers.tap_nsdm_bottom`` to ``markers.tap_nsdm_top``
     - tap
     - nsd.5a around the n+ tie

Tap
---

``agave__tap_1`` is ``tap.sites`` sites wide and has ports VGND and VPWR
only. Its p+ tie straddles the VGND edge from ``tap.ptap_bottom`` to
``tap.ptap_top`` and its n+ tie straddles the VPWR edge from
``tap.ntap_bottom`` to ``tap.ntap_top``, each ``tap.inset`` inside the side
edges. Their contacts sit under the li1 rails, halfway between the rail
mcons, which share the li1 plane. Logic cells have no ties, and sign-off
places each between taps.

In the block, taps stand in a checkerboard at ``tap.distance``, so that n
diffusion lies within 15 um of a p+ tie (LU.2) and p diffusion within 15 um
of an n+ tie (LU.3). Taps of one row then stand ``tap.row_pitch`` apart,
which must be the whole sites that fit in twice the distance, 58 sites in
this template. A row cell must fit between two taps of a row, so a cell
source's ``sites`` lies from 1 to the sites of the pitch less ``tap.sites``,
56 sites or 26.88 um here. A pitch that leaves no site beside the tap is an
error. ``agave template`` writes the block's tap script
``platform/tapcell.tcl``, which places the taps at ``tap.distance``.

Power grid
----------

``agave template`` writes the block's power grid script
``platform/pdn.tcl``. The met1 rails of the rows are followed at
``rails.met1_width``, and straps run on met4 and met5 with the width, pitch
and offset of the ``[power]`` keys below. Each layer is connected to the one
beneath it, met4 to the rails and met5 to met4, and the block's supply pins
are made on met5.

.. list-table::
   :header-rows: 1

   * - layer
     - width
     - pitch
     - offset
   * - met4
     - ``power.met4_width``
     - ``power.met4_pitch``
     - ``power.met4_offset``
   * - met5
     - ``power.met5_width``
     - ``power.met5_pitch``
     - ``power.met5_offset``

Each width and pitch is positive, each width lies below its pitch, and each
offset lies from zero to below its pitch. The rest of the script is fixed
text. It connects VPWR and VPB to VPWR and VGND and VNB to VGND, and it
lifts the dont_touch mark of the instances that carry one while the supply
pins are connected, because global connections skip such instances.

Routing grid and clearance
--------------------------

The router works on a grid of step ``router.grid`` over the whole cell, on
li1 and met1, with mcon as the via. Before a net is expanded, every shape of
another net is bloated by the spacing rule plus half of what the node would
place, rounded up to whole grid steps.

.. list-table::
   :header-rows: 1

   * - node
     - half of what it places
     - spacing
   * - li1 wire
     - half of li.1
     - li.3
   * - met1 wire
     - half of m1.1
     - m1.2
   * - via, met1 side
     - half of the long side of the met1 pad, which is mcon.1 plus m1.5 on each end
     - m1.2
   * - via, cut
     - half of mcon.1
     - mcon.2 to other mcons
   * - via, li1 side
     - half of li.1
     - li.3

Nodes closer to a side edge than half the spacing plus half the shape are
closed, so that an abutting cell finds the other half. A wire ends on a pad
only where its whole width lies on the pad, because a wire that half
overlaps a pad leaves a neck under li.1.

Nets are routed in this order: first the nets that the cell source names
in ``clocks``, then the nets whose gate contacts stand on several columns,
then the rest; within each of these, nets with more pieces to join go
first, then nets of wider span (the half perimeter of their shapes), then
by name.

Each net is joined by a cost-ordered wave, on li1 alone first and on both
layers only where li1 has no way. A straight step costs one on li1 and two
on met1, a bend costs li.1 in grid steps, so that the router lays no
staircase whose short treads leave a neck under li.1, a via costs the long
side of its pad in grid steps, and the first horizontal step on a met1
track that the cell does not use yet costs two track pitches. Once the cell
uses as many tracks as its ``met1_tracks``, the other tracks are closed to
it, and a cell whose route still takes more fails with the count named.
The wave is led towards its targets by their distance in grid steps, and
two plain floods, one from each side, first find out a net walled in on
either side within its own pocket; the search buffers are kept from one
net to the next and only the nodes a wave touched are reset.

A net that fails rips up the last routed net with a shape on the path it
would take if no net were routed, every shape counted, its vias too, or
else the last routed net, and is routed again before it; where no routed
net is left, the nets still pending route first. Only when the
``router.retries`` of the cell are spent, or no net is left to rip up or
route, does the router name the cell and the net that cannot be routed,
with the count of rip-ups.

After routing, the li1 and the met1 of each net are closed by their spacing
rule. This fills a notch between two pieces of one net that pass closer than
the rule, such as a via pad under a wire that turns just above it, which the
decks count as a spacing fault. A gap of exactly the rule is left open.

Cell abstract
-------------

``agave layout`` writes each cell's LEF abstract from its layout. Every li1,
mcon and met1 shape lies in the PORT of the pin on whose net it is drawn, or
in OBS where it is on an inner net, so that the block's router sees the
cell's mcons as well as its wires. VGND and VPWR keep SHAPE ABUTMENT for
their met1 rail, and their PORT also holds the li1 rail, the rail mcons and
the rest of those nets.

A signal pin carries ANTENNAGATEAREA, the poly over diffusion on its net,
and ANTENNADIFFAREA, the diffusion outside poly whose contacts are on its
net, in um2 with six decimals. Each is written where it is not zero, so an
input that reaches only the diffusion of a transmission gate carries a
diffusion area alone. A diffusion whose contacts are on two nets, or a pin
that reaches neither a gate nor a diffusion, fails the cell.

Couplings
---------

Abutment and flipping rely on the following, which the engine checks
before it builds anything.

.. list-table::
   :header-rows: 1

   * - value
     - must be
   * - ``tracks.li1_pitch`` and ``rails.mcon_pitch``
     - ``row.site_width``
   * - ``tracks.li1_offset`` and ``rails.mcon_offset``
     - half of ``row.site_width``
   * - ``row.height``
     - a whole number of ``tracks.met1_pitch``
   * - ``tracks.met1_offset``
     - half of ``tracks.met1_pitch``
   * - ``router.grid``
     - a divisor of ``tracks.li1_offset`` and ``tracks.met1_offset``
   * - ``rails.met1_width`` and ``rails.li1_width``
     - at least m1.1 and li.1

Every band of the markers, the pin span and the ties runs from a bottom
below its top, and the pin span lies inside the row.

Rules
-----

The ``[rules]`` table gives each rule value under the kit's own name, as the
Magic and KLayout decks of sky130A print it, so that a change of rule is a
change of data. It holds exactly the rules that the engine reads, each a
positive length, and a missing or unknown rule name is an error.

Checks
------

``make drc-feol`` runs the kit's full KLayout deck, ``sky130A.lydrc``, over
the GDS that Magic writes of every cell and over the GDS of the routed PWM
block. The deck's FEOL section, which holds the HV diff/tap rules that
sign-off's decks lack, is off as shipped. The check therefore copies the deck
from ``$PDK_ROOT`` into ``build/drc_feol/`` with its one ``FEOL = false``
line set to true, runs KLayout over each layout with the report and log
beside it, and reads each report back by rule. It prints a line for each
layout and a last line with the counts of layouts, markers and failures, and
``make test`` runs it.

The check fails on any marker, and on each of the following.

.. list-table::
   :header-rows: 1

   * - condition
     - reason
   * - ``PDK_ROOT`` is not set, or the deck is missing under it
     - the deck cannot be run
   * - the deck holds no line ``FEOL = false``, or more than one
     - the switch cannot be set by changing one line
   * - a GDS is missing, or two layouts share a name
     - a layout would go unjudged, or one report would hide another
   * - KLayout exits with a status other than 0, or prints a line that starts with ``ERROR``
     - KLayout exits with status 0 after an error while it writes its report
   * - a report is missing or cannot be read as a report database
     - no marker count can be read
   * - a report has no section for hvdifftap.18 or hvdifftap.24
     - the FEOL section did not run

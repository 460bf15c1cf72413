Layout reference
================

The blocks of the monitor are drawn in a dense row style, in which devices of one well share rows and one
guard ring, and every block draws its own layout from the same list of devices that its subcircuit emits. The
delay line, the mode switches and the follower are drawn this way. The CMOS switch and the stage keep sign-off
cells of their own, drawn in the tiers of the blocks below. The other primitives keep theirs, each device row
in a ring of its own, as described in the primitive library reference.

Row style
---------

A block flattens its parts into kit devices (``Block.devices``), so a call of a primitive or a logic gate
gives its devices with the block's net names, and inner nets named ``call/net``. The block then groups the
devices into chains (``boxwell.layout.dense_rows.Chain``). A chain is a run of devices of one model on one diffusion,
each sharing a source or drain column with the next, so a chain is only possible where the two nets allow.
The generator turns each device to meet its neighbour and refuses a chain whose neighbours share no net.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - element
     - drawing
   * - diffusion
     - Tops aligned. A column between gates of equal width is 0.29 um wide. Between gates of two widths it is
       0.37 um, and the wide part keeps 0.08 um from the narrow gate's poly, so that the wide gate's source or
       drain extends 0.25 um past its poly.
   * - gates
     - Every gate rises to a poly head 0.30 um above the diffusion. Adjacent gates on one net share one head.
       Heads carry licon and li under one NPC band.
   * - supply columns
     - li runs straight down into the ring side below the row. Where that side carries met1, a met1 strip
       runs over the li from the column's contacts into the side, with mcon over the contacts only. A column
       named for it holds two columns of contacts and is 0.34 um wider.
   * - routed nets
     - Every column and head of a net that leaves the diffusion carries mcon and a met1 strip, which is the
       router's terminal. Columns of a net that stays inside one chain, such as the node between the starving
       and the switching device of a stage, carry li only.
   * - implant and marker
     - One implant band and, for low-threshold devices, one lvtn band over each row, because the gaps between
       chains are under the implant spacing. A row holds devices of one flavour (standard, low-threshold or
       native).
   * - native devices
     - A row of nfet_03v3_nvt also carries one hvi band 0.33 um past its diffusion and lvid and lvtn bands
       0.18 um past it. Chains of a native row are 0.30 um apart (diff/tap.15a).
   * - fingers
     - A device of several fingers is drawn as single fingers in one chain, named as the netlist names them
       (``cascode_0`` to ``cascode_3``).

Signal nets are joined by ``boxwell.layout.route.Router``, a maze router on met1 and met2 over a grid that has a line
through the centre of every terminal and further lines at 0.46 um. Occupancy is kept on the 0.005 um
manufacturing grid, so each spacing test is exact. A wire keeps 0.14 um from every other net's metal and from
the pieces of its own net that it does not touch, and a via keeps 0.17 um from every other via. A step on met1 costs twice one on met2, and a step over another net's
terminal costs extra, so that a terminal keeps a way out. A net that finds no path is moved to the front and
every net is routed again, at most twelve times, and then the build fails. Notches between pieces of one net
are filled, and every met1 and met2 spacing and width of the cell is tested before the metal is written, so
that the build fails rather than draw an error.

Tiers
-----

The mode switches, the follower and the sign-off cells of the CMOS switch and the stage are drawn by
``boxwell.layout.tiers.draw_tiers`` in up to two tiers inside one substrate ring. The lower tier holds groups side by
side: nfets on the substrate, and pfets in an N-well ring on their bulk. The upper tier holds N-well groups only
and is drawn upside down, so that the poly heads of both tiers face the routing channel between them and the
supply columns of each tier run away from it, into the side of their ring. Where each tier is one group with as
many chains as the other, chain k of the upper tier sits over chain k of the lower, so that a gate's pfets sit
over its nfets. Each group's rows follow the row style above.

Every chain in a tier takes a pitch of 0.385 um (``Chain.pitch``): a column is widened until its contacts lie
at least that far from the centre of each gate beside it, so that a via pad on a column and a met1 wire from a
neighbouring head keep 0.14 um between them. With that pitch a column and a gate together take 0.77 um at
every gate length, so an nfet chain and a pfet chain of the same gates line up.

.. list-table:: Spacing between the edges of a tier
   :header-rows: 1
   :widths: 34 16 50

   * - edges
     - um
     - reason
   * - substrate ring to diffusion
     - 0.27
     - diff/tap.3
   * - substrate ring to native diffusion
     - 0.60
     - the hvi band, and 0.27 past it
   * - substrate ring to N-well
     - 0.13
     - diff/tap.11
   * - diffusion to diffusion of another group
     - 0.74
     - two lvtn bands of 0.18 um, 0.38 um apart (lvtn.2)
   * - diffusion to native diffusion
     - 0.74
     - as above, and past the hvi band
   * - diffusion to N-well
     - 0.45
     - the row's implant 0.125 um past its diffusion and the n-implant of the ring's tap 0.055 um inside the
       well, 0.38 um apart (nsd.1)
   * - native diffusion to N-well
     - 1.03
     - the hvi band and 0.70 um to a low-voltage N-well (hvi.5), past 0.825 um from thick-oxide diffusion
   * - N-well to N-well
     - 1.27
     - nwell.2a

Each N-well ring of the lower tier carries met1 on its lower side, and each of the upper tier on its upper side,
so the side that faces the channel is tap and li only and met1 crosses it.

Channel
-------

Every terminal of a routed net enters the channel at a pin on the channel's edge, 0.80 um past the diffusion,
where a via pad clears the met1 of the heads. A head goes there on met1, from over the middle gate under it.
A column goes there on met1 between
the heads beside it where they leave 0.14 um, and otherwise by a via on its strip, a met2 stub through the row
of heads and a second via at the pin. ``boxwell.layout.channel`` joins the pins with met1 verticals to met2 tracks at
a pitch of 0.46 um. Each net is cut at every pin into segments, so that a net can change track (a dogleg), and
the segments go onto tracks by the left-edge rule. An upper pin less than 0.385 um from a lower pin of another
net puts its segment on a track above the other's, so that the two verticals never overlap. Two nets that would
each have to sit above the other leave no order, and the channel refuses them. ``draw_tiers`` then moves the
upper tier sideways in steps of 0.05 um, up to 1 um either way from the position where the first columns of the
tiers line up, and fails if no move clears the channel. The channel is as tall as its tracks need. Pads of one
net that lie closer than 0.46 um on one track are joined on met1 and met2, and only vias 0.32 um apart are
kept. Every via1 cut, and every met1 and met2 spacing and width of the cell, is tested before the metal is
written.

The tiers refuse what they cannot wire: a column on a supply other than the one that its group's ring carries
(an nfet's drain on vdd), and a second N-well group on the net of another, whose rings nothing inside the cell
would join.

Ring scheme
-----------

Each well and supply has one ring (``boxwell.primitives.guard_ring.GuardRing``). A P-substrate ring on vss
encloses the whole block. Each N-well has an n-tap ring on its own supply inside it, with met1 on one side
only, so that met1 crosses the other three sides: the top side in the delay line, and in the tiers the side
away from the channel. The rail's ring in the delay line is the exception. It carries met1 on all four
sides, because the stages' current runs from the rail's label on the top side to the columns that end on the
bottom side, and the routes cross it on met2. Every ring is closed in tap, licon and li, and carries its net's label on met1. Native
devices share the substrate ring with the low-voltage nfets; the ring's tap lies outside the hvi band.

Delay line
----------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - row
     - chains, left to right
   * - substrate
     - Each stage's nfets as ninv, nstarve, ramp capacitor and detector on one diffusion (ramp, xn, vss, vss,
       tap), then the load bias (cut_feed, feed, off_vbp), then the level shifter and the logic nfets on one
       diffusion.
   * - rail N-well
     - Each stage's pfets as pinv, pstarve and the detector load (ramp, xp, rail, tap), then the load reference.
   * - vdd N-well
     - The level shifter's load and the four logic pfets on one diffusion.

The eight stages sit at one pitch, set by the longer of a stage's two chains. Taps 1 to 7 are drawn before the
maze router runs (``join_tap``), because each femtofarad on a tap adds a delay that follows vdd. The load's
drain is carried up on met1 and over to the next stage's pfet gates, and one met2 spine with three vias joins
the detector's drain, the next stage's nfet gate and the foot of the load's drain. This takes the wiring
capacitance of those taps from 3.28 to 4.04 fF down to 3.18 to 3.36 fF in the line extracted alone (``make
extracted``, build/extracted/delay_line.spice). The rest of each tap is the drain columns and the pfet gates'
poly and head over the rail's N-well, about 2.3 fF, which routing does not change. tap8 and the other nets are
left to the router. The rail N-well and the vdd
N-well are 1.27 um apart, and both lie inside the substrate ring. ``make outline`` prints the block's outline
from its LEF and its gate area from its generated netlist, against its share of the area budget. The run on
this layout gives an outline of 432.77 um2 (48.30 by 8.96 um), a gate area of 74.72 um2 and a ratio of 5.79,
against a share of 500 um2. Its gate area is the hand count of ``tests/test_outline.py``, and its outline is
the drawn boundary, which signoff also reports as ``delay_line.area_um2``.

The delay line is a cell of ``signoff/nbti_monitor.toml`` with its layout and LEF. signoff's drc (the kit's
KLayout deck and Magic's full rules), lvs with pins and device sizes, pex and lef pass for it on both variants.
The stage delay of the extracted layout is given in the monitor study.

Mode switches
-------------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - tier
     - chains, left to right
   * - lower, substrate
     - The MS and En nfets (stress_b, dut_gate, dut_drain); the ms inverter with the meas nand
       (ms_b, vss, mid, meas_b); the en inverter with the idle nand (en, vss, mid, idle_b); the meas inverter.
   * - upper, vdd N-well
     - The MS and En pfets with the drain and gate pull-ups (stress_b, dut_gate, dut_drain, vdd, dut_gate); the
       ms inverter with the meas nand; the en inverter with the idle nand; the meas inverter, each over its
       nfets.

Follower
--------

One lower tier holds, left to right, the native follower on a thick-oxide diffusion of its own, the four
fingers of its cascode on a second (inner, drain, inner, drain, inner), then the rail's cut-off, the sink and
the sink's cut-off on one diffusion (vss, rail, sunk, vss), then the drain cut-off in an N-well ring on vdd.
The channel lies above the tier. The cascode was one device of W = 16 um and is now four fingers of W = 4 um,
the follower's own width, in the schematic as in the layout.

The follower and its cascode shared one diffusion under one poly head on vout until the monitor's top was
drawn. The met2 of the drains crossed that head all along, 0.47 um apart, so no via stack could reach vout from
above. With two diffusions vout has two heads, which the channel joins on met2, and the top reaches that met2.
The cell grew from 13.50 by 8.49 um to 14.09 by 8.95 um.

Stacked tiers
-------------

The extractor is drawn by ``boxwell.layout.stack.draw_stack`` in three tiers inside one substrate ring. The tiers face
up and down in turn from the bottom: the first faces up, the second faces down onto a routing channel between
them, and the third stands back to back with the second on a p-tap bar that runs across the ring and joins its
sides. A group of a tier sits on the substrate, with its supply columns taken on li and met1 to the ring or
the bar at its back, or in an N-well ring of its own on its bulk net, with met1 on the ring's back side only.
The router keeps clear of the met1 over the supply columns. The cut-offs and the start-up devices, which carry
no current in measure mode, keep li alone, so that the router may cross their columns on met1. The DUT's
source column and the source column of the PTAT triode (bias/c1) hold two columns of contacts, because the
contacts of a column 1 to 3 um tall are most of its resistance to the ring. A group may
hold chains of two flavours, each run of one flavour drawn as one row, 0.74 um from the next. Every net that
needs metal is joined by the maze router of the row style over the whole inner area, on met1 and met2. A supply
that also has terminals elsewhere, such as vout, the bulk of M3 and M4, or vss at their gates and drains, is
routed from the met1 of its rings or bars. A head that nothing joins, such as a port's only terminal, is
lengthened into the channel to the least met1 area.

.. list-table:: Spacing between the tiers
   :header-rows: 1
   :widths: 40 12 48

   * - edges
     - um
     - reason
   * - heads to heads of a facing tier
     - 0.60
     - room for the router
   * - heads to the facing side of an N-well ring
     - 0.30
     - that side carries tap and li only, so the router crosses it
   * - N-well to N-well of a facing tier, or across a bar
     - 1.27
     - nwell.2a; an N-well over a bar is lifted until it keeps this space
   * - heads of the last tier to the ring
     - 0.60
     - room for the router; an N-well keeps 0.13 (diff/tap.11)

Before anything is drawn, a group refuses a device whose body is not the group's net, naming the devices (so a
copy with its body on vout is never drawn in the N-well on vdd), and the extractor refuses a matched group whose
units differ in model, size or orientation, which in this style is the facing of the row (``tests/test_stack.py``).

Extractor
---------

Each configuration has its own cell, ``extractor_core`` and ``extractor_always_on``, which differ in the DUT and
the sink. The devices that must match are placed in the order of the primitive library's arrangements
(``Extractor.matched``): M2 and M5 as a matched pair of four units a side (A B B A A B B A), M3 and M4 the same,
Q3 with the ten Q4 units as a 1:10 ratioed mirror, and P1, P0 and P2 as a 1:2 one. The copies that feed vout and
those that carry it back are also checked as one group, since together they set Vout. Each matched row has a
dummy at each end, and the PTAT row one at the inner end of each half of Q4 and on both sides of Q3, which
stands on a diffusion of its own. A dummy has the unit's model and width and is at most 0.5 um long; it lies on
the net of the column that it shares, with its gate on the group's gate, so it carries no current. The dummies
are devices of the schematic, so LVS compares them. Large devices are folded into fingers, each an instance of
the netlist: each copy into four of W = 5.75 um, the source cut into eight of 5 um, M6C into five of 4.8 um, Q4C,
the branch cuts and UP_D into two of 4 um, and SU_SENSE into two of 5 um.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - tier
     - groups, left to right
   * - first, up
     - On the substrate: the PTAT row (dummy, five Q4 units and a dummy on one diffusion; Q3 between two
       dummies; a dummy, five Q4 units and a dummy).
   * - second, down
     - An N-well on vdd: the branch cuts and UP_D on one diffusion; the mirror row of pfet_01v8_lvt (dummy with
       P1, P0, P2 with dummy, sources on the left); the start-up load with the DUT. On the substrate: Q4C, the
       cut-offs of nbias and g, and the start-up's injector with the cut-off of vout.
   * - third, up
     - On the substrate: C2 with C1 (g, x, vss), M6 with M6C, the start-up's sense with its cut-off. An N-well
       on vdd with the source cut and the copies that feed vout, and beside it the N-well on vout with the
       copies that carry it back.

signoff's drc (the kit's KLayout deck and Magic's full rules), lvs with pins and device sizes, pex and lef pass
for both cells, and ``make rings`` finds each of their 77 devices in a proper ring. The drc run of signoff gives
an outline of 1437.1 um2 for each (54.81 by 26.22 um), against a share of 1500 um2, and ``make outline`` gives
gate areas of 589.76 um2 (core) and 587.67 um2 (always-on) with the dummies, ratios of 2.44 and 2.45. The PTAT
row sets the width, so the cell is about twice as wide as it is tall. The router takes the nets of most
terminals first, and the extractor's routing then takes about 40 s on one core, so ``make`` draws the blocks in
parallel processes.

Monitor top
-----------

``Monitor.layout`` (``boxwell/blocks/monitor.py``) draws ``nbti_monitor_core`` and ``nbti_monitor_always_on``
from the cells of the monitor's parts, by the name of each call, and the top holds no device of its own. The
floorplan (``Floorplan``) puts the delay line and the mode switches in the lower row, and the extractor above
them with the follower beside it. The follower's vout label is in line with the extractor's. Each block keeps
1 um from the outline and 1.2 um from its neighbours.

.. image:: pictures/nbti_monitor_core.png
   :alt: the core monitor's top cell: the extractor at the upper left, the follower at the upper right, the
         delay line at the lower left and the mode switches at the lower right

The core monitor's top cell, drawn by ``make pictures`` (``boxwell/pictures.py``) from the built GDS. The
always-on monitor's is ``pictures/nbti_monitor_always_on.png`` and looks the same, since only the extractor's
DUT and sink differ.

The top reaches each port of a block from above through a via stack (``boxwell.layout.assembly.Access``). The stack's
place is searched on the block's metal under the port's label:

- a via2 on the net's own met2, with a met2 pad kept 0.14 um from the block's other met2;
- or a via1 and a via2 on the net's met1, with both pads clear of other metal;
- or, where the block's met2 crosses the port's met1 all along, a stack beside the end of the met1, joined to
  it by a met1 stub.

A place is taken only where the pads leave no notch or neck in the net's own metal. Each stack lies as near as
it can to the centre of the net's other ends. A port with no place fails the build, naming the net, the port
and the block.

Supplies are straps on met3:

- vss runs along the channel between the rows, on via stacks every 3 um along the outer rings that face it;
- vdd runs over the vdd line of the delay line and the mode switches, and over the extractor's vdd line;
- the follower's supplies, and the joins between the straps, are routed.

The stacks of each strap are found only on the metal under the block's own label of that net. On the delay
line, for example, the bar that runs along the top at the same height is the rail's ring, not vdd.

The other nets run on met3, and cross on met2, by ``boxwell.layout.route.Router`` with the pair ``TOP_METALS``:

- wires 0.3 um wide on met3 and 0.17 um on met2, and vias of via2;
- occupancy on a 0.01 um grid, where a shape marks every cell that it touches, so a spacing test is never
  short;
- every block's met2 an obstacle of a foreign net;
- a step on met2 costs four times one on met3.

vout is routed first, between the extractor, the follower and its pin. Its metal, grown by 1 um, then belongs to
vout on both metals, so no other net runs or crosses within 1 um of it. delayed is routed next, on its own, from
the line to its pin. The output gate's rising edge slows with the capacitance of delayed by an amount that
follows vdd, so each piece of its route is grown by 0.8 um (``DELAYED_SPACE``) on its own metal and kept from
every other net there, which may still cross it on the other metal. A further end of vout, which only the
follower_wire fault makes, is routed last from the metal routed so far. In the core top, vout is about 6 um
of met3 between the blocks and a 9 um rise on met3 to its pin. The architecture gives vout met2, which the
blocks' own met2 leaves no room for. Each net's met2 and met3 are drawn as one region with the gaps under the
spacing filled, and the inter-block nets (dut_gate, dut_drain, nbias, rail, meas, meas_b) are named by met3
labels over their stacks, since signoff reads labels from the top cell alone.

The pins are met3 pads on the outline:

- clockwise from the top left corner: vout and delayed on the top edge, vdd and vss on the right edge where
  their straps end, ms, en_b and stress_b on the bottom edge under the switches, and pulse under the line's
  start;
- which reads, as a cycle, as the pin table's order: vdd, vss, ms, en_b, stress_b, pulse, vout, delayed;
- ``check_pin_order`` refuses any other order.

After drawing, the generator checks its own work and fails, naming the net or the place:

- ``check_nets`` extracts the connectivity of li to met3 over the whole top with KLayout and probes each net's
  stacks, straps, pins and block labels. A net left in two pieces, or one piece holding two nets, fails.
- ``check_metal`` tests the spacing and width of met2, met3 and via2, and the least area of met3.

``tests/test_assembly.py`` covers these checks: a joined top passes; an unrouted net, two nets joined, a probe
off the metal and met3 under its spacing fail; and the real core top with the router's meas wires left out
fails and names meas.

The LEF (``build/lef/nbti_monitor_*.lef``) gives the size, the eight pins on met3 and an obstruction on li1,
met1, met2 and met3, all the metal but the pins. The outline is 72.1 by 38.38 um, 2767.2 um2, on both
configurations (figure nbti_monitor_core.area_um2 of signoff's drc in the CI run of this change).

Outlines
--------

``make outline`` prints each laid-out block's outline from its LEF and its gate area from its generated
netlist, against its share of the area budget. ``make estimate`` (``boxwell/checks/estimate.py``) estimates each
monitor's outline: the laid-out blocks at their LEF outlines, each other block at its gate area times the
outline-to-gate ratio of the laid-out block nearest to it in mean gate area per device, and the top wiring at
15 % of the blocks, against 3000 um2. With the extractor drawn, all four blocks come from their LEF outlines. It prints the largest gate area of each estimated block that keeps the
estimate 10 % under the limit, which is that block's gate budget. An estimate over the limit fails unless the
monitor's area row stands open in ``signoff/pending``. A missing LEF, a netlist without a block and a block with
no gate area exit with 2 and name the block.

Guard ring check
----------------

``python -m boxwell.checks.ring_check build/gds --blocks`` (``make rings``) reads the GDS of every laid-out block and
finds each device as the overlap of poly and diffusion. It requires every device to lie in a hole of a closed
ring of the tap of its well (n-tap for a pfet, p-tap for an nfet), with the li over that ring closed round the
device too, no stretch of the ring more than 1 um from a licon, an n-tap ring inside the device's own N-well,
a p-tap ring outside every N-well, and the ring's net, traced up to met2, carrying one label, which is one of
the bulk nets of the block's devices of the same polarity and model. A pfet must sit in an N-well and an nfet outside one. The check names each device that fails,
by its polarity and the centre of its gate, with the cause, and exits with 1. A missing or unreadable GDS, a
cell that is not in the file and a cell with no device exit with 2. The faults ``guard_ring_missing`` and
``guard_ring_broken`` of ``signoff/nbti_monitor.toml`` plant a missing and an open ring in the delay line, and
the check must name them.

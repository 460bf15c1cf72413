Layout reference
================

The blocks of the monitor are drawn in a dense row style, in which devices of one well share rows and one
guard ring, and every block draws its own layout from the same list of devices that its subcircuit emits. The
delay line is the first block drawn this way. The primitives keep their own sign-off cells, each device row in
a ring of its own, as described in the primitive library reference.

Row style
---------

A block flattens its parts into kit devices (``Block.devices``), so a call of a primitive or a logic gate
gives its devices with the block's net names, and inner nets named ``call/net``. The block then groups the
devices into chains (``boxwell.dense_rows.Chain``). A chain is a run of devices of one model on one diffusion,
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
     - li runs straight down into the ring side below the row.
   * - routed nets
     - Every column and head of a net that leaves the diffusion carries mcon and a met1 strip, which is the
       router's terminal. Columns of a net that stays inside one chain, such as the node between the starving
       and the switching device of a stage, carry li only.
   * - implant and marker
     - One implant band and, for low-threshold devices, one lvtn band over each row, because the gaps between
       chains are under the implant spacing.

Signal nets are joined by ``boxwell.route.Router``, a maze router on met1 and met2 over a grid that has a line
through the centre of every terminal and further lines at 0.46 um. Occupancy is kept on the 0.005 um
manufacturing grid, so each spacing test is exact. A wire keeps 0.14 um from every other net's metal and from
the pieces of its own net that it does not touch, and a via keeps 0.17 um from every other via. A step on met1 costs twice one on met2, and a step over another net's
terminal costs extra, so that a terminal keeps a way out. A net that finds no path is moved to the front and
every net is routed again, at most twelve times, and then the build fails. Notches between pieces of one net
are filled, and every met1 and met2 spacing and width of the cell is tested before the metal is written, so
that the build fails rather than draw an error.

Ring scheme
-----------

Each well and supply has one ring (``boxwell.primitives.guard_ring.GuardRing``). A P-substrate ring on vss
encloses the whole block. Each N-well has an n-tap ring on its own supply inside it, with met1 on its top side
only, so that met1 crosses the other three sides. Every ring is closed in tap, licon and li, and carries its
net's label on met1.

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

The eight stages sit at one pitch, set by the longer of a stage's two chains. The rail N-well and the vdd
N-well are 1.27 um apart, and both lie inside the substrate ring. ``make outline`` prints the block's outline
from its LEF and its gate area from its generated netlist, against its share of the area budget. The run on
this layout gives an outline of 432.77 um2 (48.30 by 8.96 um), a gate area of 74.72 um2 and a ratio of 5.79,
against a share of 500 um2. Its gate area is the hand count of ``tests/test_outline.py``, and its outline is
the drawn boundary, which signoff also reports as ``delay_line.area_um2``.

The delay line is a cell of ``signoff/nbti_monitor.toml`` with its layout and LEF. signoff's drc (the kit's
KLayout deck and Magic's full rules), lvs with pins and device sizes, pex and lef pass for it on both variants.
The stage delay of the extracted layout is given in the monitor study.

Guard ring check
----------------

``python -m boxwell.ring_check build/gds --blocks`` (``make rings``) reads the GDS of every laid-out block and
finds each device as the overlap of poly and diffusion. It requires every device to lie in a hole of a closed
ring of the tap of its well (n-tap for a pfet, p-tap for an nfet), with the li over that ring closed round the
device too, no stretch of the ring more than 1 um from a licon, an n-tap ring inside the device's own N-well,
a p-tap ring outside every N-well, and the ring's net, traced up to met2, carrying one label, which is one of
the bulk nets of the block's devices of the same polarity and model. A pfet must sit in an N-well and an nfet outside one. The check names each device that fails,
by its polarity and the centre of its gate, with the cause, and exits with 1. A missing or unreadable GDS, a
cell that is not in the file and a cell with no device exit with 2. The faults ``guard_ring_missing`` and
``guard_ring_broken`` of ``signoff/nbti_monitor.toml`` plant a missing and an open ring in the delay line, and
the check must name them.

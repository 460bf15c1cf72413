Primitive library
=================

Every primitive is a frozen dataclass in ``boxwell.primitives`` that emits its SPICE subcircuit and its layout
cell. Devices are kit MOSFETs drawn by ``boxwell.devices.Mosfet``, one SPICE line a finger with ``nf=1``, so
that the schematic and Magic's extraction list the same devices. No subcircuit carries a multiplier.

The pair and the mirror are drawn as one row of devices inside a guard ring. Sources and drains come down on
met1 to a met2 channel under the row, and gates go up to a met2 channel above it. A net with tracks in both
channels is joined by a met1 riser left of the row. Each signal track runs out over the ring to the left edge
of the cell, where it carries its port's label on met2. The ring's net is labelled on met1.

Guard rings
-----------

A ring is tap, licon, li, mcon and met1, 0.34 um wide, closed on all four sides and contacted all round. The
N-well ring is n-tap in an N-well that covers the ring and everything inside it. The P-substrate ring is p-tap
on the substrate.

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - inner area
     - ties
   * - ``guard_ring_nwell``
     - ``vdd``
     - 10 x 6 um
     - the N-well to vdd
   * - ``guard_ring_psub``
     - ``vss``
     - 10 x 6 um
     - the substrate to vss

Matched pair
------------

``matched_pair`` is two sides of two pfet_01v8_lvt units each, W = 2 um and L = 4 um, so 16 um2 a side. The
units are placed A B B A with a dummy at each end, and both sides share the source ``s``. The dummies have
every terminal on ``b``, which is the N-well.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ``d1``, ``d2``
     - drains of sides A and B
   * - ``g1``, ``g2``
     - gates of sides A and B
   * - ``s``
     - common source
   * - ``b``
     - N-well ring and dummies

Ratioed mirror
--------------

``ratioed_mirror`` is a 1:4 mirror of nfet_01v8_lvt units, W = 2 um and L = 4 um. The diode-connected input
unit is placed in the middle of the four output units, with a dummy at each end.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ``in``
     - input, drain and gate of the input unit and the gates of the outputs
   * - ``out``
     - drains of the four output units
   * - ``s``
     - sources
   * - ``b``
     - P-substrate ring and dummies

Sign-off figures
----------------

The figures below come from ``signoff run signoff/primitives.toml`` on the extracted layouts. The pair bench
holds both drains at 0.6 V while each drain sources 1 uA, and reads the gate difference. The mirror bench
feeds 1 uA into ``in`` and holds ``out`` at the input voltage.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt 27 C
     - ss -40 C
     - ff 125 C
   * - pair_offset
     - 0.5 mV
     - 0
     - 0
     - 9.1e-10 mV
   * - mirror_ratio
     - 1 %
     - 7.3e-11 %
     - 6.2e-10 %
     - 1.9e-10 %

Both figures are zero within the simulator's precision, because the rows are defined without mismatch and the
units of each side are the same drawn cell. The extraction holds capacitance only, which a DC bench does not
see, so the rows show that the extracted devices of each side agree in size and connection, and no more.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring capacitance (fF)
   * - ``matched_pair``
     - 282.74
     - 62.19
   * - ``ratioed_mirror``
     - 303.56
     - 24.45
   * - ``guard_ring_nwell``
     - 77.72
     - 12.07
   * - ``guard_ring_psub``
     - 75.75
     - 0

signoff cannot run LVS on a lone guard ring, because it refuses a schematic with no device. The rings stand
in ``signoff/pending`` with that reason, and ``tests/test_guard_ring.py`` extracts each ring with Magic and
requires one net, its port and no device.

Primitive library
=================

Every primitive is a frozen dataclass in ``boxwell.primitives`` that emits its SPICE subcircuit and its layout
cell. Devices are kit MOSFETs drawn by ``boxwell.devices.Mosfet``, one SPICE line a finger with ``nf=1``, so
that the schematic and Magic's extraction list the same devices. No subcircuit carries a multiplier.

Devices of one polarity are drawn as one row inside a guard ring. Sources and drains come down on met1 to a
met2 channel under the row, and gates go up to a met2 channel above it. A net with tracks in both channels is
joined by a met1 riser left of the row. Each port's track runs out over the ring to the left edge of the cell,
where it carries its port's label on met2. A net inside the primitive, such as the node between the two
devices of the cascode, gets a track that ends at its last terminal and no label. The ring's net is labelled
on met1.

A primitive with both polarities is drawn as two rows, the nfet row in a P-substrate ring at the bottom and the
pfet row in an N-well ring 1 um above it. A net that both rows use is joined by a met1 column left of the rings,
and every signal port is labelled once on met2 at the left edge.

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

``matched_pair`` is two sides of four pfet_01v8 units each, W = 5.75 um and L = 0.35 um, so each side is
23 um wide. These are the extractor's copies, M2 with M5 and M3 with M4, which the extractor draws in this
cell's order, so the sign-off cell checks the arrangement at the block's own size. The units are placed
A B B A A B B A with a dummy at each end, and both sides share the source ``s``. The dummies have every
terminal on ``b``, which is the N-well.

A dummy has the unit's model and width and is as long as the unit up to 0.5 um (``boxwell.layout.matching.dummy``),
the same as the dummies at the ends of the extractor's rows. A dummy gives the end units the diffusion and the
poly beside them that the inner units have, which a gate of 0.5 um does as well as a longer one. The pair's
dummies are therefore full units of L = 0.35 um.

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

``ratioed_mirror`` is a 1:10 mirror of nfet_01v8_lvt units, W = 5 um and L = 4 um. These are the bias block's
PTAT pair, Q3 and the ten units of Q4, which the extractor draws in this cell's order. The diode-connected input
unit is placed in the middle, with five output units on each side and a dummy at each end. The dummies are
W = 5 um and L = 0.5 um, by the rule given for the matched pair. The extractor also puts dummies at the inner
ends of the two halves and on both sides of Q3, which in its row stands on a diffusion of its own; in this cell
the input shares the outputs' source and diffusion.

In the bias block the sources of Q4 sit on ``x`` and not with Q3's, so the cell checks the arrangement, the
dummies and the ratio at equal sources, and not the PTAT voltage.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ``in``
     - input, drain and gate of the input unit and the gates of the outputs
   * - ``out``
     - drains of the ten output units
   * - ``s``
     - sources
   * - ``b``
     - P-substrate ring and dummies

Stacked cascode
---------------

``stacked_cascode`` is a current sink of two nfet_01v8_lvt devices in series. The lower device, W = 2 um and
L = 4 um, sets the current from ``g``. The upper device, W = 2 um and L = 1 um, holds the lower drain still
from ``gc``, and so raises the output resistance by about its own gain.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ``d``
     - output, drain of the upper device
   * - ``gc``
     - cascode gate
   * - ``g``
     - gate of the lower device
   * - ``s``
     - source of the lower device
   * - ``b``
     - P-substrate ring

CMOS switch
-----------

``cmos_switch`` is a transmission gate between ``a`` and ``b``, closed for ``en`` = 1 and ``en_b`` = 0. The
pfet is a pfet_01v8 of W = 1 um and L = 0.25 um, and the nfet an nfet_01v8_lvt of W = 1 um and L = 0.35 um.
The pfet is off in one of the two modes, so the dataclass refuses a pfet_01v8 shorter than 0.25 um. At ff
125 C such a cut-off leaks 0.026 nA per um at L = 0.25 um against 50 nA per um at L = 0.15 um, by the leakage
table in the boxwell-sense architecture, section "Operating modes". These leakages were not simulated here.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ``a``, ``b``
     - the two sides of the switch
   * - ``en``
     - nfet gate
   * - ``en_b``
     - pfet gate
   * - ``vdd``
     - N-well ring
   * - ``vss``
     - P-substrate ring

Current-starved inverter stage
------------------------------

``starved_inverter`` is an inverter of pfet_01v8_lvt and nfet_01v8_lvt devices, W = 1 um and L = 0.35 um,
with a starving device of W = 2 um and L = 1 um on each side. The pull-up side runs from ``top``, which is vdd
in the delay-locked loop's replica and may be a rail below vdd in the sensor's line. The N-well stays on
``vdd`` in both cases. The stage's delay is about C (vdd / 2) / I for a starving current I.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ``in``, ``out``
     - input and output
   * - ``vbp``, ``vbn``
     - gates of the pfet and nfet starving devices
   * - ``top``
     - source of the pfet starving device
   * - ``vdd``
     - N-well ring
   * - ``vss``
     - P-substrate ring, and source of the nfet starving device

Native device
-------------

``native_nfet`` is one nfet_03v3_nvt of W = 4 um and L = 0.5 um in a P-substrate ring, drawn with the kit's
thick-oxide (hvi) and native (lvtn with lvid) layers. It is the follower's device. The kit models this device
only from L = 0.5 um to 0.908 um, and ``Mosfet`` refuses any other length. Its ports are ``d``, ``g``, ``s``
and ``b`` (the ring).

Sign-off figures
----------------

The figures below come from ``signoff run signoff/primitives.toml -j 2`` on the extracted layouts, run on
23 December 2026, except where another run is named. The pair bench holds both drains at 0.6 V while each drain
sources 40 nA, about what M2 or M5 carries in the extractor at tt 27 C, and reads the gate difference. At that
current the sides sit at a Vsg of 0.65 V, as the copies do. The mirror bench feeds 0.7 uA into ``in``, about
Q3's current at tt 27 C, and holds ``out`` at the input voltage. The cascode bench biases ``g`` from a kit
diode of the lower device's size at 1 uA, puts ``gc`` 0.2 V above it and ``d`` at 0.6 V, and divides the
small-signal output conductance of a lone kit device of the lower device's size, on the same gate, by that of
the cascode. The stage bench drives the stage into a second stage and 20 fF, sets both starving devices from
kit diodes that carry the control current, and steps that current through 8, 5.6, 4, 2.8 and 2 uA.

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
     - 1.3e-9 %
     - 4.0e-10 %
     - 9.9e-10 %
   * - cascode_boost
     - at least 10
     - 30.8
     - 37.0
     - 21.6
   * - stage_monotonic
     - 1
     - 1
     - 1
     - 1

The offset and ratio figures are zero within the simulator's precision, because the rows are defined without
mismatch and the units of each side are the same drawn cell. The extraction holds capacitance only, which a DC
bench does not see, so these two rows show that the extracted devices of each side agree in size and
connection, and no more.

The cascode's boost was simulated a second time at tt 27 C on the same extracted netlist, from the change of
the DC currents between 0.55 V and 0.65 V at the output with reltol = 1e-7. That run gave 30.79, against 30.83
from the small-signal bench. The lone device carried 0.999 uA and the cascode 0.961 uA at 0.6 V.

The stage bench echoes the mean of the rising and falling delays at each step. The extracted stage gave:

.. list-table::
   :header-rows: 1

   * - control current
     - tt 27 C
     - ss -40 C
     - ff 125 C
   * - 8 uA
     - 2.21 ns
     - 2.29 ns
     - 2.21 ns
   * - 5.6 uA
     - 3.12 ns
     - 3.22 ns
     - 3.14 ns
   * - 4 uA
     - 4.34 ns
     - 4.47 ns
     - 4.40 ns
   * - 2.8 uA
     - 6.16 ns
     - 6.36 ns
     - 6.30 ns
   * - 2 uA
     - 8.34 ns
     - 8.66 ns
     - 7.96 ns

On the schematic (``signoff sim signoff/primitives.toml stage --schematic --corner tt_27``, run on the same
day) the stage gave 1.93 ns at 8 uA and tt 27 C. A hand estimate agrees. The load is 20 fF, plus about 6 fF of
gate at the next stage (two gates of 0.35 um2 at about 8.5 fF/um2) and 1 to 2 fF of own drain, so about 27 fF.
Swinging it by 0.6 V at 8 uA takes 27 fF x 0.6 V / 8 uA = 2.0 ns. The extracted stage is 0.28 ns slower at
8 uA, which at the same current is about 3.7 fF more on the output. Nearly all of it is wiring, because the
extracted netlist without its wiring capacitors gave 1.94 ns. Extraction puts 1.4 fF of wiring on the stage's
``out`` and 1.3 fF on the next stage's ``in``, 2.7 fF together. Each of these includes 0.5 fF from ``in`` to
``out`` across its stage, whose two ends swing in opposite directions, so that it counts about twice and brings
the load to about 3.7 fF.

The delay is not exactly inverse to the current. From 8 uA to 2 uA it grows 3.8 times at tt 27 C, not 4 times.
The row asks only that it rises at every step.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring capacitance (fF)
   * - ``matched_pair``
     - 185.82
     - 52.89
   * - ``ratioed_mirror``
     - 647.43
     - 55.78
   * - ``stacked_cascode``
     - 71.07
     - 5.66
   * - ``cmos_switch``
     - 26.96
     - 4.10
   * - ``starved_inverter``
     - 48.50
     - 7.36
   * - ``native_nfet``
     - 35.24
     - 2.68
   * - ``guard_ring_nwell``
     - 77.72
     - 12.07
   * - ``guard_ring_psub``
     - 75.74
     - 0

signoff cannot run LVS on a lone guard ring, because it refuses a schematic with no device. The rings stand
in ``signoff/pending`` with that reason, and ``tests/test_guard_ring.py`` extracts each ring with Magic and
requires one net, its port and no device. Every other primitive passes DRC, LVS, extraction and the LEF check.

The benches are tested on ideal stand-ins in ``tests/test_benches.py``. The cascode bench reads boosts of 9.9,
10.1 and 40 to within 0.01 %. The stage bench reads 1 for a stand-in whose slew falls in proportion to the
control current, 0 for one whose slew falls and then rises again within the sweep, and prints no figure for a
stage that never switches.

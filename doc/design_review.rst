Design review
=============

The plan of the monitor was reviewed before any design work. Each finding below names the case that fails,
the fix that the design takes, and the test or run in this project that covers it. A finding whose part is not
built yet is open, and names that part.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A ``delvto`` on a kit instance line is dropped by ngspice without a message, and the extracted netlist
       carries none, so an aging sweep shifts nothing and the reference keeps its own mismatch draw.
     - high
     - The bench reads the DUT's ``delvto`` after the first operating point and applies the shift and the copy
       to the reference device with ``alter``.
     - Open: the shared bench module of the monitor is not built yet.
   * - R2
     - A follower that sources the converter's current makes the delay fall as Vout rises.
     - high
     - The follower has its own bias sink, and the converter is a pfet_01v8_lvt with its gate on the follower
       output.
     - Open: the follower and the delay line are not built yet.
   * - R3
     - A core DUT whose drain is not at its gate moves its |Vgs| at the criterion by 0.12 to 0.16 mV per mV of
       Vsd.
     - medium
     - The DUT is diode-connected through the En switch in measure mode.
     - Open: the extractor is not built yet.
   * - R4
     - A pfet_01v8 cut-off of L = 0.15 um leaks 50.4 nA at ff 125 C, the whole stress budget.
     - medium
     - pfet_01v8 cut-offs have L of at least 0.25 um, and the stress budget lists each cut-off.
     - ``tests/test_primitives.py``: the CMOS switch refuses a pfet_01v8 of L = 0.245 um. Open for the stress
       budget, because the mode switches are not built yet.
   * - R5
     - The native follower conducts microamps with its gate at vss, and an idle delay line leaks 1.9 uA at
       ff 125 C.
     - high
     - An nfet_01v8_lvt cut-off in series with the follower and a cut-off in the delay line's bias branch.
     - Open: the follower and the delay line are not built yet.
   * - R6
     - A follower of L = 2 um stops ngspice, because the kit models nfet_03v3_nvt only from 0.5 to 0.908 um.
     - medium
     - The follower uses L from 0.5 to 0.9 um, and the generator refuses other lengths.
     - ``tests/test_devices.py``: the native device is refused at L = 0.45, 0.495, 0.905 and 1 um and accepted
       at 0.5 and 0.9 um, and the ``native_nfet`` cell is refused at L = 0.45 and 1 um
       (``tests/test_primitives.py``).
   * - R7
     - A self-biased loop without start-up stays at zero current after release from stress mode, while a DC
       operating point shows it biased.
     - high
     - Start-up devices in the extractor and the follower bias, and a 10 us measure window.
     - Open: the extractor and its extract bench are not built yet.
   * - R8
     - An always-on DUT of L = 0.25 um on the core loop current errs by 26 to 41 mV, and L = 0.35 um has no
       headroom at 1.14 V.
     - medium
     - The DUT current scales with W/L, and the candidates are L = 0.18 and 0.25 um.
     - Open: the always-on configuration is not generated yet.
   * - R9
     - A DUT current 30 % off its target errs by 21 to 26 mV at ss 125 C.
     - high
     - The DUT current holds within -12 % and +14 % at 125 C and 15 % at 27 C, set by a named block with a
       corner table.
     - Open: the schematic study of the extractor is not done yet.
   * - R10
     - One combined monitor bench took about 100 s a corner, 57 minutes a variant on 2 cores.
     - high
     - One bench per row family, each with its own time, and a CI split.
     - Partly: the primitive benches are one deck a row. The monitor's benches are not built yet.
   * - R11
     - Loop devices of 8 um2 give a mismatch sigma of 7.3 to 7.8 mV against an 8 mV limit.
     - medium
     - A design sigma of 6.5 mV, with pfet_01v8_lvt loop devices and mirrors of 16 um2 or more.
     - Partly: ``tests/test_primitives.py`` holds each side of the matched pair at 16 um2 or more. The
       mismatch row is open until the extractor is built.

Second review of the plan
-------------------------

These cases came from a second reading of the plan and the specification, and nothing was simulated for them.
Each holds for the plan as written. Every part they name is not built yet, so each case is open, and its rule
stands in the reason of that part's row in ``signoff/pending``, so that the part is built to it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - case
     - failing case
     - rule for the part
     - status
   * - 1
     - The delay line's converter is a pfet_01v8_lvt with its source at vdd, so its drive is vdd - Vout plus the
       follower's Vgs. A fall of vdd from 1.20 V to 1.14 V takes 36 to 60 mV off that drive, as much as a
       full 50 mV aging shift, while every delay row runs at 1.2 V and line_sensitivity looks only at Vout.
     - The stage current is set from Vout referred to vss, with the delay still rising with Vout, and a bench
       reports the delay from 1.14 V to 1.26 V as equivalent mV of |Vth|.
     - Open: the follower and the delay line are not built yet.
   * - 2
     - In stress mode the follower output falls towards vss, which puts the converter pfet's gate at 0 V with
       its source at vdd: full NBTI stress at all times, so the converter ages faster than the DUT and adds to
       the reading.
     - In stress mode the gates of the converter and of every loop and mirror pfet are held at their source
       potential, and the supply bench checks each one's Vsg in that mode.
     - Open: the follower, the delay line and the extractor are not built yet.
   * - 3
     - The mode table defines only two of the four states of ms and en_b. With ms = 0, en_b = 0 and
       stress_b = 0 the MS and En switches together turn the DUT fully on from vdd into the stress_b driver.
     - The En switch closes and the extractor is enabled only when ms = 1 and en_b = 0. All four states and
       both orders of switching are benched.
     - Open: the mode switches are not built yet.

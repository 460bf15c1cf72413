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
     - ``tests/test_monitor_bench.py``: a netlist without the DUT, one with two matching devices, a shift that
       was not applied and a shift applied to the DUT alone each fail; in a mismatch sample the reference
       carries the DUT's delvto (offset under 0.01 mV on an ideal copy); the reference of an L = 0.5 um
       device moves by the shift within 0.5 mV. The kit's pfet_01v8 at L = 0.15 um moves its diode-connected
       |Vgs| by only 0.81 mV per mV of delvto, so the benches read both delvto values back within 0.5 mV and
       require the reference to move by 0.5 to 1.5 times the shift (extractor study, benches).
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
     - The budget bench prints the DUT's Vsd - Vsg, below 0.01 mV at every corner of both variants (extractor
       study, DUT current and error budget).
   * - R4
     - A pfet_01v8 cut-off of L = 0.15 um leaks 50.4 nA at ff 125 C, the whole stress budget.
     - medium
     - pfet_01v8 cut-offs have L of at least 0.25 um, and the stress budget lists each cut-off.
     - ``tests/test_primitives.py``: the CMOS switch refuses a pfet_01v8 of L = 0.245 um.
       ``tests/test_blocks.py`` holds every pfet_01v8 of the monitor but the DUT at L = 0.25 um or more. The
       supply bench lists each cut-off's leakage, and supply.stress_na is at most 6.38 nA at ff 125 C (sign-off
       run). Open for the follower and the delay line.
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
     - The extract bench judges Vout 10 us after release from the stress state and prints its movement over
       the last microsecond, at most 0.53 mV (sign-off run). The bias block's start-up is SU_LOAD, SU_SENSE and
       SU_INJECT. Open for the follower's bias.
   * - R8
     - An always-on DUT of L = 0.25 um on the core loop current errs by 26 to 41 mV, and L = 0.35 um has no
       headroom at 1.14 V.
     - medium
     - The DUT current scales with W/L, and the candidates are L = 0.18 and 0.25 um.
     - ``tests/test_blocks.py``: the two configurations differ only in the DUT and M6. Both lengths were tried
       at ss -40 C and 1.14 V and neither holds every row. L = 0.18 um is taken, and its aging_gain at
       ss -40 C stays open (extractor study, always-on length).
   * - R9
     - A DUT current 30 % off its target errs by 21 to 26 mV at ss 125 C.
     - high
     - The DUT current holds within -12 % and +14 % at 125 C and 15 % at 27 C, set by a named block with a
       corner table.
     - The budget bench prints the DUT current at every corner; it holds -10.4 % to +11.7 % on the core and
       -10.1 % to +12.6 % on the always-on monitor (budget run), and vth_error holds on both.
   * - R10
     - One combined monitor bench took about 100 s a corner, 57 minutes a variant on 2 cores.
     - high
     - One bench per row family, each with its own time, and a CI split.
     - The primitive benches are one deck a row, and the monitor has one command bench per row family, each
       under a second except supply at about 3 s a corner. The delay bench comes with the delay line.
   * - R11
     - Loop devices of 8 um2 give a mismatch sigma of 7.3 to 7.8 mV against an 8 mV limit.
     - medium
     - A design sigma of 6.5 mV, with pfet_01v8_lvt loop devices and mirrors of 16 um2 or more.
     - ``tests/test_primitives.py`` holds each side of the matched pair at 16 um2 or more. mismatch_sigma is
       5.63 mV on the core and 5.74 mV on the always-on monitor (sign-off run), and the shares bench lists each
       device's share. M2 to M5 are 25 um2 each.

Second review of the plan
-------------------------

These cases came from a second reading of the plan and the specification, and nothing was simulated for them.
Each holds for the plan as written. Where a part that a case names is not built yet, the case is open for that
part, and its rule stands in the reason of the part's row in ``signoff/pending``, so that the part is built to
it.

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
     - The supply bench prints the Vsg of M2 to M5 and P0 to P2 in every state outside measure mode; the
       largest in the stressing sense is 0.0001 mV (sign-off run). Open for the follower and the delay line.
   * - 3
     - The mode table defines only two of the four states of ms and en_b. With ms = 0, en_b = 0 and
       stress_b = 0 the MS and En switches together turn the DUT fully on from vdd into the stress_b driver.
     - The En switch closes and the extractor is enabled only when ms = 1 and en_b = 0. All four states and
       both orders of switching are benched.
     - ``tests/test_blocks.py`` runs the decoder through all four states. The supply bench judges the current
       in all six states outside measure mode and after each change of both orders (sign-off run).

Review of the extractor study
-----------------------------

The extractor study departs from the plan in three ways: the DUT runs at its criterion current with no
correction term, the bench checks the shift by reading delvto back, and the always-on DUT is L = 0.18 um. A
reviewer who had no part in the study read these changes with a first version whose copy from the DUT to
``vout`` ran through an nfet and a pfet mirror, and worked cases E1 to E6 with short runs. The study then took
the copy that it has now, and a second reviewer worked cases E7 to E10 on it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - id
     - failing case
     - severity
     - fix
     - status
   * - E1
     - At ss -40 C and 1.14 V, which no locked corner holds, vth_error was 20.4 mV on the core and 26.9 mV on
       the always-on monitor, from the bias mirror's headroom, the sink's Vds and the pfet mirror's Vsd.
     - high
     - Run the error and gain rows at 1.14 V and 1.26 V in the study, and give the copy more headroom.
     - The copy now feeds ``vout`` straight from M2 and M5. The core holds both rows over the supply range at
       every corner; the always-on monitor misses at ss -40 C and 1.14 V (29.8 mV) and its aging_gain at
       ss -40 C stays open (supply-range run).
   * - E2
     - At ss 125 C Vout had not settled when the window ended, because 60 nA slewed some 4 pF of mirror gates,
       and the half-settled value cancelled the static error.
     - high
     - Settle within the window, and print Vout's movement over the last microsecond.
     - Without the mirrors Vout settles within 2 us; extract.settle_mv is at most 0.53 mV (sign-off run).
   * - E3
     - The mirrors' unequal Vds gave a loop offset of about +10 mV at ff 125 C.
     - medium
     - Cascode the mirrors, or equalise their Vds.
     - The mirrors are gone; the copy adds at most 1.8 mV on the core (budget run).
   * - E4
     - The shares bench's root sum of squares read 20 to 26 % below the 40-sample sigma, and the mismatch row
       runs at tt only.
     - medium
     - Treat the sum as a lower bound and run the samples at other corners.
     - The study names the sum a lower bound; the corner mismatch run gives at most 6.21 mV at ss -40 C.
   * - E5
     - The supply bench's transient read solver noise as supply current, up to 1.1 uA after a change of mode,
       so neither order of the change was judged.
     - medium
     - Use gear with tight tolerances and judge each dwell's current; judge the stressing sense of Vsg.
     - Done; dwells read at most 6.38 nA and are judged as supply.stress_na (sign-off run).
   * - E6
     - The criterion current counted fingers twice, although the kit's w is the width of all fingers.
     - low
     - Take 100 nA x w / l.
     - Done; ``tests/test_monitor_bench.py`` checks a DUT line with nf = 2.
   * - E7
     - M2 and M5 carry the DUT's Vsg, so their overdrive grows with Vout and they leave saturation when
       ``vout`` leaves them too little Vsd. Beyond the always-on monitor's aging_gain at ss -40 C, 12 of 40
       mismatch samples of the core fall below a gain of 0.9 at ss -40 C and 1.14 V, and 35 of 40 samples of
       the always-on monitor at ff -40 C and 1.2 V.
     - high
     - Feed ``vout`` from a device of small overdrive, and run the aging sweep over mismatch samples and at the
       supply limits.
     - Open. The mirror chain that fed ``vout`` from a wide pfet had the headroom but not the accuracy (E3). A
       pfet_01v8 copy near the criterion density has a DIBL that the unequal Vsd of M2 and M3 turns into
       error. The always-on aging_gain row stays on ``signoff/pending``.
   * - E8
     - The DUT current moves with the supply through the bias mirror's diode node, which follows vdd: from
       -16.6 % at 1.14 V to -0.9 % at 1.26 V at ss -40 C, and +14.6 % at ff 125 C and 1.26 V, outside the
       window of R9.
     - medium
     - Cascode the bias mirror or give Q4 the Vds of Q3, and run the budget bench at the supply limits.
     - Open. line_sensitivity holds at every corner (0.119 mV/mV at most on the core), and R9's window holds
       at 1.2 V.
   * - E9
     - The Vsg check of R13, the idle current and Vout's settling were printed but judged by nothing. With the
       DUT drain's pull-up left out, M2 and M5 sat at 368 mV of Vsg in idle at ss -40 C and every row passed.
     - medium
     - Judge them, and plant the missing pull-up as a fault.
     - ``tests/test_outside_measure.py`` runs the supply bench on both monitors at three corners and holds the
       stressing Vsg to 20 mV and the idle current to 50 nA; the extract bench fails when Vout moves more than
       1 mV in the window's last microsecond. The fault ``drain_up_missing`` makes that test fail (sign-off
       run).
   * - E10
     - Over 40 mismatch samples at ff -40 C the mean reference |Vth| of the L = 0.18 um DUT is 831.4 mV
       against 815.1 mV without mismatch, while the core DUT's mean does not move.
     - low
     - Find the cause in the kit before relying on the nominal headroom of L = 0.18 um.
     - Open. The reference carries the DUT's own delvto, so the errors are unaffected; the always-on Vout then
       sits higher than the nominal runs show, which adds to E7.

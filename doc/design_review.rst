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
       require the reference to move by 0.5 to 1.5 times the shift (monitor study, benches).
   * - R2
     - A follower that sources the converter's current makes the delay fall as Vout rises.
     - high
     - The follower has its own bias sink, and the converter is a pfet_01v8_lvt with its gate on the follower
       output.
     - The follower has its own sink, and the line runs from the follower's output as its rail, each stage a
       ramp that falls from the rail to a threshold referred to vss, so the delay rises with Vout and no pfet
       converter is needed. vcdl.monotonic is 1 at every corner of both variants and over 40 mismatch samples
       at ff 125 C (study and sample runs). The fault ``follower_wire`` fails vth_error on both variants
       (sign-off run).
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
       supply bench lists each cut-off's leakage, and supply.stress_na is at most 11.0 nA at ff 125 C with the
       follower and the delay line in place (study run).
   * - R5
     - The native follower conducts microamps with its gate at vss, and an idle delay line leaks 1.9 uA at
       ff 125 C.
     - high
     - An nfet_01v8_lvt cut-off in series with the follower and a cut-off in the delay line's bias branch.
     - The follower's drain is cut from vdd by a pfet_01v8 of L = 0.25 um, because an nfet in its drain or
       source would need a gate well above the rail, and its sink and the line's load bias are cut at vss by
       nfet_01v8_lvt devices, with the rail held at vss. supply.stress_na is at most 11.0 nA at ff 125 C,
       1.04 nA in the static states, with stress_b at both levels (study run).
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
       SU_INJECT, and the follower and the line take their bias from it. ``tests/test_delay_bench.py`` enters
       measure mode at ss and ff -40 C and 1.14 V and requires ``delayed`` to stay low with no pulse.
   * - R8
     - An always-on DUT of L = 0.25 um on the core loop current errs by 26 to 41 mV, and L = 0.35 um has no
       headroom at 1.14 V.
     - medium
     - The DUT current scales with W/L, and the candidates are L = 0.18 and 0.25 um.
     - ``tests/test_blocks.py``: the two configurations differ only in the DUT and M6. Both lengths were tried
       at ss -40 C and 1.14 V and neither holds every row. L = 0.18 um is taken, and its aging_gain at
       ss -40 C stays open (monitor study, always-on length).
   * - R9
     - A DUT current 30 % off its target errs by 21 to 26 mV at ss 125 C.
     - high
     - The DUT current holds within -12 % and +14 % at 125 C and 15 % at 27 C, set by a named block with a
       corner table.
     - The budget bench prints the DUT current at every corner; it holds -10.2 % to +10.9 % on the core and
       -10.2 % to +11.5 % on the always-on monitor (study run), and vth_error holds on both.
   * - R10
     - One combined monitor bench took about 100 s a corner, 57 minutes a variant on 2 cores.
     - high
     - One bench per row family, each with its own time, and a CI split.
     - The primitive benches are one deck a row, and the monitor has one command bench per row family. On one
       core each takes under 2 s a corner, except supply at 5.8 to 6.6 s and vcdl at 13.1 to 14.7 s (monitor
       study, benches). CI's wall time is in each closing note.
   * - R11
     - Loop devices of 8 um2 give a mismatch sigma of 7.3 to 7.8 mV against an 8 mV limit.
     - medium
     - A design sigma of 6.5 mV, with pfet_01v8_lvt loop devices and mirrors of 16 um2 or more.
     - mismatch_sigma is 4.41 mV on the core and 4.45 mV on the always-on monitor (mismatch run of that
       design), and the shares bench lists each device's share. The extractor's revision has since made M2 to
       M5 pfet_01v8 of 8.05 um2 each (R23), and the matched pair's sign-off cell is now drawn at their size, four
       units of 2.01 um2 a side, so ``tests/test_primitives.py`` no longer holds a side at 16 um2; the design
       sigma is met by the mismatch run of the revised extractor (5.86 and 6.00 mV).

Second review of the plan
-------------------------

These cases came from a second reading of the plan and the specification, and nothing was simulated for them.
Each holds for the plan as written, which numbers them R12 to R14.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - id
     - failing case
     - rule for the part
     - status
   * - R12
     - The delay line's converter is a pfet_01v8_lvt with its source at vdd, so its drive is vdd - Vout plus the
       follower's Vgs. A fall of vdd from 1.20 V to 1.14 V takes 36 to 60 mV off that drive, as much as a
       full 50 mV aging shift, while every delay row runs at 1.2 V and line_sensitivity looks only at Vout.
     - The stage current is set from Vout referred to vss, with the delay still rising with Vout, and a bench
       reports the delay from 1.14 V to 1.26 V as equivalent mV of |Vth|.
     - The line runs from the follower's rail and each stage ends its ramp at a threshold referred to vss.
       vcdl.line_mv_per_mv is at most 0.048 mV/mV on the core and 0.030 mV/mV on the always-on monitor over the
       seven corners (study run), and at most 0.054 mV/mV at 1.14 V and 1.26 V (supply-range run), and
       ``tests/test_second_simulations.py`` checks the figure against separate runs at each supply.
   * - R13
     - In stress mode the follower output falls towards vss, which puts the converter pfet's gate at 0 V with
       its source at vdd: full NBTI stress at all times, so the converter ages faster than the DUT and adds to
       the reading.
     - In stress mode the gates of the converter and of every loop and mirror pfet are held at their source
       potential, and the supply bench checks each one's Vsg in that mode.
     - The supply bench prints the Vsg of every pfet_01v8_lvt, the line's among them, in every state outside
       measure mode, and ``tests/test_outside_measure.py`` holds the largest in the stressing sense to 20 mV.
       It is at most 0.002 mV (study run). The line has no converter pfet, and its rail, n-wells and load gates
       are at vss outside measure mode. The level shifter's load is cut there too (F5 below).
   * - R14
     - The mode table defines only two of the four states of ms and en_b. With ms = 0, en_b = 0 and
       stress_b = 0 the MS and En switches together turn the DUT fully on from vdd into the stress_b driver.
     - The En switch closes and the extractor is enabled only when ms = 1 and en_b = 0. All four states and
       both orders of switching are benched.
     - ``tests/test_blocks.py`` runs the decoder through all four states. The supply bench judges the current
       in all six states outside measure mode and after each change of both orders (sign-off run).

Review of the changes for R12 to R14
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - A delay that subtracts a converter's current from a fixed bias barely moves at ss 125 C (0.58 mV/mV)
       and bends at ff -40 C (8.3 % fit residual), because the converter's current varies 6.6 times across
       corners.
     - high
     - Try at least two schemes at every corner: stages on a follower-driven rail with a starving current
       referred to vss, and a subtraction whose bias tracks the converter.
     - Both are built and run on the same benches at every corner. The rail scheme is in both monitors; the
       subtraction scheme is the candidate ``nbti_monitor_core_subtraction`` (monitor study, delay schemes).
       The rail scheme's fit residual is at most 1.07 % (study run).
   * - R16
     - A stage of 20 fF needs about 5 uA for 2.5 ns, not 1.4 uA, and the follower and line bias then exceed the
       10 uA planned.
     - medium
     - Size the stage load, the DLL replica and the measure-current budget from the simulated stage current.
     - The rail bench prints the ramp current and the split of the supply current at every corner, and
       supply.measure_ua with the follower and the line in place is at most 7.97 uA (study run). The
       sensor's stages run at 0.3 to 0.44 uA with about 16 fF a stage; the DLL replica is sized with the DLL.

Area and the layout style
-------------------------

A reading of the plan against the primitives laid out so far found the monitor past its area limit before
any of its layout, and numbers these findings R19, R22 and R26. The findings R17, R18, R20 and R23 to R25 of
that reading belong to the extractor's revision and are listed in the next section. R21 belongs to the
sensor's loop and is listed with its review at the end.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R19
     - The monitor's gate area on the core schematic is 1476 um2, of which the specific-current reference
       holds 1280 um2, while the stage primitive covers 138 um2 in its own ring for 4.7 um2 of gate.
     - high
     - A gate budget for the extractor, and shared wells and rings in the block layouts.
     - The extractor was sized by its mismatch shares to 558.71 um2 on the core and 556.62 um2 on the
       always-on schematic, and ``make estimate`` prints each variant's gate area (651.80 and 649.71 um2) and
       fails past 900 um2 (``tests/test_estimate.py``). The estimate's gate budget of 200.1 um2 for the
       extractor is missed by a factor of 2.8, because at that area the sigma would be about 10 mV (monitor
       study, small blocks and the outline estimate). The area row stays open until the extractor's layout.
       The delay line shares one ring per well and supply, and ``make outline`` gives its gate area (74.72
       um2, the hand count of ``tests/test_outline.py``).
   * - R22
     - Laid out in the style of the primitives at the sizes of a 900 um2 gate budget, the monitor came to about
       4480 um2 before any top wiring, against 3000 um2.
     - high
     - A dense style first: devices in chains on shared diffusion, one ring per well and supply, and each
       block's outline-to-gate ratio measured before the extractor is sized.
     - The delay line in that style (``doc/layout.rst``): 432.77 um2 of outline for 74.72 um2 of gate, a ratio
       of 5.79, within its 500 um2 share (``make outline``, which fails past the share, and signoff's
       ``delay_line.area_um2``). drc, lvs, pex and lef pass for it in ``signoff/nbti_monitor.toml`` on both
       variants, and the guard ring check with its two faults runs on every laid-out block. Open for the mode
       switches, the follower and the outline estimate of the whole monitor.
   * - R26
     - The stage cell and the CMOS switch were signed off at sizes past their outline shares, and the first area
       figure would come after every layout, forcing the sizing and the sigma runs to be redone.
     - medium
     - The layout style and the small blocks come first, with their measured ratios, and the extractor is sized
       from them.
     - The build order now gives the delay line's ratio first. The stage's devices are drawn in the line's rows
       from the same primitive (``Primitive.units``), while its own sign-off cell stays in its ring. Open for
       the CMOS switch, which is redrawn with the mode switches.

The extractor's revision
------------------------

These findings of the same reading, R17, R18, R20 and R23 to R25, are met by the revised extractor: pfet_01v8
copies of W = 23 um and L = 0.35 um with a source cut of 40 um, copy and cut sizes as fields of each
configuration, and the specific-current reference shrunk by each device's share of the sigma. Every run named
here is one of the monitor study's, whose figures are kept in ``doc/runs``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R17
     - The always-on monitor at ss -40 C with a 50 mV shift, with copies of pfet_01v8_lvt 1.25 x 20: M2 and M5
       keep about 0.24 V of Vsd against 0.3 V of overdrive, and the gain on the last step is 0.772 (0.601 at
       1.14 V).
     - high
     - pfet_01v8 copies of small overdrive.
     - aging_gain holds on the always-on schematic at every locked corner, least 0.949 at ff -40 C (study run),
       and at 1.14 V and 1.26 V, least 0.941 at ss -40 C and 1.14 V (supply-range run). The 'tool:' row that
       held this row open for the always-on variant is gone from ``signoff/pending``.
   * - R18
     - 12 of 40 core samples under a gain of 0.9 at ss -40 C and 1.14 V, and 35 of 40 always-on samples at
       ff -40 C at 1.2 V.
     - high
     - Run the aging sweep over 40 samples at ss -40 C and ff -40 C at 1.14 V, and hold every sample.
     - No sample of either product falls outside 0.9 to 1.1; the least gains are 0.945 on the core and 0.924
       on the always-on monitor, both at ss -40 C (cold-sample run). The table's generator fails on a sample
       with no figure and names it (``tests/test_study_tables.py``).
   * - R20
     - The core with pfet_01v8 copies of L = 0.5 um at ff -40 C and 1.14 V: vout still moved 1.31 mV in the
       window's last microsecond at W = 4 um.
     - medium
     - Size the copies for settling there.
     - Vout moves by at most 0.0003 mV in the last microsecond at every corner and supply on both variants,
       ff -40 C at 1.14 V among them (supply-range run); the extract bench fails past 1 mV.
   * - R23
     - Copies of 2 um2 each give 4.16 mV of sigma, and a linear shrink of the bias to 580 um2 took the
       40-sample sigma to 7.45 mV.
     - high
     - Area to the copies first, and from the reference by each device's share.
     - Copies of 8.05 um2 each share about 2.0 mV together (study run, shares bench). The 40-sample sigma is
       5.86 and 6.00 mV at tt 27 C on the core and the always-on monitor, and at most 6.04 mV at ss -40 C and
       ff 125 C (mismatch run), with 652 and 650 um2 of gate.
   * - R24
     - Copies of L = 0.5 um do not settle at ff -40 C and 1.14 V, and L = 0.25 um errs by 21.5 mV at
       ss -40 C; a wide copy with a narrow cut loses gain on the always-on monitor.
     - medium
     - Copies of L = 0.35 um with the cut scaled to about 1.7 times their width.
     - The copies are 23 um by 0.35 um with a 40 um cut. The worst error over the supply range is 12.73 mV on
       the core and 13.49 mV on the always-on monitor, both at ss -40 C and 1.14 V (supply-range run).
   * - R25
     - One copy size for both configurations: the core's copies failed the L = 0.25 um always-on DUT, and the
       copies that passed it did not settle on the core.
     - medium
     - Copy and cut sizes are fields of each configuration, and the always-on length is chosen with its own.
     - ``Configuration.copy`` and ``Configuration.source_cut``. L = 0.25 um with its own 80 um cut misses
       aging_gain in 2 of 40 samples at ss -40 C and 1.14 V (least 0.883), and four other copies and cuts
       missed it as well, so L = 0.18 um is kept (cold-sample run, and the always-on length of the study).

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
     - The copy now feeds ``vout`` straight from M2 and M5. Over the supply range the core holds vth_error at
       every corner and aging_gain at every corner but ss -40 C and 1.14 V (0.887), and the always-on monitor
       misses both at ss -40 C and 1.14 V (23.70 mV and a gain of 0.601); its aging_gain at ss -40 C and 1.2 V
       stays open (supply-range run, see E7 and E8).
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
     - Fixed by the extractor's revision (R17, R18). The copies are pfet_01v8 of L = 0.35 um, and the aging
       sweep runs over 40 samples at ss -40 C and ff -40 C at 1.14 V. Every sample of both products holds a
       gain of 0.9 or more, least 0.924 on the always-on monitor at ss -40 C (cold-sample run), and the
       nominal gain is at least 0.941 over the supply range (supply-range run). The unequal Vsd of M2 and M3
       still makes the copy read low by up to 12 mV at the cold corners (budget table of the study run), and
       no width of M6 removes it (J3).
   * - E8
     - The DUT current moves with the supply through the bias mirror's diode node, which follows vdd: from
       -16.6 % at 1.14 V to -0.9 % at 1.26 V at ss -40 C, and +14.6 % at ff 125 C and 1.26 V, outside the
       window of R9.
     - medium
     - Cascode the bias mirror or give Q4 the Vds of Q3, and run the budget bench at the supply limits.
     - Fixed. A cascode on Q4 holds its drain, C1 and C2 run in strong inversion, and M6 has a cascode of its
       own, so Q3's current moves by under 0.8 % from 1.14 V to 1.26 V at every corner (a helper's runs on the
       bias alone) and line.sensitivity is at most 0.027 mV/mV on the core and 0.115 mV/mV on the always-on
       monitor (study run). The DUT current is now highest at cold corners, which takes the core's aging_gain
       at ss -40 C and 1.14 V from 0.908 to 0.887 (E7).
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
     - Answered: mismatch does not move the mean. The kit draws pfet_01v8 mismatch as a zero-mean Gaussian on
       delvto alone (``models_fet.spice`` of the kit's continuous models), and the diode-connected |Vgs| at
       the criterion is linear in it. The 831.4 mV is found again when signoff's sample decks are run without
       the kit's ``ngbehavior=hsa``, which signoff sets in its own init file (831.38 mV). Without it ngspice takes another model
       bin for W = 1 um, L = 0.18 um, a device that sits on the corner of four bins, and that bin's |Vth| is
       about 15 mV higher. In the hsa mode that signoff runs, 200 draws at ff -40 C give a mean of 813.97 mV
       against 815.06 mV nominal, and the 40 samples of signoff's mismatch run 813.87 mV. DUT and reference
       share their W and L, so they share a bin, and Vout - |Vth| over those 40 samples has a mean of 0.26 mV
       against 0.31 mV nominal. The claim that the always-on Vout sits higher is withdrawn. A deck run by
       hand must set ``ngbehavior=hsa``, or its figures at L = 0.18 um and 0.25 um lie about 15 and 11 mV
       above signoff's (a helper's runs with the kit's models and signoff's headers, not kept).

Review of the follower and the delay line
-----------------------------------------

The follower, the delay line and the change of the DUT bias for E8 depart from the plan: the follower's drain is
cut by a pfet and cascoded, each stage ends its ramp at a detector's threshold, and the bias has two cascodes.
A reviewer who had no part in them worked cases F1 to F5 with short runs on the first version, in which the
stages' pull-ups were one pfet each and ``delayed`` came straight from the level shifter.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - id
     - failing case
     - severity
     - fix
     - status
   * - F1
     - Over 40 mismatch samples at ff 125 C the pulse never reached ``delayed`` in 16, four of them only after a
       shift of 25 mV or more. Each stage's pull-up, one pfet_01v8_lvt of L = 0.35 um with Vsg near zero,
       leaked as much as the starving nfet carried, so the ramps stopped above the detectors' threshold (88 mV
       even in the nominal sample).
     - high
     - Stack two off pfets, and check the ramps with the pulse held high.
     - Fixed. Both pfets of the starved inverter take the trigger. The 40 samples at ff 125 C all pass, with
       every sample monotonic, a fit residual of at most 1.01 % and a line figure of at most 0.026 mV/mV
       (sample run). ``tests/test_delay_bench.py`` holds every ramp under 20 mV with the pulse held high at ff
       125 C, which the first version fails at 86 mV.
   * - F2
     - Entering measure mode at ss -40 C with the pulse low, ``delayed`` rose for 102 to 143 ns, because the
       rail rose faster than the ramps were reset and the loads pulled every tap up.
     - medium
     - Hold ``delayed`` low until the line has settled.
     - Fixed. ``delayed`` is the shifted tap gated with pulse and meas. ``tests/test_delay_bench.py`` enters
       measure mode at ss and ff -40 C and 1.14 V with the pulse low and requires ``delayed`` to stay under
       0.1 V, which the first version fails at 1.15 and 1.20 V.
   * - F3
     - The always-on monitor errs by 23.7 mV at ss -40 C and 1.14 V after a 50 mV shift, because M2 and M5 are
       in triode there.
     - medium
     - Give M2 and M5 headroom, or record the row as open.
     - Fixed with E7. The always-on monitor errs by at most 13.49 mV at ss -40 C and 1.14 V, and the core by
       12.73 mV (supply-range run).
   * - F4
     - A pulse launched 3 us after release from stress reads 9 to 28 mV of |Vth| low, and 0.9 to 4.9 mV low at
       5 us, because nbias and the line settle more slowly than Vout.
     - low
     - Start the pulse late in the measure window, and say so.
     - The study gives the rule that the pulse starts at least 8 us after measure mode is entered. At 7 us the
       reading was within 0.84 mV and at 10 us within 0.07 mV (reviewer's runs on the first version). The vcdl
       bench starts from an operating point.
   * - F5
     - The level shifter's pfet load had its gate at vss in every mode, so it aged in stress and idle. A 50 mV
       shift of it read as up to 1.84 mV less aging, at ss 125 C.
     - low
     - Cut it outside measure mode.
     - Fixed. Its gate is on meas_b, and ``shifted`` is held at vss outside measure mode. The supply bench
       prints its Vsg in every state.

Review of the dense layout style
--------------------------------

The row style, its router, the delay line's layout, the guard ring check, the outline script and the
extracted-line bench were given to a reviewer who had no part in them, with the plan. It built variants of
the line and cells of its own in a scratch copy and ran them through the build, the ring check and signoff's
drc and lvs. It found G1 to G5. Its other cases held: a wrong ring implant, a 1 um cut, li cut under a met1
bridge, a missing stretch of contacts, an n-tap ring on vss, a pfet partly out of its well, nested rings, and
eight other device sizes in the line, each clean in drc and lvs with every device in its ring.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - A detector of W = 3 um, L = 0.5 um built and passed the ring check, and drc then failed with 4 met1
       spacing errors in the kit's deck and 32 in Magic's. Two via pads of one net sat on diagonal grid
       points 0.005 um apart, because the router let a net come near its own metal.
     - medium
     - Keep the spacing between pieces of one net that do not touch, and test every spacing and width on
       met1 and met2 before the metal is written.
     - Fixed. A path that brings two pieces of its net too close loses the vias and nodes there and is searched
       again, and the build fails on any met1 or met2 spacing or width error. The same variant is clean in
       drc and lvs (run here), and ``tests/test_dense_rows.py`` holds the two pads 0.005 um apart.
   * - G2
     - After the detector was resized and the views rebuilt, the extracted-line bench still read the old
       ``build/extracted/delay_line.spice``, which no make target wrote.
     - medium
     - Extract from a make target, and refuse an extraction older than the layout.
     - Fixed. ``make extracted`` runs ``signoff extract``, and the bench fails on a missing netlist or one
       older than ``build/gds/delay_line.gds`` (``tests/test_line_extracted.py``).
   * - G3
     - A chain of two pfet_01v8 of L = 0.15 um on two gate nets failed poly.2 and li.3, because each head is
       widened to 0.33 um to hold its contact.
     - low
     - Widen the column between short gates on two nets.
     - Fixed. The column is at least 0.21 um plus both heads' widening. ``tests/test_dense_rows.py`` draws
       such chains at L = 0.15, 0.18, 0.25 and 0.35 um and finds no poly, li or met1 spacing error.
   * - G4
     - The two N-well rings of the line with their labels swapped passed the ring check, and a substrate ring
       whose net carried both vss and vdd passed too, because any bulk net of the block was taken.
     - low
     - Judge each device against its own bulk net, and fail a net of several labels.
     - Fixed in part. A ring's net is taken from the bulk nets of the block's devices of the same polarity
       and model, and a net of several labels fails (``tests/test_ring_check.py``, both cases). Two wells
       holding devices of one model on two bulk nets are told apart only by lvs.
   * - G5
     - An nfet in a closed, contacted p-tap ring on vss with an N-well drawn over the ring passed. The check
       reads no met1, while the plan asks for a ring of tap, licon, li and met1.
     - low
     - Fail a p-tap ring in an N-well, and say what is checked of met1.
     - Fixed for the well (``tests/test_ring_check.py``). The rings are closed in tap, licon and li, and
       carry met1 only where it is drawn, as the layout reference says: the N-well rings of the line have
       met1 on their top side only, so that signals cross the other three sides on met1.


Review of the tiers and the small blocks
----------------------------------------

The tiers, the channel router, the layouts of the mode switches and the follower, the sign-off cells of the
CMOS switch and the stage, the outline estimate and the extracted benches were given to a reviewer who had no
part in them, with the plan. It drew variants in a scratch copy (other sizes, fingers, group orders and nets)
and ran them through the build and signoff's drc and lvs. It found H1 to H9. Its other cases held: the
follower's groups in three orders, a native tier under an N-well tier, stepped widths under the pitch rule,
a head over three gates above two routed columns, a net whose pins are all at one x, touching segments of one
net, ports with one terminal, two more CMOS switch sizes and the estimate's use of the pending list. After the
fixes below, the thirteen variants that draw and the three diode and mirror cells of H2 were run again here,
and each is clean in drc and lvs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - A native device under one pfet, and a tier of stepped widths, drew two vias of one net 0.02 um and
       0.15 um apart on one track. drc failed via.1a_b and via.2, and the build had not refused it, because
       its last test read met1 and met2 only.
     - high
     - Keep one via where pins of one net on a track are closer than two cuts, and test the vias.
     - Fixed. Pads of one net closer than 0.46 um on a track are joined on met1 and met2 and keep only vias
       0.32 um apart, and the build fails on a via1 that is not one 0.15 um cut or lies under 0.17 um from
       another (``tests/test_tiers.py``). Both variants are clean in drc and lvs.
   * - H2
     - A diode-connected nfet, whose head and drain column are 0.385 um apart, was refused with a met1 notch,
       so every diode and mirror failed to draw.
     - medium
     - As H1.
     - Fixed by the pads joined in H1. A diode alone, a mirror and a mirror with a pfet diode load draw and are
       clean in drc and lvs.
   * - H3
     - An nfet with its drain on vdd, or a pfet with its source on vss, drew without a word and failed lvs: a
       column on a supply other than its own ring's is neither routed nor taken to a ring.
     - high
     - Route such a column or refuse it.
     - Refused, with the chain and the net named (``tests/test_tiers.py``). No block needs one yet.
   * - H4
     - Two N-well groups on vdd, in one tier or one in each, drew two rings that nothing joined, and lvs found
       the port vdd open.
     - high
     - Join the rings or refuse a second ring on one net.
     - Refused (``tests/test_tiers.py``). A block whose pfets need two wells on one net waits for a strap.
   * - H5
     - With groups placed one after another, a move of the upper tier to the left put its N-well 0.08 um from
       the substrate ring, against 0.13 um, and drc failed diff/tap.3 and diff/tap.10.
     - high
     - Bound the move as the paired placement does.
     - Fixed. A move to the left moves the lower tier to the right instead (``tests/test_tiers.py``, at three
       moves).
   * - H6
     - A head over an even number of gates had its pin over the column between them, so the follower with a
       cascode of two, three, five or six fingers, and an inverter folded in two, found no channel.
     - medium
     - Put a head's pin over a gate.
     - Fixed. The pin sits over the middle gate under the head (``tests/test_tiers.py``). The cascode of two
       and of six fingers draws and is clean in drc and lvs.
   * - H7
     - The sign-off cell of a primitive with a device of two fingers could not be drawn, nor one that mixes
       standard and low-threshold pfets, though its SPICE could.
     - medium
     - Draw fingers singly and give each flavour a group.
     - Fingers fixed (``tests/test_tiers.py``). Mixed flavours are refused with a message, since each flavour
       would need a well of its own on one net (H4). No primitive of the catalogue mixes them.
   * - H8
     - The extracted-follower bench passed an extraction with three of the four cascode fingers deleted and
       the sink narrowed, 41.9 mV from the schematic.
     - medium
     - Bound the difference.
     - Fixed. Both extracted benches fail past 1 mV between the settled levels of the two copies, which pex
       (capacitance only) leaves within 0.042 mV (``tests/test_line_extracted.py``).
   * - H9
     - The gate budget took the ratio of the block nearest at today's gate area, which need not be the
       nearest at the budget: a constructed case borrowed one block's ratio, and at its budget the other's
       applied and the estimate came out over.
     - low
     - Take the budget again until the nearest block stays.
     - Fixed (``tests/test_estimate.py``). The monitor's extractor keeps the follower's ratio at its budget.

Review of the extractor's revision
----------------------------------

The revised extractor (pfet_01v8 copies of 23 um by 0.35 um, the shrunk reference, and M6 widened to balance
the error over the supply range) was given to a reviewer who had no part in it, with the plan, the locked
limits and the study. It ran the project's benches through ``signoff sim`` on clones edited for each case, at
schematic level, and reported J1 to J4. Cases it tried that hold: start-up of the shrunk reference from
stress and from idle at every corner at 1.14 V and 1.26 V, and over 40 samples at ss -40 C and ff -40 C (within
0.008 mV of the operating point at 11 us); the mismatch sigma over 200 samples at tt 27 C, ss -40 C, ff -40 C
and ff 125 C (at most 5.49 mV on the core and 5.64 mV on the always-on monitor) and at other seeds; the
always-on gain over 200 samples at ss -40 C and 1.14 V (least 0.9228); the stress and measure currents at
both supply ends (at most 3.30 nA and 9.58 uA); the copies' leakage into ``vout`` at ff 125 C and 1.26 V; and
the vcdl rows at ss -40 C and ff -40 C at both supply ends.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - id
     - failing case
     - severity
     - fix
     - status
   * - J1
     - The shorter Q3 raises the stage current from ``nbias`` by 26 to 38 %, so the line spans a quarter to a
       third fewer taps, and at ss -40 C the core's delay curve bends: over 40 samples one reaches a fit
       residual of 4.73 % against the 3 % of delay_linearity, with 2.42 taps per sweep.
     - medium
     - Bring the stage current back to 0.30 to 0.44 uA: narrow the nfets on ``nbias`` by about 1.3, or
       mirror them from a device of their own length. Run vcdl over 40 samples at ss -40 C and ff 125 C.
     - Open, for the next revision of the line. The nominal runs meet every delay row, the residual at most
       2.52 % (study run). The sample case is a stretch row's and is named in the monitor study.
   * - J2
     - The fault m5_half_width moves Vout by only 12 to 14 mV, and fails vth_error only at ss -40 C and
       ss 27 C, where the design's own error adds to it. With M6 at 5.56 um the core meets every Vout row
       at all 21 points and the fault passes at all seven corners (worst 19.04 mV).
     - medium
     - Plant M5 left out as well, which misses at every point.
     - The fault m5_missing is added to ``signoff/nbti_monitor.toml``. On a copy with the patch the extract
       bench misses at all 14 values on each variant, worst 42.86 mV on the core and 46.81 mV on the
       always-on monitor at ss 27 C (fault runs). m5_half_width stays on the list and is still caught.
   * - J3
     - The configuration's comment and the study said that M6 runs the DUT current high at the cold corners
       to offset the copy's error. At ss -40 C the core current is -0.46 % to +1.49 % over the supply range
       while its copy reads -10.2 mV low at 1.14 V. A wider M6 took that point only to -8.2 mV while
       ff 125 C at 1.26 V rose to 18.3 mV.
     - low
     - Correct the text; the cold copy error has to come out of the copy.
     - Done. The comment and the study now say that M6 balances the most negative error against the most
       positive, and the Vsd-balanced copy stays a known limit of the study.
   * - J4
     - The systematic error leaves little room for mismatch: over 200 samples the always-on monitor has 11
       samples past 20 mV at ff 125 C (mean +11.2 mV, sigma 5.39 mV) and 7 at ss -40 C, the core 5 and 3.
     - low
     - Centre the error with a Vsd-balanced copy, or state the fraction of dies.
     - Open. vth_error is judged at the nominal point and mismatch_sigma holds, so no locked row fails. The
       fraction is given here from the reviewer's runs, which were not kept.


The reference sensor's loop
---------------------------

R21 of the reading of the plan is met by building the sensor's loop and running it on the product's benches.
The loop, its two candidate configurations and the bench changes were then given to a reviewer who had no part
in them, with the plan and the specification. It ran the project's benches through ``signoff sim`` on a clone,
at schematic level, with variants of the generated netlists, and reported K1 to K5. Its runs were not kept.
Cases it tried that hold: release from stress at all seven corners at 1.14 V and 1.26 V (the DUT carries
356 nA to 1.73 uA, and Vout moves at most 0.0003 mV in the last microsecond), release from idle and both
orders of the mode change, the Vsg of every loop pfet outside measure mode (at most 0.012 mV), the stress
current at ff 125 C and 1.26 V (at most 2.24 nA, the four M2 units leaking 341 pA each under the off DEGEN),
the supply bench's copy check with M8, M4 or both left out and with M4's bulk or M8's drain moved, the budget
bench's choice of M6 as the sink, and the gate bench against the project's own figures (558.71 um2 for the
product's extractor, 651.80 um2 for the core monitor).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - id
     - failing case
     - severity
     - fix
     - status
   * - R21
     - The product's extractor copies the DUT's Vsg open loop at a current that its own reference sets, while
       the sensor closes M1, M2, M5 and M6 head to tail, and nothing in the project compares the two.
     - medium
     - Build the sensor's loop as a candidate with sizes that land on the criterion, compare it on the same
       benches, and follow it unless it misses a binding row that the copy meets.
     - Built as ``SensorLoopExtractor``, candidates ``core_loop`` and ``always_on_loop``. The loop misses
       aging_gain (1.23 to 1.65) and vth_error (up to 77.2 mV) where the copy meets both (supply-range run),
       so the product keeps the copy (monitor study, the reference sensor's loop).
   * - K1
     - ``nbias`` is the gate of the loop's M5 and M6 and also biases the follower and the line, and the loop
       current rises with the DUT's shift (867 to 1148 nA at tt 27 C over 50 mV), so the delay falls from
       144.2 to 110.0 ns, delay_monotonic is 0 and delay_line_sensitivity reaches 0.84 mV/mV.
     - high
     - Bias the follower and the line from a reference that does not depend on the DUT, and run vcdl and supply
       in the comparison.
     - Open for the candidate, whose extractor rows decide the choice. The study run gives the candidates'
       vcdl and supply figures, and the study names the cause.
   * - K2
     - At the plan's 1:4 density every step of the aging sweep at every corner and supply lies outside 0.9 to
       1.1 (1.23 to 1.57 on the core, 1.29 to 1.65 always-on). In the reviewer's runs at 1.2 V the gain came
       to 1.10 to 1.18 at 1:16, 1.02 to 1.07 at 1:64 and 0.98 to 1.04 at 1:256, so the gain miss is the
       ratio's, not the topology's.
     - high
     - Say that 1:4 cannot meet aging_gain, and compare at 1:64 or more.
     - The candidates keep the plan's 1:4, and the study and the README give vth_error as the row that no
       ratio meets (K3), with the reviewer's figures for the other ratios.
   * - K3
     - vth_error reaches 77.2 mV at ff 125 C and 1.26 V and -52.5 mV at ss -40 C and 1.14 V on the core, with
       the DUT current at -47 % to +160 % of the criterion. At 1.2 V the errors spanned -39.1 to +26.3 mV at
       1:64 and -42.7 to +14.9 mV at 1:256, wider than the 40 mV window, so no k centres them, and DEGEN of
       pfet_01v8 or of other lengths did worse.
     - high
     - Record the loop as missing vth_error at every sizing tried.
     - Recorded in the study, with the three sizings tried here before the reviewer's.
   * - K4
     - The loop's measure current is 22.21 uA on the core and 21.70 uA always-on at ff 125 C and 1.26 V with a
       50 mV shift, past 20 uA, and its 40-sample sigma is 8.27 mV at ss -40 C and 1.14 V, past 8 mV, against
       5.47 mV at tt 27 C, so its small gate area is paid for at the cold corner.
     - medium
     - Run supply and mismatch at the supply limits and at ss -40 C in the comparison.
     - Open. The comparison runs supply at 1.2 V and mismatch at tt 27 C, as the issue lists them, and the
       study cites these figures as the reviewer's.
   * - K5
     - The benches' checks miss three broken loops. With DEGEN's gate on ``meas`` the M2 branch carries nothing
       while SU_INJECT holds the DUT at 24.8 uA, so the zero-current check passes and extract prints a 322 mV
       error as a figure. Three M2 units in place of four pass the supply bench's copy check and err by only
       9.8 mV at tt 27 C. M4 with its gate on ``vout`` passes the copy check, and only vth_error catches it
       (48.5 mV).
     - low
     - Judge M5's current and the start node, count M2's units against the configuration, and check that the
       returning copies' gates are at vss.
     - Open, listed misses of the checks. ``tests/test_blocks.py`` now holds the loops' pfet_01v8 at 0.25 um
       or more but the DUT and M2's units, which sit under DEGEN, and checks that DEGEN cuts them.



Review of the extractor's floorplan
-----------------------------------

The extractor's floorplan was given, before it was drawn, to a reviewer who had no part in it, with the plan,
the specification and the generated netlists: the folding of the large devices into fingers, the dummies and
their nets, the matched groups in the primitive library's orders, the three tiers, the wells and the routing.
It ran the project's benches on copies of the core and always-on netlists folded and with dummies as the plan
gave them, and short decks of its own, with one thread a run and seed 1 (runs 1 to 13, not kept), and it
worked the placement by reading. The offset that a placement would give is reasoned only, because the kit's
models carry no gradient, no diffusion-length term and no well-edge term. The design review's R28, on the benches
that find the copies, is met in the same change.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - id
     - failing case
     - severity
     - fix
     - status
   * - R28
     - The supply bench required four copies, so a netlist with each copy in four fingers gave sixteen and
       stopped it, and the copies' dummies would count as copies carrying vout back.
     - medium
     - Group the devices found by their four nets, leave out a device whose drain is its source, and compare
       each group's summed width with two copies.
     - Fixed (``tests/test_copy_groups.py``: the folded netlist with dummies passes, the m5_missing and
       half-width M5 netlists fail naming the group's nets and fingers). The budget bench sums the fingers of
       the folded sink the same way (``tests/test_sensor_loop.py``).
   * - F1
     - The pair that sets Vout is M2 with M5 against M3 with M4, not M2 against M5, which share all four nets.
       Vout moves 0.95 to 0.96 mV per mV of offset between the two groups, and the floorplan puts them in two
       tiers, two wells and two facings (drawn: the feeding row at x 40.75 to 47.44 um facing down, the
       returning row at 35.53 to 42.22 um facing up, on either side of the bar).
     - high
     - One row of the sixteen fingers in one facing, or both rows in one tier side by side, with equal
       distances to their well edges.
     - Fixed. Both rows face up in the third tier, the feeding row in an N-well on vdd at x 36.08 to 42.77 um
       and the returning row in the N-well on vout beside it at 45.62 to 52.31 um, each 0.79 um inside its
       well, and the extractor checks the sixteen fingers as one group as well
       (``tests/test_stack.py``).
   * - F2
     - Q3 stands alone between the two halves of Q4, with no dummy at its sides or at the inner ends of the
       halves. Vout moves 2.9 to 3.1 mV per mV of Q3's offset.
     - medium
     - Dummies on both sides of Q3 and at the inner ends.
     - Fixed. Q3 sits between two dummies and each half of Q4 has a dummy at both ends, each 0.5 um long, the
       length to which the dummies were shortened so that the row stays within the cell's width.
   * - F3
     - M6 copies Q3 into the DUT from two tiers away. Vout moves 0.8 to 1.1 mV per mV of M6's offset.
     - medium
     - Place M6 beside Q3.
     - Open. M6 lies in the third tier, its chain at x 17.49 to 26.10 um against Q3's at 23.86 to 30.02 um,
       about 18 um above it; beside Q3 the PTAT row leaves no room in the width.
   * - F4
     - The 1:2 order treats P1 and P2 as one output, though P1 moves Vout 1.2 to 1.3 mV per mV and P2 under
       0.1 mV, and the plan's dummy on s2 contradicts the drawn end column, which is g with every source on the
       left.
     - medium
     - Split P0 and P1 into two fingers each, P1 P0 P2 P0 P1, and take the dummies' nets from the drawn ends.
     - The dummies take the drawn end columns (s1 and g), and LVS passes. The split is open, since it needs
       the mirror's row wider.
   * - F5
     - Folding alone moves the figures, the dummies by under 0.001 mV: at ss -40 C and 1.14 V the worst error
       goes from -12.80 to -14.61 mV (core) and -13.09 to -14.75 mV (always-on), at tt 27 C from -3.59 to
       -4.71 mV, mostly because M6C's narrower fingers lower its source from 56.8 to 52.3 mV and the DUT current
       from 663 to 644 nA at ss -40 C.
     - medium
     - Emit the folded devices in the schematic, then run the study again and rebalance the sink.
     - The schematic carries the folded devices, so signoff judges the rows on them. The folded-supply-range
       run gives a worst error of 14.45 mV (core) and 15.09 mV (always-on) at ss -40 C and 1.14 V, within the
       row; the study's other runs predate the folding, and the sink is not rebalanced (open).
   * - F6
     - The budget bench stops on the folded netlist (one sink expected on the DUT's drain, five fingers found),
       and the gate bench counts the dummies (558.71 becomes 592.76 um2).
     - medium
     - Sum the sink's fingers; state the dummies in the gate count.
     - Fixed for the budget bench (see R28). The gate bench's hand count in ``tests/test_sensor_loop.py`` now
       lists the dummies (589.76 um2 on the core with the dummies as drawn).
   * - F7
     - The dummies as planned carry at most 2e-20 A and add at most 1 pA of supply current in all seven states
       at tt 27 C, ss -40 C and ff 125 C. A dummy's free end tied to a rail instead gives -25.1 mV of error
       (M3 and M4), +99 to +296 mV (PTAT pair) or 5.40 nA of stress current (mirror).
     - low
     - Keep drain and source on one net in every dummy.
     - Held: every dummy of the drawn cell has drain and source on the column that it shares.
   * - F8
     - The start-up net st runs through all three tiers. At ff -40 C and 1.14 V settling takes 2.9 us with no
       added capacitance on st, 4.0 us with 50 fF and 8.8 us with 400 fF, and with 600 fF Vout ends 43 mV short.
     - low
     - Keep off_st and su_inject beside su_sense and st under 50 fF.
     - Open. off_st shares su_sense's diffusion in the third tier, and su_inject and su_load sit in the
       second, so st crosses the bar; its capacitance on the extracted monitor is judged with the whole
       monitor's layout.
   * - F9
     - The plan misstates the stress path: MS passes stress_b to dut_gate, which toggles for the chip's life,
       and dut_drain is the highest-impedance node in measure mode.
     - low
     - Route dut_drain like vout, away from pulse and delayed.
     - Partly met. The top routes dut_drain without a keep-out of its own. In the core top it stays at least
       1.8 um from delayed's metal and 20 um from pulse's, and it crosses meas and meas_b, which hold still
       through a measurement. These distances were read from the router's wires of one build by a script
       that was not kept. vout stays at least 4.1 um from every digital net.

Review of the monitor assembly
------------------------------

The plan of the monitor's top was given, before the top was routed, to a reviewer who had no part in it, with
the built block layouts, the generator and the architecture's sections on the assembly, the pins, the modes and
the sign-off. The plan covered the floorplan, the via stacks over the blocks' ports, the straps, the router on
met3 and met2, vout's keep-out, the pins and the generator's own checks. The reviewer:

- ran KLayout scripts on the block GDS: a search for stack places on every port, a scan for met2 near the
  edges that face the channel, and a connectivity pass over li to met3 of both tops;
- ran the kit's KLayout deck and Magic's full DRC on two early tops, and the KLayout deck on three fault tops;
- ran dry runs of the fault patches and a stand-in for the follower_wire fault;
- ran no LVS, extraction or bench.

Its report was read against the builds of the same hour before the findings were taken. It found the pin
order, the area (2767 um2) and vout's spacing from every digital net sound on those builds. R29, from the
plan's review, is met in the same change.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R29
     - The follower_wire fault's patch replaced the follower with a block that had no layout, so a top drawn
       from the monitor's parts fails to build, and a top drawn from the dataclass's fields would keep the
       whole follower.
     - medium
     - The top is drawn from ``Monitor.parts()``. The patch gives its replacement block (the sink and its
       cut-offs) a layout of its own.
     - ``tests/test_fault_layouts.py`` applies every fault patch of ``signoff/nbti_monitor.toml`` to a copy
       and builds what its fault's build draws, both tops among them. The earlier patch, kept as
       ``tests/cases/follower_wire_without_layout.patch``, must fail and name the part. The fault list of the
       whole-monitor sign-off run holds follower_wire.
   * - A1
     - The follower_wire fault could not be built. Its patch no longer applied to ``monitor.py``, and its
       block had no layout. With a stand-in layout, vout also reached the line's rail, and the keep-out round
       the long vout route cut the extractor's left-hand pins off ("meas_b: no path").
     - high
     - Regenerate the patch and give the block a layout. Route vout first between the extractor, the follower
       and the pin, and route a further end of vout last. Give the keep-out to vout itself, so that other nets
       stay out of it and vout may pass.
     - Done as proposed. ``tests/test_fault_layouts.py`` builds the patched tops. The fault is caught by the
       sign-off run on both variants.
   * - A2
     - The channel between the rows has no spare room for crossings. Both facing blocks have long met2 bars
       near that edge (the delay line at local y 8.04 to 8.21, the extractor at 0.68 to 1.31). So no net leaves
       the line northwards between top x 3.5 and 43.8, and none enters the extractor from below between x 2.2
       and 31. All seven crossings of the vss strap are met2 bridges between x 49 and 65, and rail climbs the
       left margin.
     - medium
     - Widen the channel to about 3 um (about 2900 um2), or keep a 1 um band free of met2 along the blocks'
       facing edges.
     - Open. The strap is 2.14 um as built, and the crossings fit. A block change that moves those bars can
       leave a net unroutable, and then the build names it.
   * - A3
     - A vdd strap over the delay line's top bar would join vdd to rail. That bar, from local x 0.775 to 40.855,
       is the n-tap ring of the stages' well, on rail. The line's vdd is only at x 42.485 to 47.525.
     - low
     - Place strap stacks only on the met1 under the block's own label of the net.
     - As built: each strap's stacks are searched on the metal under the block's label of that net, mapped
       through the call. ``check_nets`` and the top's LVS would find such a short.
   * - A4
     - Some ports had no stack place, or only one small window. On the follower, four met2 jumpers of other
       nets crossed the vout bar, 0.47 um apart, where a pad needs 0.65 um. The extractor's dut_gate has one
       window of 0.14 by 0.14 um, and meas one of 0.48 by 0.08 um.
     - low
     - Add a block-level test that every port keeps a place under the top's stack rules.
     - The follower draws its native pair on two diffusions, so that vout runs on channel met2. A stack may
       also stand beside the end of a port's met1, joined to it by a stub. Open: no block-level test of the
       places; a port without one fails the top's build and names the port.
   * - A5
     - An early build had m1.2 errors at a follower stack in both variants. The met1 patch on nbias rose 0.005 um
       above the bar and stood 0.08 um from a riser of the same net. The plan checked a patch only against other
       nets' met1.
     - low
     - Check each pad merged with the net's own metal before taking its place.
     - ``boxwell.layout.assembly._clean`` refuses a place whose pads leave a notch or a neck in the net's metal
       (``tests/test_assembly.py``). The drc of both tops passes in the sign-off runs.
   * - A6
     - signoff reads labels from the top cell alone, so the blocks' labels never reach Magic. Under a layout
       fault, a bench can probe only the top's own labels of the inter-block nets. The area row's reason in
       ``signoff/pending`` was out of date.
     - low
     - Name the inter-block nets from the calls' nets, so that a fault that removes a net writes no label for
       it. Mend the pending row.
     - As built: the top labels each inter-block net on met3 from the nets of its stacks. The area row has
       left ``signoff/pending``, since the outline meets it.
   * - A7
     - The architecture gives vout met2, and the plan runs it on met3: about 6 um between the blocks and a 9 um
       rise to its pin.
     - low
     - Make one of the two texts match the other.
     - The blocks' met2 leaves vout no room, so it runs on met3, where no other net comes within 1 um. The
       layout reference states this, and the difference from the architecture stays recorded here.
   * - A8
     - Found by the resistance run of the monitor study, not by the reviewer. With wire resistance, the core's
       worst error at tt 27 C moves by 1.09 mV and its delay by 3.4 %, past the 1 mV and 1 % that call for
       resistance in the sign-off. The DUT's current falls by about 5 %, since the blocks' vdd and vss sit up
       to 0.75 mV from the pins, and the DUT's source reaches vdd through 2.97 kOhm of li.
     - medium
     - Give the extractor's supply columns and rings metal where the currents run, until resistance moves
       every figure by less than 1 mV and 1 %, or make the sign-off extract resistance.
     - Done as proposed. Every supply column that ends on a ring side or bar with met1 carries a met1 strip,
       the rail's ring has met1 on all four sides, and the DUT's and the PTAT triode's sources hold two
       columns of contacts. Resistance then moves the error by at most 0.196 mV on the core and 0.296 mV
       always-on, the aging gain by at most 0.0010, the line sensitivity by at most 0.0002 mV/mV and the
       delay by at most 0.77 %, at tt 27 C, ss -40 C and ff 125 C (capacitance and resistance runs, monitor
       study, resistance). The sign-off still extracts capacitance alone, since the benches take minutes a
       corner with resistance, and the configuration gives that reason.
   * - A9
     - Found by the coupling runs of the monitor study, not by the reviewer. Extraction raises the delay line
       sensitivity at ss -40 C from 0.072 to 0.198 mV/mV on the core and from 0.041 to 0.133 always-on. The
       taps' 27 fF and the 9.4 fF on ``delayed`` carry most of it. Each tap rises on a load current that
       follows vdd through nbias, and out_nor raises ``delayed`` only once ``shifted`` has fallen below about
       vdd - \|Vtp\|, near threshold at ss -40 C and 1.14 V.
     - medium
     - Shorten the taps and the route of ``delayed`` until the figure is at most the layout's 0.1 mV/mV at
       every corner, or change the circuit after a review of its own.
     - Partly mended. Taps 1 to 7 are drawn by hand and ``delayed`` is routed right after vout with 0.4 um
       of room. With the supply metal the figure at ss -40 C is 0.172 on the core and 0.113 always-on
       (capacitance run; each attempt in the coupling runs). It stays open there, a listed miss of
       ``tests/test_line_target.py``, since the rest lies in the circuit (D1, D3).

Review of the plan for the delay line's output stage
----------------------------------------------------

The extracted delay line sensitivity at ss -40 C is 0.198 mV/mV on the core and 0.133 mV/mV always-on, against
the layout target of 0.1 that the architecture sets below the specification's 0.4 (monitor study, the delay
line's supply coupling). A plan to widen out_nor's pfets from 1 to 4 um at L = 0.25 um, with shorter tap routes
and a short route for ``delayed``, was given to a reviewer who had no part in the design, with the line's and
the logic's generators, the architecture, this review and the limits. The reviewer:

- built the netlists and simulated the core monitor's schematic in ngspice at ss -40 C, tt 27 C and ff 125 C,
  one process at a time, with fixed capacitors on ``delayed`` (9.4 fF), ``shifted`` (3.1 fF), ``armed_b``
  (2.8 fF) and each tap (3.4 fF) standing for the extraction, the delay bench's stimulus and the coupling
  bench's stage crossings;
- checked this stand-in against the extraction: 0.190 against 0.198 mV/mV at ss -40 C, and 0.036 against
  0.004 at ff 125 C, so its ff 125 C figures were only compared with each other;
- read, and did not simulate, the layout generator, the leakage (from the R4 table), mismatch, the always-on
  monitor, a buffered output and the entry into measure mode.

The wider pfets were not built, after D1 and D2. The scratch decks were not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - id
     - finding
     - severity
     - recommendation
     - status
   * - D1
     - The wider pfets do not remove the output's pull from the supply. At ss -40 C with ``delayed`` loaded as
       extracted, W = 4 um takes shifted to delayed from 4.73 to 3.55 ns at 1.14 V and from 2.55 to 1.99 ns at
       1.26 V, and the line figure from 0.190 to 0.162 mV/mV, not under 0.1. The NOR's series pfets conduct
       only once ``shifted`` has fallen below about vdd - \|Vtp\|, so most of the segment is the slow tail of
       ``shifted`` through shift_n, and that point moves with vdd whatever the width.
     - high
     - Make ``shifted`` fall fast through the NOR's switching point, or make that point independent of vdd,
       and show it on the stage-by-stage bench before the plan claims a figure.
     - Open. The circuit is unchanged.
   * - D2
     - With the short routes in the stand-in (``delayed`` 1.5 fF, taps 1.7 fF), the change over the supply is
       -2.375 ns at W = 1 um and -2.378 ns at 4 um, 0.106 mV/mV for both, with no margin under 0.1.
     - medium
     - Judge layout and circuit apart on the extracted netlist, and plan for more margin than the layout gives.
     - Layout attempts on the extracted monitors are recorded in the coupling runs (monitor study).
   * - D3
     - out_nor's pfet on ``shifted`` is under DC stress for the monitor's life. Outside measure mode
       off_shifted holds ``shifted`` at vss with the pfet's source at vdd, so it sees Vsg = 1.2 V, more than
       the DUT. A 50 mV \|Vth\| shift on it (alter of its delvto) lengthens the delay at ss -40 C and 1.14 V by
       1.23 ns, which reads as 6.6 mV of further DUT aging, and raises the line figure from 0.190 to 0.231.
       The supply bench checks the stressing Vsg of pfet_01v8_lvt devices alone, so nothing catches it.
     - high
     - Hold ``shifted`` at vdd outside measure mode (a pull-up on meas in place of off_shifted; ``delayed``
       stays low through ``armed_b``), and add every pfet on the timed path to the supply bench's check.
     - Open. Not built in this change.
   * - D4
     - No least low time of the pulse is stated. After the pulse falls, ``shifted`` recovers only through
       shift_load (W = 0.42, L = 1 um). At ss -40 C and 1.14 V, with the pulse low for 50 ns between two
       pulses, ``delayed`` rises to 0.82 V at once on the next edge; 70 ns low is clean. ``shifted`` reaches
       0.9 vdd 75.7 ns after the pulse falls.
     - medium
     - State a least low time from a bench at the slow corner and both supplies, and add a two-pulse case
       to the delay bench, or reset ``shifted`` with the pulse.
     - Open. The monitor study states under its pin table (blocks) that the pulse must stay low between
       readings until the ramps and ``shifted`` have reset, and gives no least low time.
   * - D5
     - The plan quoted 0.1 mV/mV as the limit. The specification's row is 0.4, and 0.1 is the
       architecture's target for the layout.
     - low
     - Quote both.
     - Done in the monitor study.
   * - D6
     - The layout generator would not fit a single 4 um pfet in the vdd row, whose band height is set by the
       rail row's 2 um devices (read only).
     - medium
     - Draw two fingers of 2 um, or count the vdd row in the band height.
     - Not needed, since the width was not changed.
   * - D7
     - A wider gate loads ``shifted``: tap8 to shifted grows from 7.29 to 7.68 ns at ss -40 C and 1.14 V.
     - low
     - No action on the figure.
     - Not needed.
   * - D8
     - If the pulse is high when measure mode is entered, ``delayed`` rises at once, since ``armed_b`` falls
       while ``shifted`` is still held at vss (read only). No bench enters measure mode with the pulse high.
     - low
     - State that the pulse must be low on entry, or reset ``shifted`` as in D3.
     - Open. The monitor study states under its pin table (blocks) that the pulse must be low on entry.

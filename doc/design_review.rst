LDO150 design review
====================

LDO150 was checked six times against the specification and the locked
limits: twice on the plan before design work, once on the first cut, once
on the changed core of LDO150 architecture, section 3, once on the landed
design and once on the plan's changes after the specification. Each finding below is
a failing case with its severity, the fix taken (or the reason for none) and
the test or run that covers it. "Pending" means that the run exists and its
row is listed in signoff/pending as unmet, or that the part is not built
yet.

1. First review
---------------

The findings of the first reading of the plan are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Self-test trips at 1.40 and 1.60 V reject good parts: a part at the
       regulation limit that undershoots 60 mV sits 2.5 mV above the low trip.
     - high
     - Window from the limits: trips at 1.333 V (sense_lo, 15/20 of vout) and
       1.667 V (sense_hi, 12/20), both against the 5/6 ladder tap (1.000 V).
     - system bench, every corner (rows function_typical and function). The
       seeded system run at ss -40 C (``make seeded``, ten samples, outside
       CI) was run on the first cut and passed 8 of 10. It is recorded in
       the datasheet, section 5.
   * - F2
     - A sink mirrored from the constant-gm current varies from 5.5 to 17 mA
       over corners.
     - high
     - Sink is a poly resistor switched onto vout, its edges slewed.
     - system bench prints the sink current at every corner (project row
       selftest_sink, 9.9 mA within 15%).
   * - F3
     - With the bias dead or the sink open the comparators stay low and the
       part passes.
     - high
     - check step (both comparators must trip) and load_hi (the sink must
       reach the pass device).
     - Planted start-up fault (startup row). seq_bench cases dead_cmp_lo,
       dead_cmp_hi, dead_bias and dead_sink (row sequencer_bench), each run
       and expecting pass = 0.
   * - F4
     - The Cf loop closed inside the drawn leaf, so no probe could break it
       on the extracted netlist.
     - high
     - Cf's top plate is the pin cf_top of ldo_core, which ldo_top joins to
       vout. ldo_loop brings both breaks out, and the fast-loop break at
       cf_top cuts every capacitive path into the gate drive.
     - stability bench on ldo_loop at both breaks, on the extracted core.
       LVS of the drawn core with cf_top a pin of its own.
   * - F5
     - At 10 mA, ff -40 C, the Cf loop crosses near the current amplifier's
       poles.
     - high
     - Not taken as planned, because a bias taken from the sense device
       formed a positive loop through Rf (design notes, section 4). The
       current amplifier runs on a fixed 30 and 40 uA, and its gain falls
       with load instead. Two 1:1000 sense devices turn on a shunt across
       Rf, which falls from 40 kohm at 0.1 mA to about 4 kohm at 10 mA, so
       the crossover stays below the poles without Cf3. The DC error of the
       current amplifier is taken up by the error amplifier's DC servo.
     - stability bench, rows pm_cf (0.1 and 10 mA) and pm_cf_mid (0.3, 1
       and 3 mA), every corner. offset bench, row mismatch.
   * - F6
     - A pass device sized at ss 85 C falls out of regulation at 10 mA, 1.70 V,
       cold.
     - high
     - Pass device sized at ss -40 C (800/0.18 um, 10 mA at 0.2 V drop with
       the gate at 0.43 V).
     - dc bench, row regulation, ss -40 C at 1.70 V. The core's dropout row
       on the extracted core at ss -40 C and ss 85 C.
   * - F7
     - The high comparator at 1.20 V common mode has no headroom at ss -40 C.
     - high
     - Both comparators work near 1.0 V; check switches use LVT devices.
     - system bench at ss -40 C and at the crossings. window_block bench,
       rows comparator_trip_lo and comparator_trip_hi, every corner.
   * - F8
     - A 12 uA ladder on vref drops vout 15 mV for each kohm of source
       impedance.
     - medium
     - Ladder of six units, 600 kohm or more, gated by test_en. Benches drive
       vref through 1 kohm.
     - system bench with vref through 1 kohm.
   * - F9
     - A second start during a test clears the fail flag; a held start clears
       it every clock.
     - medium
     - start synchronised, taken on its rising edge only, ignored while a
       test runs; the flag is cleared only on entering arm.
     - seq_bench cases restart_clean, restart_after_excursion,
       restart_after_dead_cmp, start_held, start_through_reset,
       rerun_after_fail and reset_mid_test (rows sequencer_bench and
       sequencer_reset), and the planted fault logic_flag, which clears the
       flag on every clock and fails sequencer_bench.
   * - F10
     - About 100 ngspice runs must fit CI's time.
     - medium
     - System run near 18 us, the 1 ms ramp only in startup, faults aimed at
       short benches.
     - The CI log's run time, quoted in the README.

2. Second review
----------------

The findings of the second reading of the plan are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 40 ns dip below the low trip, or ringing near 60 MHz, falls between
       two 20 MHz samples, so a part with a weak Cf path passes.
     - high
     - Each comparator output sets an asynchronous capture flop, cleared
       through arm, check and the first 8 cycles of quiet, whose output is
       synchronised as well as the level.
     - Planted fault cf_weak (Cf typed as a 5 um square, about eleven times
       too small for the present 16.6 um one) fails the undershoot row; the
       changed core still passes the self-test with it (design notes,
       section 25). The 40 ns excursion is
       run by the sequencer_glitch bench (row sequencer_glitch_fail), and
       20 ns excursions between two clock edges by the seq_bench cases
       quiet_high_short and release_low_short (row sequencer_bench).
   * - R2
     - load_hi is never required to be low, so a 4 mA VCO load or a stuck
       load_hi hides a dead sink.
     - high
     - The test fails if load_hi is high at the end of quiet. The VCO must be
       off during the self-test (datasheet, section 5).
     - seq_bench case load_hi_stuck (row sequencer_bench), which expects
       pass = 0.
   * - R3
     - The 100 pF bank inside ldo_loop and a second bank in each bench would
       simulate 200 pF.
     - high
     - cout_mim is placed once, inside ldo_loop. Benches add only the load
       current.
     - cout bench, project row output_capacitance (95 to 115 pF at tt).
   * - R4
     - Stability between 0.1 and 10 mA is never checked.
     - medium
     - Both breaks are also run at 0.3, 1 and 3 mA.
     - stability_mid bench, project rows pm_outer_mid and pm_cf_mid, every
       corner.
   * - R5
     - A slow sink edge makes the step too gentle to expose a bad part.
     - medium
     - The sink current's 10 to 90% edges must lie within 80 to 130 ns at
       every corner, on both edges (the lower bound was 70 ns until D4).
     - system bench, project rows selftest_sink_rise and selftest_sink_fall.

3. Review of the first cut
--------------------------

The first cut (every block as first-cut transistors, the sequencer in
co-simulation, a bench for every row) was read through, run from a clean
clone through CI, probed by two runs on a scratch copy of the circuit that
changed one thing at a time, and run through benches kept outside the
project. The findings that needed work are listed below. The first-cut
figures in this table are schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The fast loop could not carry the step. The gate carried 6.4 pF, 5 pF
       of it Cf3, and the step dragged the gate about 250 mV through it, so
       the undershoot was 176 mV at tt and 211 mV at ss 85 C. Cf3 held the
       10 mA Cf-loop crossover below the current amplifier's poles. Without
       Cf3 the dip fell to 39 to 60 mV, but pm_cf at 10 mA was -29 to -67
       degrees, and no fixed-bias setting of the core met both rows.
     - high
     - The current amplifier's gain falls with load (a shunt across Rf
       driven from two sense devices), Cf3 is removed and the fast-loop
       break sits at Cf's top plate (LDO150 architecture, section 3). The
       class-AB gate drive of that section was built and removed, because
       it made the step worse (design notes, section 10).
     - load_step bench, rows undershoot and settling. stability bench, rows
       pm_outer and pm_cf. stability_mid bench, rows pm_outer_mid and
       pm_cf_mid. Every corner.
   * - C2
     - At 0.1 mA the Cf-break margin was read with the outer loop opened for
       AC, while both loops cross near 2 to 3 MHz (2.84 and 2.17 MHz at tt).
       The 95 degrees printed there belonged to a loop that never runs
       alone, and the closed system's damping was nearer the outer loop's
       28 degrees.
     - high
     - Both breaks are kept. The damping bench adds a check that needs no
       break (output impedance peaking with both loops closed) at 0.1,
       0.3, 1, 3 and 10 mA.
     - damping bench, its project row, every corner.
   * - C3
     - The release was never judged. The tt load-step plot showed 1.72 V
       (220 mV over) with ringing on the 10 to 0.1 mA edge, while the
       self-test window assumes at most 60 mV of overshoot.
     - high
     - A project row, overshoot, holds the overshoot on release to at most
       60 mV.
     - load_step bench, row overshoot, every corner. The row is over its
       limit at the hot corners in the schematic runs (design notes,
       section 16).
   * - C4
     - A class-A pull-up on the pass gate turns periodic load ripple into a
       shift of the mean output, because the gate is pulled down hard and
       pulled up slowly. The ring VCO that LDO150 supplies draws a periodic
       current.
     - high
     - Not taken as planned. A class-AB pull-up coupled from n1 was built
       and removed (design notes, section 10), so the pull-up is still the
       40 uA cascoded sources and the error amplifier. The rectification is
       judged instead by the ripple bench, a periodic load over the VCO's
       frequencies with the mean output held to the regulation window.
     - ripple bench, its project row, every corner.
   * - C5
     - The start-up's kick node reached only 10 to 29 mV on ramps of 100 ms
       or slower, so the reference started from leakage. The start-up
       bench's ideal 0.1 mA load drove vout to -0.5 V while the regulator
       was off.
     - medium
     - Static start-up: an inverter watching nbias, which does not depend on
       the ramp rate. The start-up bench is loaded by a high_po resistor
       (0.1 mA at 1.50 V, no current at 0 V) and has a 100 ms ramp.
     - startup bench, row startup (1 us, 1 ms and 100 ms ramps). bias
       bench, row bias_spread, after 1 us and 100 ms ramps and a dead
       start.
   * - C6
     - The comparator outputs entered the co-simulation bridges with no
       load, while the sequencer's outputs saw 200 ohm and 20 fF.
     - medium
     - Each comparator output drives 200 ohm of wire into its capture flop's
       clock and a synchroniser's input (23.8 fF in all).
     - system bench, rows function_typical and function. window_block bench
       with the same load.
   * - C7
     - Two files under build/ were committed with this machine's kit path,
       and the block runner had that path as its default. The runner also
       rebuilt the kit's model header by hand beside ``signoff sim``.
     - medium
     - The build/ files and the block runner are removed. Block benches are
       benches of the main configuration, and the crossings run through
       ``signoff sim`` on a configuration of the project's own.
     - CI (``make test``). The crossings record of ``make crossings``.
   * - C8
     - The sink current and its edges were read from the supply current,
       which includes the loop's own response.
     - medium
     - The system bench reads the sink on its own branch (the switch
       current less the substrate PNP collectors). The sink_block bench
       judges the sink alone with vout held.
     - system bench, rows selftest_sink, selftest_sink_rise and
       selftest_sink_fall. sink_block bench, rows sink_block_step,
       sink_block_rise and sink_block_fall.
   * - C9
     - Stale or false statements: a weak Cf "a hundred times" too small, the
       seeded run called not run, load_hi at "about 3 mA" (it trips at 0.6
       to 1.4 mA), the review table saying that people did the work, a
       citation of the plan by file name, and pending figures that differed
       from the run.
     - low
     - Corrected in this document (F1, F4 to F7, R1, R5 and the opening
       text) and in the design notes, which now cover the changed core. The
       datasheet is outside this correction and still carries the first-cut
       figures and the 3 mA load_hi threshold.
     - Reading of this document and the design notes.
   * - C10
     - ``make plots`` needs matplotlib, which ``.ci/run`` did not install,
       and ten decks lacked the ruled banner.
     - low
     - ``.ci/run`` installs matplotlib into its venv. Every deck in
       benches/ carries the banner.
     - ``.ci/run`` on a fresh clone, then ``make plots``.

4. Review of the changed core
-----------------------------

The change of LDO150 architecture, section 3 (gain falling with load, Cf3
removed, class-AB gate drive, fast-loop break where every capacitive path
leaves vout) was read against the specification, the locked limits and the
plan. Each finding was checked against the plan and the figures of the
probe runs on the first cut, and is listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The new DC currents into the gate were not in the mismatch budget. A
       DC current error at the gate moves vout by 1.25/gm_ea (3.6 mV per
       uA). With three matched pairs a path near cut-off, each off by about
       25% at -40 C, 2 uA of rest current a path adds 4.4 mV, and a 1 um2
       Mf1/Mf2 pair adds 3.6 to 14 mV against 1.9 mV budgeted. The probe's
       best point sat 34 to 51 mV high at 0.1 mA.
     - high
     - The budget is met neither by sub-uA rest currents nor by AC coupling.
       The class-AB paths are removed, and the error amplifier carries a
       slow DC servo whose DC transconductance is about a hundred times
       gm_ea, so the DC current mismatch at the gate no longer sets the
       output offset (design notes, section 15).
     - offset bench, row mismatch (30 samples, ss -40 C, 1.70 V).
       ``make seeded``.
   * - D2
     - A pull-down path whose PMOS sensing device has its gate held to vout
       by its capacitor sees vin ripple across its Vsg and injects it into
       the gate. At 1 uA of rest current and -40 C that is 25 to 36 uS, for a
       PSRR of 18 to 21 dB at 100 kHz against 20 dB, and of 18 dB at 1 kHz
       against 40 dB with a bias corner below 1 kHz.
     - high
     - The drive paths are removed, so no vin-referenced device on the gate
       has its own gate held to vout. The servo's output devices have their
       gates held to vin by 5 pF.
     - psrr bench, rows psrr_1k and psrr_100k, every corner.
   * - D3
     - At 10 mA, ss -40 C and 1.70 V the pass device is in triode (gm/gds
       0.5 to 0.7), while a sense device with its drain on a diode stays
       saturated and reports 1.5 to 1.8 times the pass current. The
       scheduled gain then falls further and the fast loop may lose its
       crossover. The outer crossover also moves five times with load.
     - high
     - The schedule's two sense devices have their drains held near vout by
       an LVT PMOS cascode whose gate sits one Vsg below vout, so they
       follow the pass device into triode. Rsh caps the shunt, which limits
       the rise of the outer crossover as Rf falls.
     - stability bench, rows pm_outer and pm_cf at ss -40 C, 10 mA.
       damping bench at the same point. Rows pm_outer_mid and pm_cf_mid,
       so both breaks are judged at five loads.
   * - D4
     - The self-test window's 25 mV margin assumes the undershoot row's
       100 ns ramp, but the sink's edge rows allowed 70 ns (10 to 90%). A
       faster edge deepens the dip by 1.2 to 1.4 times, so a good part can
       reach 1.329 V, under the 1.333 V trip.
     - medium
     - Sink edges 80 to 130 ns (10 to 90%), never faster than the row's
       100 ns ramp.
     - system bench, project rows selftest_sink_rise and
       selftest_sink_fall. sink_block bench, rows sink_block_rise and
       sink_block_fall.

5. Review of the landed design
------------------------------

The landed design (every locked row met, the core drawn) was read through
its netlists, layout script, benches and notes, run from a clean clone
through CI, and its waveforms read at single-bench runs: the 100 ns step
and release at ss 1.70 V 85 C, and a step with faster edges at ss 1.70 V
-40 C with the gate, ca_in and n1 saved. Each finding below gives the
figure of the landed design; the figures after the fix come from
``signoff run signoff/ldo.toml`` with the extracted core (design notes,
sections 37 to 43).

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The closed-loop sensitivity peaked at 4.5 to 7.6 dB between 30 and
       90 MHz at 0.3 to 3 mA at every corner (17 of 25 points over
       4.127 dB), while the Tian phase margins read 47 degrees or more; at
       ss 1.70 V 85 C the step rang at about 50 MHz.
     - high
     - The peak is the product of the two loops' sensitivities, each
       moderate (design notes, section 37). The input stage's pole pair was
       moved up: Mf1 at 45 uA, Cf 0.39 pF, Rf 61 kohm (section 38). Peak
       1.15 to 4.04 dB over 25 points; the 3 dB target is missed at 9.
     - damping row, five loads, five corners, and the project's rows
       pm_cf_mid and cf_crossover_mid.
   * - E2
     - The release overshot 71 to 76 mV at the hot corners, the gate pulled
       up by the error amplifier's 20 uA alone.
     - high
     - A release path from cf_top: a common-source stage with gain ahead of
       a degenerated LVT pull-up (design notes, section 39). Overshoot 36.5
       to 58.1 mV.
     - overshoot row, five corners; fault release_weak (its coupling
       capacitor ten times small, 81.1 mV).
   * - E3
     - The schedule's shunt has its source on ca_in; on a fast step ca_in
       falls, the shunt opens, n1 falls back and the gate stalls.
     - high
     - Not fixed. A dip path from cf_top adds a pull-down for the length
       of a fall, and the 30 ns step is met (1.423 V at worst), but the
       pull-down still falls beyond about 26 uA drawn (design notes,
       section 40).
     - drive row (pending, three recorded attempts) and fast_step row.
   * - E4
     - Mf1 and Mf2 stood in two groups, and the sense devices at the pass
       array's edge.
     - medium
     - Core redrawn: the pass device in two 40-finger halves with the
       sense and schedule devices between them, the Mf1 and Mf2 units
       interleaved in one row about Rd's diode with dummies at both ends.
     - ``signoff run signoff/ldo_core.toml`` (DRC, LVS, dropout 104.4 mV),
       the mismatch row (1.27 mV), and the layout plot.
   * - E5
     - ``make typical`` failed on a fresh clone, because nothing built the
       compiled model; CI ran only ``make test``.
     - medium
     - ``typical``, ``seeded`` and ``crossings`` depend on the model,
       layout and co-simulation builds; ``.ci/run`` runs ``make typical``
       before ``make test``.
     - ``.ci/run`` on a clean clone.
   * - E6
     - The start-up device acts on a 100 ms ramp only at the cold corners,
       and the startup row checks only the final output.
     - medium
     - Not in this change; architecture, section 3.4.
     - Pending (startup_slow_ramp).
   * - E7
     - The quiescent current was 196.9 of 200 uA.
     - low
     - New parts paid for inside the core (design notes, sections 38 and
       42). 197.5 uA, under the limit but over the 185 uA target.
     - quiescent row; pending (quiescent_target).
   * - E8
     - At ss 1.70 V 85 C and 10 mA the fast loop never crossed unity and
       pm_cf read 180 degrees.
     - medium
     - The stability benches print the fast loop's crossover, 0 where
       there is none, and project rows hold it at every load. Still no
       crossover at that point (|T| at most -1.76 dB); every other point
       crosses at 8.3 to 51.4 MHz, within a factor of 2.4 of its 1 mA
       value (design notes, section 41).
     - cf_crossover (pending, three recorded attempts) and
       cf_crossover_mid rows.
   * - E9
     - The datasheet gave quiescent, settling, undershoot and overshoot
       figures without their load, final value or device conditions.
     - low
     - Conditions named in the datasheet and README.
     - iq at 1 and 10 mA; seeded load_step at three corners, outside CI.

6. Review of the changes after the specification
------------------------------------------------

The planned changes (release path, damping, large-signal drive,
start-up, a trim, an enable, per-block layout) were read against the
specification, the locked limits and the plan, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A release path through one capacitively coupled device needs about
       50 uA at rest to take the overshoot to 40 mV, which the quiescent
       limit does not leave.
     - high
     - The release path has gain ahead of its pull-up: its stage draws
       1.17 to 1.63 uA at rest and the pull-up at most 0.43 uA (design
       notes, section 39); coupling time constant about 0.25 us.
     - overshoot row; fault release_weak; the rest currents read from an
       operating-point probe on the schematic at three corners. The enable
       bench is not built.
   * - G2
     - A 5-bit trim cannot take out a low reference and a low part
       together.
     - medium
     - Not built: the trim is later work.
     - Pending: no trim bench yet.
   * - G3
     - No planned bench could fail the large-signal drive or the start-up
       rule.
     - medium
     - A drive bench through the cf_top break (ramps of cf_top up to 65
       V/us, ten times the 100 ns step's draw through Cf), a 0.1 to 10 mA
       step with 30 ns edges, and the crossover rows.
     - drive (pending), fast_step and cf_crossover rows. The start-up
       device figure is not built (startup_slow_ramp).
   * - G4
     - The discharge time read under load hides a weak switch.
     - medium
     - Not built: the enable is later work.
     - Pending: no enable bench yet.
   * - G5
     - No corner pairs a 1.60 V vccd with a 1.95 V vin.
     - medium
     - Not built: the enable's receivers are later work.
     - Pending: no receivers bench yet.

LDO150 capacitor-less LDO with production self-test
====================================================

1. Description
--------------

LDO150 regulates a 1.70 to 1.95 V supply down to 1.50 V for loads of 0.1 to
10 mA in SKY130, with a 100 pF MIM bank as its only output capacitor. It
supplies the ring VCO of a SerDes PLL. The PMOS pass device is driven by a
folded-cascode error amplifier against the 1.20 V reference. A sensing
capacitor Cf from the output feeds a current amplifier (Mf1 with Rf, then
Mf2 with cascodes) that pulls the pass gate within nanoseconds of a load
step, which is the active feedback compensation of the design. The current
amplifier's gain falls with load, so that the fast loop's crossover stays
below its own poles from 0.1 to 10 mA. Two stages coupled from the output
pull the gate up on a fast rise of the output and down on a fast fall. A constant-gm reference with start-up
biases every block, and a 20-unit poly divider gives the feedback and
self-test taps.

For production test a gated sink steps the load by 9.9 mA, two window
comparators with thresholds from a ladder on the reference watch the output,
and a sequencer in SystemVerilog returns one pass/fail bit. Sink, ladder and
comparators draw no current in normal use.

The IP ships as the views below.

.. list-table::
   :header-rows: 1

   * - View
     - Source
   * - Schematics, one hand-written SPICE subcircuit a block
     - ``circuit/``
   * - Drawn and extracted core (pass device, current amplifier, Cf,
       release and dip paths)
     - ``layout/ldo_core.tcl``, built by ``make layout``
   * - Behavioural model in Verilog-A
     - ``model/ldo_model.va``, characterised by ``model/model_bench.py``
   * - Sequencer RTL, its testbench and its routed flow on sky130hd
     - ``rtl/``, ``tb/``, ``flow/``
   * - Testbenches and sign-off configuration
     - ``benches/``, ``signoff/``

2. Block diagram
----------------

The two loop breaks (vfb, and the pin cf_top from which every capacitive
path leaves vout for the gate drive) are ports of ``ldo_loop``, which
``ldo_top`` closes.

.. code-block:: text

    vin ─────┬───────────────┬──────────────────────────────┬──────────────┐
        ┌────┴─────┐   ┌─────┴──────┐  gate   ┌─────────────┴─────────────┐│
        │ bias_gen │──►│ error_amp  │────────►│ ldo_core                  ││
        └────┬─────┘   │ + DC servo │         │ pass and sense PMOS,      ││
             │ bias    └──▲──────▲──┘         │ current amp. with schedule││
             │            │vref  │vfb         │ release/dip paths, Cf     ││
             │            │  ┌───┴────────┐   └──────┬──────────┬─────────┘│
             │            │  │ fb_divider │◄─────────┤ vout     │ load_sense│
             │            │  └──┬──────┬──┘          │          │           │
             │            │  sense_lo sense_hi  ┌────┴─────┐ ┌──┴─────────┐ │
             │            └─►┌──┴──────┴──┐     │ cout_mim │ │ load_sink  │◄┼─ test_en, sink_en
             ├──────────────►│ window_comp│◄────┘ 100 pF   │ └────────────┘ │
             │ test_en,check►└┬─────┬────┬┘                                 │
             │          cmp_lo  cmp_hi  load_hi
             │                ▼     ▼    ▼
             │         ┌──────────────────┐◄─ clk, rst_n, start
             └────────►│ ldo_selftest (SV)│──► pass, done
                       └──────────────────┘──► test_en, check, sink_en

3. Blocks
---------

Each block is one hand-written SPICE subcircuit in ``circuit/``. The top
level ``ldo_top`` joins the two loop breaks that ``ldo_loop`` brings out.
The quiescent current is 197.5 uA at tt 1.80 V 27 C with test mode off,
at 0.1 mA of load (iq bench, extracted core). The current drawn beyond the
load rises with load and is above 200 uA from 1 mA of load (201.0 uA at
1 mA and 210.9 uA at 10 mA, iq bench at tt on commit 5d3f967, extracted
core).

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - bias_gen
     - Beta-multiplier reference (n-diffusion resistor), static start-up
       that watches the reference and turns itself off, LVT PMOS outputs of
       10, 5, 5 and 2 uA
   * - error_amp
     - NMOS pair at 1.20 V (20 uA tail), LVT PMOS folding sources (25 uA a
       side) and cascodes, long NMOS mirror, and a slow DC servo (1.2 uA
       pair, 5 pF, 10 uA output sink) whose DC transconductance is about a
       hundred times the folded cascode's
   * - ldo_core
     - Pass device 800/0.18 um, Cf 0.39 pF from the pin cf_top, current
       amplifier (45 uA input stage with Rf 61 kohm, damped by 3.2 kohm to
       a diode of its own, 35 uA output stage, L = 0.5 LVT cascodes), gain
       schedule (two 1:1000 sense devices with their drains held near
       vout, a diode on a replica of the amplifier input, a shunt across
       Rf), release path (an NMOS stage coupled from cf_top through
       0.5 pF, its load at 1.5 times its rest current, driving an LVT
       pull-up limited to about 20 uA), dip path (the same in PMOS with a
       pull-down), 1:1000 replica for load_hi
   * - fb_divider
     - Twenty 12.5 kohm units: vfb at 16/20, sense_lo at 15/20, sense_hi at
       12/20 of vout, 1 pF across the upper part
   * - window_comp
     - Six-unit ladder on vref gated by test_en, two comparators against the
       5/6 tap, check switches, load_hi current comparator
   * - load_sink
     - 0.1 mA base load in test mode and a 9.9 mA step through narrow poly
       and substrate PNPs, with slewed switch gates
   * - cout_mim
     - Twenty 50 x 50 um MIM units, 100 pF
   * - ldo_selftest
     - Sequencer at 20 MHz with comparator capture flops (``rtl/``)

4. Pins
-------

The analog top level ``ldo_top`` has the pins below. The sequencer runs on
vccd (1.60 to 1.95 V by corner).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vin
     - supply
     - Input supply, 1.70 to 1.95 V
   * - vss
     - ground
     - Ground
   * - vout
     - output
     - Regulated 1.50 V, 0.1 to 10 mA
   * - vref
     - input
     - 1.20 V reference; gates only, plus the ladder in test mode
   * - test_en
     - input
     - Powers ladder, comparators and sink (vccd logic)
   * - check
     - input
     - Moves each comparator input across its threshold
   * - sink_en
     - input
     - Switches the 9.9 mA sink while test_en is high
   * - cmp_lo
     - output
     - High while vout is below 1.333 V (vin logic)
   * - cmp_hi
     - output
     - High while vout is above 1.667 V
   * - load_hi
     - output
     - High while the load exceeds a threshold between 0.3 and 4 mA (test
       mode only)

The sequencer ``ldo_selftest`` has clk (20 MHz), rst_n (asynchronous,
active low), start, cmp_lo, cmp_hi and load_hi as inputs, and test_en,
check, sink_en, done and pass as outputs.

5. Electrical characteristics
-----------------------------

The figures below come from ``signoff run signoff/ldo.toml`` on commit
0615c2e, with the core (``ldo_core``)
extracted from its layout (capacitance only) and every other block simulated
from its SPICE netlist with estimated wire loads. The column Source says
what was simulated: extracted (the whole circuit with the extracted core),
schematic (a block bench of a block that is not drawn), model (the Verilog-A
model), RTL (Icarus) or routed (the sequencer after the OpenROAD flow). The
dropout row comes from ``signoff run signoff/ldo_core.toml`` in the same
commit. Each figure is the worst over the five corners (tt 1.80 V 27 C, ss
1.70 V -40 and 85 C, ff 1.95 V -40 and 85 C) unless the row names fewer.

.. list-table::
   :header-rows: 1

   * - Row
     - Quantity
     - Limit
     - Worst figure
     - Source
     - Status
   * - function_typical, function
     - Whole circuit starts, regulates and passes the self-test
     - pass = 1
     - 1 at every corner
     - extracted
     - met
   * - regulation
     - Output, 0.1 to 10 mA, 1.70 to 1.95 V
     - 1.4625 to 1.5375 V
     - 1.5000 to 1.5008 V
     - extracted
     - met
   * - undershoot
     - 0.1 to 10 mA in 100 ns, nominal devices
     - at most 60 mV
     - 56.6 mV at ss 1.70 V 85 C
     - extracted
     - met
   * - settling
     - To 15 mV of the mean output 3.6 to 4.0 us after that step
     - at most 1.5 us
     - 0.35 us at ff 1.95 V 85 C
     - extracted
     - met
   * - pm_outer
     - Outer break, 0.1 and 10 mA
     - at least 45 deg
     - 56.3 deg at ff 1.95 V 85 C, 10 mA
     - extracted
     - met
   * - pm_cf
     - Fast-loop break, 0.1 and 10 mA
     - at least 45 deg
     - 68.4 deg at ff 1.95 V -40 C, 0.1 mA
     - extracted
     - met
   * - mismatch
     - Output sigma, ss 1.70 V -40 C, 30 samples
     - at most 8.33 mV
     - 1.27 mV
     - extracted
     - met
   * - psrr_1k
     - PSRR at 1 kHz, 10 mA
     - at least 40 dB
     - 64.1 dB at ss 1.70 V 85 C
     - extracted
     - met
   * - psrr_100k
     - PSRR at 100 kHz, 10 mA
     - at least 20 dB
     - 30.2 dB at ss 1.70 V 85 C
     - extracted
     - met
   * - quiescent
     - Quiescent current, tt, test mode off, at 0.1 mA of load
     - at most 200 uA
     - 197.5 uA (target 185 uA, not reached)
     - extracted
     - met
   * - noise_100k
     - Output noise at 100 kHz, 10 mA, tt, .noise (stretch)
     - at most 300 nV/rtHz
     - 227.2 nV/rtHz
     - extracted
     - met
   * - startup
     - Output after 1 us, 1 ms and 100 ms ramps
     - 1.4625 to 1.5375 V
     - 1.5001 to 1.5008 V
     - extracted
     - met
   * - model_undershoot
     - Model against transistors, undershoot
     - at most 15%
     - 4.52% at ss 1.70 V 85 C
     - model
     - met
   * - sequencer_bench
     - Sequencer testbench, failed checks
     - 0
     - 0 of 24 cases
     - RTL
     - met
   * - sequencer_reset
     - Outputs unknown after reset
     - 0
     - 0
     - RTL
     - met
   * - sequencer_setup, _hold
     - Slack at slow and fast corners, 5% derate
     - 0 ns or more
     - 27.94 ns setup, 0.20 ns hold
     - routed
     - met
   * - sequencer_route
     - Routing violations
     - 0
     - 0
     - routed
     - met
   * - pm_outer_mid
     - Outer break, 0.3, 1, 3 mA (project)
     - at least 45 deg
     - 59.0 deg at tt, 3 mA
     - extracted
     - met
   * - pm_cf_mid
     - Fast-loop break, 0.3, 1, 3 mA (project)
     - at least 45 deg
     - 63.7 deg at ff 1.95 V -40 C, 0.3 mA
     - extracted
     - met
   * - overshoot
     - 10 to 0.1 mA release, nominal devices (project)
     - at most 60 mV
     - 58.1 mV at ss 1.70 V 85 C
     - extracted
     - met
   * - damping
     - Closed-loop sensitivity peak, 0.1 to 10 mA (project)
     - at most 4.127 dB
     - 4.04 dB at ff 1.95 V -40 C, 0.3 mA
     - extracted
     - met
   * - fast_step
     - 0.1 to 10 mA with 30 ns edges, lowest output (project)
     - at least 1.35 V
     - 1.423 V at ff 1.95 V 85 C
     - extracted
     - met
   * - cf_crossover_mid
     - Fast-loop crossover, 0.3, 1, 3 mA (project)
     - at least 1 MHz
     - 12.4 MHz at ss 1.70 V 85 C, 0.3 mA
     - extracted
     - met
   * - cf_crossover
     - Fast-loop crossover, 0.1 and 10 mA (project)
     - at least 1 MHz
     - none at ss 1.70 V 85 C, 10 mA (\|T\| at most -1.76 dB); 8.3 to
       51.4 MHz elsewhere
     - extracted
     - unmet
   * - drive
     - Gate pull-down against current drawn through cf_top, smallest
       slope (project)
     - at least 0.1 A/A
     - -3.72 A/A at ff 1.95 V -40 C, 0.1 mA
     - extracted
     - unmet
   * - ripple_mean
     - Mean output, 1 to 9 mA at 1, 10, 100 MHz (project)
     - 1.4625 to 1.5375 V
     - 1.4895 V at ff 1.95 V 85 C, 100 MHz
     - extracted
     - met
   * - model_undershoot_own
     - Model's own undershoot (project)
     - at most 60 mV
     - 56.8 mV at ff 1.95 V 85 C
     - model
     - met
   * - selftest_sink
     - Sink step on its own branch (project)
     - 8.415 to 11.385 mA
     - 8.76 to 11.05 mA
     - extracted
     - met
   * - selftest_sink_rise, _fall
     - Sink edges, 10 to 90% (project)
     - 80 to 130 ns
     - 97.3 to 114.7 ns
     - extracted
     - met
   * - load_hi_threshold
     - load_hi trip (project)
     - 0.3 to 4 mA
     - 0.40 to 1.05 mA
     - extracted
     - met
   * - output_capacitance
     - Capacitance on vout, tt (project)
     - 95 to 115 pF
     - 102.0 pF
     - extracted
     - met
   * - sink_block_*
     - Sink alone: step, edges, idle (project)
     - 8.415 to 11.385 mA, 80 to 130 ns, 100 nA
     - 8.69 to 10.96 mA, 94.3 to 112.3 ns, 1.95 nA
     - schematic
     - met
   * - comparator_trip_lo, _hi
     - Trips referred to vout (project)
     - 4/3 and 5/3 V within 10 mV
     - 1.3312 to 1.3316 V, 1.6648 to 1.6658 V
     - schematic
     - met
   * - sequencer_glitch_*, sequencer_cosim
     - Sequencer in d_cosim (project)
     - good part passes, 40 ns dip fails
     - as required
     - RTL in ngspice
     - met
   * - bias_spread
     - ib_ea after ramps and a dead start (project)
     - 7 to 13 uA
     - 8.39 to 11.56 uA
     - schematic
     - met
   * - dropout
     - Core alone, 10 mA, gate 0.30 V, ss -40 and 85 C
     - at most 162.5 mV
     - 104.4 mV at ss 1.70 V -40 C
     - extracted
     - met

The undershoot row holds for nominal devices. With device mismatch, some
parts exceed 60 mV at 27 and 85 C: ten seeded samples of the load_step
bench at each of tt 1.80 V 27 C, ss 1.70 V 85 C and ff 1.95 V 85 C (commit
5d3f967, extracted core, outside CI) put 2, 3 and 3 above 60 mV, up to
78.2 mV. The overshoot row is also for nominal devices: 4 of the 10
samples at each 85 C corner exceed 60 mV, up to 66.2 mV.

The crossings (``make crossings``, outside CI, record in
``build/crossings.txt``, run on commit 0615c2e) ran each block's shortest
bench at ss 1.70 V -40 C, ff 1.70 V 85 C, ss 1.70 V -40 C with low passives
and ff 1.95 V 85 C with high passives. Function, regulation, undershoot
(56.9 mV worst), settling, overshoot (58.5 mV worst) and the bias spread
held there. The sink step was 8.27 mA at ff with high passives and 11.50 mA
at ss with low passives (outside 15%), and the output capacitance 90.6 pF
with low capacitors (the MIM spread). These are listed in
``signoff/pending``.

6. Typical curves
-----------------

Every plot below was drawn by ``doc/plots.py`` from the run named in
section 5 (extracted core, other blocks schematic), and says so under its
title. The load step and the release are shown at three corners.

.. image:: load_step.png

The closed-loop sensitivity (output impedance over the bare output
capacitor's) is shown below at the five loads at the two cold corners,
where its peak is highest; the damping row's 4.127 dB is dotted.

.. image:: sensitivity.png

The loop gain at each break at 0.1 and 10 mA is shown below at the typical
corner.

.. image:: loop_gain.png

The supply rejection at 10 mA is shown below at every corner.

.. image:: psrr.png

The response to a periodic 1 to 9 mA load at 10 MHz is shown below. The
mean output is dotted.

.. image:: ripple.png

The whole circuit from power-up through one self-test is shown below.

.. image:: selftest.png

The model's load step against the transistors' is shown below at the
typical corner (section 9).

.. image:: model_step.png

7. Self-test operation and timing
---------------------------------

The VCO must be off during the self-test, so that the sink's 0.1 mA base load
and its 9.9 mA step are the only loads. After start rises (synchronised,
rising edge only, ignored during a test) the sequencer runs the steps below
at 20 MHz. The fail flag is cleared only on entering arm.

.. list-table::
   :header-rows: 1

   * - Step
     - Length
     - Outputs high
     - Fails when
   * - arm
     - 2 us
     - test_en
     - never
   * - check
     - 1 us
     - test_en, check
     - cmp_lo or cmp_hi is never seen high
   * - quiet
     - 1 us
     - test_en
     - a comparator is seen high after the first 400 ns, or load_hi is high
       at its end
   * - step
     - 4 us
     - test_en, sink_en
     - a comparator is seen high, or load_hi is never seen high
   * - release
     - 4 us
     - test_en
     - a comparator is seen high
   * - done
     - until start
     - done, pass
     -

Each comparator output also clocks a capture flop, held clear through arm,
check and the first 8 cycles of quiet, so that an excursion shorter than a
clock period is still seen. The window is set by the limits: the lowest
output of a part that meets every row (1.4625 V, less a 60 mV undershoot
scaled to a 15% larger step, 25 mV of 3-sigma mismatch and 10 mV of
comparator error) is 1.358 V, 25 mV above the low trip.

The sequencer's self-checking Icarus bench (seq_bench) runs 24 cases: a
clean part, excursions in each step (two of them 20 ns long between clock
edges), a dead comparator, a dead sink, dead bias, load_hi stuck high, a
second start in each step, start held high and through reset, and reset in
the middle of a test. It reports no failed check and no unknown output. The
sequencer passes the stock OpenROAD flow on sky130hd at the slow (ss 100 C
1.60 V) and fast (ff -40 C 1.95 V) Liberty corners with a 5% derate, with
the capture flops timed as clocks of their own (seq_flow bench).

Ten seeded mismatch samples of the whole circuit at ss 1.70 V -40 C
(``make seeded``, outside CI, extracted core, run on commit 21026b4) all gave
pass = 1; the lowest output during the sink step was 1.488 V.

8. Stability
------------

Stability is shown by Tian's double injection at each break of ``ldo_loop``
in turn, at 0.1 and 10 mA and, as project rows, at 0.3, 1 and 3 mA. The outer
loop is broken between the divider tap and the amplifier input with the Cf
loop closed. The fast loop is broken between vout and Cf's top plate (the
pin cf_top, the only capacitive path from vout into the gate drive) with the
outer loop opened for AC (closed at DC), because the outer loop alone is
compensated only through the fast loop. A loop whose gain stays below 1 at
every frequency has no crossover and is reported with a margin of 180
degrees and its gain margin.

The damping bench adds a check that needs no break: the closed loop's
sensitivity, read from the output impedance, whose peak should stay under
4.127 dB, the value of a loop with exactly 45 degrees of margin. The peak
is 1.15 to 4.04 dB over the five loads and five corners, at worst at ff
1.95 V -40 C and 0.3 mA, between 25 and 142 MHz (section 6). The stability
benches also print the fast loop's crossover: 8.3 to 51.4 MHz at every
load and corner but one. At ss 1.70 V 85 C and 10 mA, in dropout, the fast
loop's gain stays below 1 (|T| at most -1.76 dB at 0.35 MHz), and the
outer loop alone regulates there with pm_outer 56.3 degrees or more; the
row cf_crossover is listed as unmet.

9. Behavioural model
--------------------

The model (``model/ldo_model.va``, compiled by OpenVAF) describes the
regulator in four modules: the core (pass device in an EKV law fitted to DC
sweeps, gate capacitance, the current amplifier as a shunt-feedback stage
with its load-dependent feedback resistance, its poles and its output
limits, Cf, and the release and dip paths, each an RC coupling from cf_top
into a slewed stage with a dead zone and a limited pull on the gate), the
error amplifier with its DC servo, the divider with its feed-forward
capacitor, and the output capacitor. It is continuous in time throughout.

The model bench (``model/model_bench.py``, a command of
``signoff/ldo.toml``) characterises the model at each corner from runs of
the blocks at that corner, with the extracted core: DC sweeps of the pass
device, the divider and the error amplifier, AC runs of the current
amplifier's gain and input admittance at five loads, the gate and the
output, a transient of ramps into Cf and steps into the error amplifier,
a transient of pulses into cf_top for the release and dip paths, and a
gate step that fits the gain schedule's lag. It then steps the load
from 0.1 to 10 mA with 100 ns edges on the model and on the whole circuit,
and compares the two undershoots. It keeps nothing between runs.

The undershoots of that run are given below (limit 15%, target 5%). The
model is within 5% at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (mV)
     - Transistors (mV)
     - Error (%)
   * - tt 1.80 V 27 C
     - 40.7
     - 41.8
     - 2.5
   * - ss 1.70 V -40 C
     - 31.8
     - 31.5
     - 0.9
   * - ss 1.70 V 85 C
     - 54.1
     - 56.6
     - 4.5
   * - ff 1.95 V -40 C
     - 26.8
     - 26.5
     - 1.1
   * - ff 1.95 V 85 C
     - 56.8
     - 56.4
     - 0.7

The planted fault rf_low_model (Rf typed ten times low) is characterised
into the model, whose own undershoot then exceeds 60 mV.

10. Layout of the core
----------------------

The core (pass device, current amplifier, gain schedule, damping diode, Cf,
and the release and dip paths with their coupling capacitors) is drawn by
one Magic Tcl script, ``layout/ldo_core.tcl``, with the kit's device
generators, in 93.6 by 242.6 um. The pass device is drawn in two halves of
40 fingers with the load_hi replica and the two schedule replicas between
them, so that a gradient across the array reaches them as it reaches the
pass device. The nine Mf1 and seven Mf2 units stand interleaved in one row
about Rd's diode, in one orientation with dummies at the row's ends, and
so do the PMOS sources and the NMOS cascodes. The release and dip paths'
feed and load units are interleaved in the same way. Every resistor and
capacitor size is read from the schematic.
The current amplifier's nodes run on short metal4 spines rather than to the
trunk band, which keeps n1 near 40 fF. ``signoff run signoff/ldo_core.toml``
passes DRC, LVS and extraction, and every bench of ``signoff/ldo.toml``
simulates the extracted core. The core is drawn below (``make layout-plot``).

.. image:: ldo_core_layout.png

11. Application notes
---------------------

- The VCO must be off (or its supply switched to another source) during the
  self-test, because the test sets the load itself and requires load_hi to
  be low in quiet.
- The regulator needs 0.1 mA of load or more. The sink's base load provides
  it in test mode.
- The reference starts from any vin ramp between 1 us and 100 ms; vref must
  be at 1.20 V before vout is used. On a 1 us ramp vout follows vin to
  about 1.8 V and settles to 1.50 V within about 3 us (system bench, tt), so
  the load must tolerate vin during start-up.
- After rst_n is released the tester must wait a few clock cycles before
  start rises, because a start within two cycles of reset release is not
  seen as a rising edge.
- The output trim that later work adds must leave the 5/6 ladder tap and the
  divider's sense taps in place, because the self-test window is derived
  from them.

12. Open items
--------------

Every unmet row and every part not built yet is listed, with its best
figure, in ``signoff/pending``. The large-signal drive (drive row) and the
fast loop's crossover at ss 1.70 V 85 C and 10 mA (cf_crossover row) are
unmet after three recorded attempts each; the quiescent current is under
its limit but over its 185 uA target.

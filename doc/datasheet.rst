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
below its own poles from 0.1 to 10 mA. A constant-gm reference with start-up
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
   * - Drawn and extracted core (pass device, current amplifier, Cf)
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
        └────┬─────┘   │ + DC servo │         │ pass PMOS, sense PMOS,    ││
             │ bias    └──▲──────▲──┘         │ current amplifier with    ││
             │            │vref  │vfb         │ gain schedule, Cf (cf_top)││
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
The quiescent current is 196.9 uA at tt 1.80 V 27 C with test mode off
(iq bench).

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
     - Pass device 800/0.18 um, Cf 0.55 pF from the pin cf_top, current
       amplifier (30 uA input stage with Rf 40 kohm, damped by 3.2 kohm to
       a diode of its own, 40 uA output stage, L = 0.5 LVT cascodes), gain
       schedule (two 1:1000 sense devices with their drains held near
       vout, a diode on a replica of the amplifier input, a shunt across
       Rf), 1:1000 replica for load_hi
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

@TABLE@

6. Typical curves
-----------------

Every plot below was drawn by ``doc/plots.py`` from the run named in
section 5 (extracted core, other blocks schematic), and says so under its
title. The load step is shown at three corners.

.. image:: load_step.png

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
(``make seeded``, outside CI, extracted core) all gave pass = 1; the lowest
output during the sink step was 1.488 V.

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
is 7.6 dB at worst (about 30 degrees by the same relation) between 40 and
110 MHz, where the current amplifier's own poles lie. It is listed as unmet.

9. Behavioural model
--------------------

@MODEL@

10. Layout of the core
----------------------

The core (pass device with its sense devices inside the array, current
amplifier, gain schedule, damping diode and Cf) is drawn by one Magic Tcl
script, ``layout/ldo_core.tcl``, with the kit's device generators. Matched
units (the PMOS sources, the NMOS cascodes, Mf1 and Mf2 with the damping
diode) sit side by side in one orientation with dummies at each row's ends.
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
  be at 1.20 V before vout is used.
- After rst_n is released the tester must wait a few clock cycles before
  start rises, because a start within two cycles of reset release is not
  seen as a rising edge.
- The output trim that later work adds must leave the 5/6 ladder tap and the
  divider's sense taps in place, because the self-test window is derived
  from them.

12. Open items
--------------

Every unmet row and every part not built yet is listed, with its best
figure, in ``signoff/pending``. The closed-loop damping and the release
overshoot at 85 C are unmet after three recorded attempts each.

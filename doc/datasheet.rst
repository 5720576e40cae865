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
step, which is the active feedback compensation of the design. A
constant-gm reference with start-up biases every block, and a 20-unit poly
divider gives the feedback and self-test taps.

For production test a gated sink steps the load by 9.9 mA, two window
comparators with thresholds from a ladder on the reference watch the output,
and a sequencer in SystemVerilog returns one pass/fail bit. Sink, ladder and
comparators draw no current in normal use.

2. Blocks
---------

Each block is one hand-written SPICE subcircuit in ``circuit/``. The top
level ``ldo_top`` joins the two loop breaks that ``ldo_loop`` brings out.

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
       pair, 5 pF) whose DC transconductance is about a hundred times the
       folded cascode's
   * - ldo_core
     - Pass device 800/0.18 um, Cf 0.55 pF from the pin cf_top, current
       amplifier (30 uA input stage with Rf 40 kohm, 40 uA output stage,
       L = 0.5 LVT cascodes), gain schedule (two 1:1000 sense devices with
       their drains held near vout, a diode on a replica of the amplifier
       input, a shunt across Rf), 1:1000 replica for load_hi. Drawn in
       ``layout/ldo_core.tcl`` and simulated extracted in every bench
   * - fb_divider
     - Twenty 12.5 kohm units: vfb at 16/20, sense_lo at 15/20, sense_hi at
       12/20 of vout
   * - window_comp
     - Six-unit ladder on vref gated by test_en, two comparators against the
       5/6 tap, check switches, load_hi current comparator
   * - load_sink
     - 0.1 mA base load in test mode and a 9.9 mA poly-resistor step with
       slewed switch gates
   * - cout_mim
     - Twenty 50 x 50 um MIM units, 100 pF
   * - ldo_selftest
     - Sequencer at 20 MHz with comparator capture flops (``rtl/``)

3. Ports
--------

The analog top level ``ldo_top`` has the ports below. The sequencer runs on
vccd (1.60 to 1.95 V by corner).

.. list-table::
   :header-rows: 1

   * - Port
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

4. Electrical characteristics
-----------------------------

The figures below come from one ``signoff run signoff/ldo.toml`` with the
core (``ldo_core``) extracted from its layout (capacitance only) and every
other block simulated from its SPICE netlist with estimated wire loads. The
dropout row comes from ``signoff run signoff/ldo_core.toml`` on the
extracted core alone. Each figure is the worst over the five corners (tt
1.80 V 27 C, ss 1.70 V -40 and 85 C, ff 1.95 V -40 and 85 C) unless the row
names fewer.

.. list-table::
   :header-rows: 1

   * - Row
     - Quantity
     - Limit
     - Figure
     - Status
   * - function_typical, function
     - Whole circuit starts and passes the self-test
     - pass = 1
     - 1 at every corner
     - met
   * - regulation
     - Output, 0.1 to 10 mA, 1.70 to 1.95 V
     - 1.4625 to 1.5375 V
     - 1.4997 to 1.5004 V
     - met
   * - undershoot
     - 0.1 to 10 mA in 100 ns
     - at most 60 mV
     - 45.7 mV at ff 85 C
     - met
   * - settling
     - To 15 mV after that step
     - at most 1.5 us
     - 0.31 us at ff 85 C
     - met
   * - pm_outer
     - Outer break, 0.1 and 10 mA
     - at least 45 deg
     - 75.7 deg at ff 85 C, 10 mA
     - met
   * - pm_cf
     - Fast-loop break, 0.1 and 10 mA
     - at least 45 deg
     - 58.2 deg at ff -40 C, 10 mA
     - met
   * - mismatch
     - Output sigma, ss -40 C, 1.70 V, 30 samples
     - at most 8.33 mV
     - 3.92 mV
     - met
   * - psrr_1k
     - PSRR at 1 kHz, 10 mA
     - at least 40 dB
     - 59.1 dB at ss 85 C
     - met
   * - psrr_100k
     - PSRR at 100 kHz, 10 mA
     - at least 20 dB
     - 30.8 dB at ss 85 C
     - met
   * - quiescent
     - Quiescent current, tt, test mode off
     - at most 200 uA
     - 188.8 uA
     - met
   * - noise_100k
     - Output noise at 100 kHz, 10 mA, tt (stretch)
     - at most 300 nV/rtHz
     - 323.4 nV/rtHz
     - missed (stretch)
   * - startup
     - Output after 1 us, 1 ms and 100 ms ramps
     - 1.4625 to 1.5375 V
     - 1.4998 to 1.5021 V
     - met
   * - pm_outer_mid
     - Outer break, 0.3, 1, 3 mA (project)
     - at least 45 deg
     - 79.0 deg
     - met
   * - pm_cf_mid
     - Fast-loop break, 0.3, 1, 3 mA (project)
     - at least 45 deg
     - 7.3 deg at ff -40 C, 0.3 mA
     - unmet
   * - overshoot
     - 10 to 0.1 mA release (project)
     - at most 60 mV
     - 70.8 mV at ss 85 C
     - unmet
   * - damping
     - Closed-loop sensitivity peak (project)
     - at most 4.127 dB
     - 25.0 dB at ff -40 C, 0.3 mA
     - unmet
   * - ripple_mean
     - Mean output, 1 to 9 mA at 1 to 100 MHz (project)
     - 1.4625 to 1.5375 V
     - 1.4941 V
     - met
   * - selftest_sink
     - Sink step on its own branch (project)
     - 8.415 to 11.385 mA
     - 8.78 to 11.04 mA
     - met
   * - selftest_sink_rise, _fall
     - Sink edges, 10 to 90% (project)
     - 80 to 130 ns
     - 98.5 to 113.3 ns
     - met
   * - load_hi_threshold
     - load_hi trip (project)
     - 0.3 to 4 mA
     - 0.40 to 1.04 mA
     - met
   * - output_capacitance
     - Capacitance on vout, tt (project)
     - 95 to 115 pF
     - 101.9 pF
     - met
   * - dropout
     - Core alone, 10 mA, gate 0.30 V, ss -40 and 85 C
     - at most 162.5 mV
     - 104.4 mV at ss -40 C
     - met
   * - model_undershoot
     - Model against transistors
     - at most 15%
     - model not built
     - unmet
   * - sequencer_*
     - Sequencer bench, reset, setup, hold, route
     - 0 failures, slack 0 or more
     - not built
     - unmet

The plots below were drawn by ``doc/plots.py`` from a run of the first cut
at the typical corner (schematic), and have not been redrawn for the changed
core. The layout of the core is drawn by ``doc/layout_plot.py``.

.. image:: ldo_core_layout.png

.. image:: load_step.png
.. image:: loop_gain.png
.. image:: selftest.png

5. Self-test
------------

The VCO must be off during the self-test, so that the sink's 0.1 mA base load
and its 9.9 mA step are the only loads. After ``start`` rises (synchronised,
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

Ten seeded mismatch samples of the whole circuit at ss 1.70 V -40 C
(``make seeded``, outside CI) gave pass = 1 in 8 of 10 on the first cut
(schematic), whose undershoot and overshoot were far above their limits. The
run has not been repeated on the changed core.

6. Stability
------------

Stability is shown by Tian's double injection at each break of ``ldo_loop``
in turn, at 0.1 and 10 mA and, as project rows, at 0.3, 1 and 3 mA. The outer
loop is broken between the divider tap and the amplifier input with the Cf
loop closed. The fast loop is broken between vout and Cf's top plate (the pin cf_top,
the only capacitive path from vout into the gate drive) with the outer loop
opened for AC (closed at DC), because the outer loop alone is compensated
only through the fast loop. The damping bench adds a check that needs no
break: the closed loop's sensitivity, read from the output impedance, whose
peak must stay under 4.127 dB, the value of a loop with exactly 45 degrees
of margin. A loop whose
gain stays below 1 at every frequency has no crossover and is reported with
a margin of 180 degrees and its gain margin.

7. Open items
-------------

Every unmet row and every part not built yet is listed, with its best figure,
in ``signoff/pending``. The fast loop's margin at 0.3 to 3 mA with the drawn
core, its damping, and the release overshoot at 85 C are unmet. The
Verilog-A model, the sequencer's self-checking bench and its OpenROAD flow,
and the planted logic fault are not built yet.

Fast-loop crossover, attempt 2: a wider level-shift diode
=========================================================

Change: the level-shift diode (XMLS) that sets the sense cascode's gate
one Vsg below vout from W1 to W4 L0.5, so that its Vsg is smaller and the
sense devices enter triode at a smaller drop across the pass device.

Run: stability, damping and load_step benches at the five corners,
schematic core as in attempt 1.

Result: |T| of the Cf loop peaks at -1.71 dB at 0.35 MHz at ss 1.70 V
85 C and 10 mA, no crossover; the rest unchanged within 1 mV and 0.1 dB.
Not kept.

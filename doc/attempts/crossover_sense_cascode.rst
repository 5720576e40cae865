Fast-loop crossover, attempt 1: the schedule's sense cascode resized
====================================================================

Change: the LVT cascode under the schedule's sense devices (XMCG), whose
gate sits one Vsg below vout so that the sense devices follow the pass
device into triode, from W4 to W2 and back to W4 L0.5 against W1 of its
level-shift diode, so that the sense current falls sooner in dropout and
the schedule leaves Rf higher.

Run: stability, damping and load_step benches at the five corners,
schematic core before the final release pull-up and Rf.

Result: at ss 1.70 V 85 C and 10 mA the Cf loop still has no crossover:
|T| peaks at -1.49 dB (W4) and -0.87 dB (W2) near 0.36 MHz; every other
point crosses between 5.5 and 56 MHz. Damping 4.16 and 4.31 dB at worst
(ff 1.95 V -40 C, 0.3 mA). Not kept.

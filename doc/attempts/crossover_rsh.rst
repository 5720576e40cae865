Fast-loop crossover, attempt 3: Rsh raised with the narrow sense cascode
=======================================================================

Change: the shunt's series resistor Rsh from 5 to 6 um, with the sense
cascode at W2, so that the scheduled Rf at 10 mA is higher and the fast
loop keeps more gain in dropout.

Run: stability, damping and load_step benches at the five corners,
schematic core as in attempt 1.

Result: |T| of the Cf loop peaks at -0.13 dB at 0.40 MHz at ss 1.70 V
85 C and 10 mA, still no crossover, and the damping row is lost: 4.45 dB
at ss 1.70 V -40 C, 3 mA and 4.43 dB at ff 1.95 V -40 C, 1 mA against
4.127. In dropout the pass device's gm over its gds falls below 1, so the
fast loop's gain is flat at about 0.8 whatever Rf is up to where the
outer loop's crossover and the damping bound it (design notes, section
41). Not kept.

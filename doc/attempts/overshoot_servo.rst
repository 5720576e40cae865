Overshoot, attempt 3: servo input and the input stage's damping
===============================================================

Change: the servo's input resistor raised and its pair shrunk, to cut the
7 mV that the servo leaves at 10 mA; later, Rd on n1 (design notes,
section 26) in three forms.

Run: load_step bench at every corner, extracted core.

Result: the servo changes moved the overshoot by under 1 mV. With Rd the
overshoot is 76.4 mV at ss 1.70 V 85 C and 73.5 mV at ff 1.95 V 85 C,
2 to 5 mV more than before, because the damped n1 swings less on the
release. Unmet; the window's high trip at 1.667 V still leaves 90 mV.

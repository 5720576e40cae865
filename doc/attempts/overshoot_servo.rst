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

A probe of the release at ss 1.70 V 85 C (extracted core) shows why: at
10 mA the gain schedule holds Rf near 5 kohm, so n1 moves by under 10 mV
and the gate is pulled up by the error amplifier alone, about 20 uA, across
a 0.55 V swing. Doubling Rsh to keep more fast-loop gain at 10 mA cut the
overshoot to 71.3 mV but dropped pm_cf at 10 mA to 36.4 degrees and raised
the sensitivity peak to 11.4 dB (load_step, stability and damping benches).
A tail current for the error amplifier boosted through 0.13 pF from vfb
(200 um of poly to ib_ea) moved the overshoot by 1 mV and raised the
undershoot to 60.1 mV at ff 1.95 V 85 C, because the folding sources,
not the tail, limit the output current; it was not kept.

Replaced by: the release path of LDO150 architecture, section 3.1, a
common-source stage coupled from cf_top with gain ahead of a degenerated
pull-up (design notes, section 39). The overshoot row is met at every
corner, 58.1 mV at worst at ss 1.70 V 85 C (signoff run
signoff/ldo.toml on commit 0615c2e, extracted core), and the row no longer
stands out of reach.

Damping, attempt 2: Rd with a series capacitor
==============================================

Change: 5 to 13 kohm from n1 in series with 1.2 or 3 pF of MIM to vss, which
carries no DC current.

Run: stability_mid and damping benches at ff 1.95 V -40 C, schematic core
with the drawn core's n1, d2 and ca_in wiring added.

Result: sensitivity peak 7.5 to 8.7 dB, pm_cf at 1 mA 36.7 to 39.5
degrees, and the mean output under a 100 MHz periodic load fell to 1.399 V.
Not kept.

Replaced by: Rd to its own diode is kept, and the input stage's pole pair
moved up against the fast loop's crossover, with Mf1 at 45 uA, Cf at
0.39 pF and Rf at 61 kohm (design notes, sections 37 and 38). The damping
row is met at every corner and load, 4.04 dB at worst at ff 1.95 V -40 C,
0.3 mA (signoff run signoff/ldo.toml on commit 0615c2e, extracted core),
and the row no longer stands out of reach.

Damping, attempt 2: Rd with a series capacitor
==============================================

Change: 5 to 13 kohm from n1 in series with 1.2 or 3 pF of MIM to vss, which
carries no DC current.

Run: stability_mid and damping benches at ff 1.95 V -40 C, schematic core
with the drawn core's n1, d2 and ca_in wiring added.

Result: sensitivity peak 7.5 to 8.7 dB, pm_cf at 1 mA 36.7 to 39.5
degrees, and the mean output under a 100 MHz periodic load fell to 1.399 V.
Not kept.

Damping, attempt 1: Rd from n1 to the schedule's replica
========================================================

Change: 13 kohm from n1 to the replica node of the gain schedule, whose
voltage equals Mf1's Vgs, to damp the input stage's pole pair.

Run: stability, stability_mid, damping and load_step benches at ff 1.95 V
-40 C and ss 1.70 V 85 C, extracted core.

Result: sensitivity peak 6.7 dB (from 25.0 dB), pm_cf at 0.3 and 1 mA
53.8 and 49.8 degrees (from 7.3 and 24.5). The replica moves with the gate
through the sense devices, which closed a positive loop at DC: the outer
loop's return ratio was negative at 3 mA. Not kept.

Replaced by: Rd to its own diode is kept, and the input stage's pole pair
moved up against the fast loop's crossover, with Mf1 at 45 uA, Cf at
0.39 pF and Rf at 61 kohm (design notes, sections 37 and 38). The damping
row is met at every corner and load, 4.04 dB at worst at ff 1.95 V -40 C,
0.3 mA (signoff run signoff/ldo.toml on commit 0615c2e, extracted core),
and the row no longer stands out of reach.

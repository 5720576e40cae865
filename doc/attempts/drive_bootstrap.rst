Drive, attempt 3: the shunt's gate bootstrapped to ca_in
========================================================

Change, on the final core: the schedule's diode drives a node of its
own, which reaches the shunt's gate through 500 um of 0.35 um poly
(about 450 kohm), and a MIM capacitor of 16 or 22 um a side joins the
shunt's gate to ca_in. The shunt's Vgs is then held for about 0.23 or
0.45 us, so a fall of ca_in does not open it.

Run: drive bench (ramps of cf_top), load_step and load_step_fast benches
at the five corners, schematic core with the drawn core's wiring
capacitance added.

Result: at tt and 0.1 mA the pull-down at the end of each ramp rose from
at most 174 to 204 uA, but it still fell over the last four ramps (204 to
84 uA). With the shunt held, ca_in fell further (to 0.29 V 30 ns into the
steepest ramp, against 0.58 V without the hold), Mf1 cut off, and n1, held
near the diode's level by Rd, fell with ca_in (0.91 to 0.80 V; design
notes, section 40). Within each ramp the pull-down decayed with the hold,
so the bench found it unsettled at every corner. The hold also keeps the
schedule where it was on the release: overshoot 64.8 to 80.7 mV (16 um)
and 61.9 to 96.2 mV (22 um) against 60. Not kept.

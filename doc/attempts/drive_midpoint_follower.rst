Drive, attempt 1: the shunt's gate from a follower on the middle of Rf
=====================================================================

Change: Rf and Rsh each split in two equal halves. The shunt's source
moved from ca_in to the middle of Rsh, and its gate driven by a PMOS
source follower (W2 L0.5, biased by a W1 L2 unit) from the middle of Rf,
in place of the diode on the replica of ca_in. A fall of ca_in then moves
the shunt's gate and source together by half as much, so its Vgs should
not open the shunt during a large error.

Run: drive bench of the time (the drawn current in DC stairs of 0.5 to
25 uA with the gate held), stability, damping and load_step benches at
ss and ff -40 C, ff 85 C and tt, schematic core with Mf1 at nine units
and Rf at 110 um, before the release and dip paths were sized.

Result: with Rsh at 10 um the smallest slope was -9.0 A/A (ff 1.95 V
-40 C, 0.1 mA) with 8 falling stairs; with twelve Mf1 units
(attempt 2) it was -1.74 A/A with 2 falling stairs. The pull-down still
fell at the larger stairs: the follower halves the shunt's opening as
ca_in falls, but not the fall of ca_in itself (design notes, section 40).
Not kept.

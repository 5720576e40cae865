Drive, attempt 2: a larger input stage, with Rd and Rsh raised
==============================================================

Change: Mf1 and its sources from nine to twelve units (45 to 60 uA), so
that Cf can draw more before Mf1 cuts off; on top of it Rsh from 5 to
10 um, and Rd from 5 to 10 um, so that less of the stage's current goes
into Rd and the shunt as n1 rises.

Run: drive bench of the time (DC stairs of drawn current, gate held) at
ss and ff -40 C, ff 85 C and tt, schematic core as in attempt 1.

Result: smallest slope -5.09 A/A with Rsh at 10 um, -2.80 A/A with Rd
and Rsh at 10 um (ss 1.70 V -40 C, 1 mA), and -1.74 A/A with the
follower of attempt 1 (ff 1.95 V -40 C, 0.1 mA); at ss 1.70 V -40 C and
0.1 mA the supplied current did not settle within a stair. Every version
had falling stairs at the cold corners, and the 15 uA more would take the
quiescent current over its 200 uA limit. Not kept.

LDO150 design notes
===================

Each note records one design failure met while LDO150 was built, with its
cause and the fix that was taken. Figures come from ngspice simulations with
the SKY130 models, and the run that gave each one is named. Notes 1 to 9
were met on the first cut and describe it as it then stood (a 20 uA input
stage, Cf 0.65 pF and Cf3 on the gate), in schematic runs. Notes 10 to 16
were met on the changed core in single-bench ``signoff sim`` runs on the
schematic, before the core's layout was put into the benches. Notes 17 to 20
come from the self-test blocks and the reference (schematic), and notes 21
and 22 from the drawn core.

1. Folding node collapse in the error amplifier
-----------------------------------------------

The first error amplifier had a 30 uA tail and 20 uA folding sources. With
vout pulled low, the vref side of the pair asked for the whole tail, its
folding node fell to the tail voltage, the vref device went into triode and
the tail current returned to the vfb side. The amplifier then held the gate
at the wrong rail and vout stayed at 1.245 V at 1 mA, ss -40 C (operating
point of the loop with ideal bias currents). The fix is a 20 uA tail with
25 uA folding sources, so that neither folding node can be emptied.

2. Threshold of pfet_01v8 on a 1.70 V supply
--------------------------------------------

pfet_01v8 at L = 1 um needs a Vsg of 1.0 V for 1 uA at tt and 1.14 V at ss
-40 C (DC sweep of a 10/1 um device). The PMOS bias diodes of the first
netlist sat at Vsg near 1.4 V and left the mirrors no headroom. Every PMOS
mirror, load and cascode is now pfet_01v8_lvt (0.65 V for 10 uA at tt). The
pass device stays pfet_01v8 at L = 0.18 um, where the threshold is lower.

3. Ratios drawn as one wide device
----------------------------------

In a parameter sweep the 1:4 mirrors were drawn as single devices of four
times the width. A 16/0.5 um nfet with nf = 4 gave 4.28 times the current of
a 4/0.5 um one, and a 16/1 um pfet_01v8_lvt gave 3.6 times, because the kit
picks its model bin by total width and evaluates it at the finger width.
Mf2 then sank about 20% more than Mb2 supplied, and the gate latched low with
vout at 1.78 V. Every ratio in the error amplifier and the core is now built
from repeated identical unit instances.

4. Adaptive bias through the sense device
-----------------------------------------

The first version of LDO150 architecture, section 3, biased the current
amplifier partly from a 1:1000 sense PMOS. Above the pole at ca_in (gm1/Cf),
Cf holds ca_in, so a bias step into n1 flows through Rf and raises n1 by the
step times Rf. Mf2 then pulls the gate down by (gm1 Rf - 1) times the step
and the sense current rises further, which is a positive loop. With the
sensed bias the loop oscillated at 1 mA and 10 mA (small load steps at tt,
ideal bias currents).

A filter in the sense path (100 kohm and 0.2 pF, then 1 Mohm) did not help:
the 10 mA operating point still oscillated at every corner (10 mA small-step
transients of the cascoded core, both filters). The cause is that a larger
stage current raises gm1 Rf, and with it the current gain, while the pole at
n1 (Rf times the gate capacitance of Mf2) stays where it is. The sensed bias
was therefore removed, and the current amplifier ran on a fixed 20 uA input
stage and 40 uA output stage, with the Cf loop's margin at 10 mA short of
the limit. A sensed bias can only help once the n1 pole lies well above the
10 mA crossover, which needs a smaller Mf2 (short channel) or Rf that scales
with 1/gm1. The changed core keeps the bias fixed and lets the sense
current lower Rf instead, through a shunt across it, so the gain falls with
load (notes 12 and 14).

5. Input pole of the current amplifier
--------------------------------------

With Cf = 1 pF and 5 uA in Mf1, the pole at ca_in was near 16 MHz, below the
Cf-loop crossover, and the loop rang at 0.1 mA with a peak of 5 dB (Tian
break at tt, ideal bias currents). Mf1 was raised to 20 uA, with Cf 0.65 pF
and Rf 13 kohm. The changed core runs Mf1 at 30 uA with Cf 0.55 pF.

6. Gate capacitance against the transient
-----------------------------------------

The Cf-loop crossover at 10 mA scales with the pass device's gm over the gate
capacitance, so a capacitor Cf3 from gate to vin lowers it. Cf3 of 16 pF
brought both breaks near 45 degrees at every corner, but the gate then
slewed so slowly that the undershoot grew to 243 to 504 mV and the self-test
failed at every corner (load_step and system benches, all five corners).
Cf3 was set to 5 pF, which left the phase margins short. The changed core
has no Cf3, because its gain schedule holds the 10 mA crossover (note 14).

7. Pass device at fast and hot with no load
-------------------------------------------

At ff 85 C a 600/0.15 um pass device needs only 0.21 V of Vsg for 10 uA, and
the gate would have to sit within 0.21 V of vin, above the error amplifier's
range. vout rose to 1.58 V at 0.1 mA (dc bench, ff 85 C). The pass device is
now 800/0.18 um, which needs 0.35 V there and still gives 10 mA at 0.2 V drop
with the gate at 0.43 V at ss -40 C.

8. Drain voltage of the balancing sources
-----------------------------------------

Mb1 (into n1, near 0.64 V) and Mb2 (into the gate, 0.5 to 1.6 V) saw very
different drain voltages. At ff 85 C the channel-length modulation alone made
Mf2 sink 4.8 uA more than Mb2 supplied, and the error amplifier held vout
49 mV high to cancel it (operating point at 0.1 mA). Both sources are now
cascoded with LVT devices from a common bias, which brought the 0.1 mA
output at ff 85 C to 1.531 V.

9. Margin at the Cf break with the outer loop closed
----------------------------------------------------

The outer loop is compensated by the Cf loop. With the Cf loop broken, the
outer loop alone has right-half-plane poles, and the loop gain at the Cf
break showed a resonance at 3.8 MHz with its phase near 180 degrees at 0.1 mA
(stability bench, tt), from which no margin can be read. The stability bench
now opens the outer loop for AC during the Cf-break runs (a large inductor
in series with the amplifier input and a large capacitor to ground, so the
operating point is unchanged), the way nested loops are analysed inner loop
first.

10. Class-AB drive coupled from n1
----------------------------------

The changed core was first built with a class-AB gate drive. A PMOS pull-up
and an NMOS pull-down had their gates coupled from n1 through 1 pF, each
biased through 160 kohm at 1 uA of rest current. They made the step worse
(load_step bench). The table below compares the core with and without them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Undershoot, with drive
     - Overshoot, with drive
     - Undershoot, without
     - Overshoot, without
   * - tt
     - 35.3 mV
     - 57.4 mV
     - 32.9 mV
     - 51.2 mV
   * - ff 85 C
     - 57.0 mV
     - 71.2 mV
     - 51.5 mV
     - 61.2 mV

Their rest currents did not balance either (3.0 against 1.6 uA at ff 85 C).
Rf holds n1, which swings only 15 to 35 mV during the step, so an
exponential device coupled to n1 gains little. Both paths were removed.
Once the DC servo of note 15 was in, a pull-up alone was tried again and
raised the release overshoot at ss 85 C from 64 to 70 mV, so it was not
kept. The gate is pulled down by Mf2 and pulled up by the 40 uA cascoded
sources and the error amplifier.

11. Gate headroom at fast and hot
---------------------------------

At ff 85 C and 0.1 mA of load, vout sat at 1.571 V. The PMOS
cascodes were biased by a long LVT diode (L = 4 um), which held their
sources 0.47 V below vin, and the gate could not rise far enough to turn
the pass device down. The NMOS cascodes at L = 0.15 um also let Mf2 carry
9% more than Mf1, because their drains sat 57 mV apart. The cascode bias
diode is now L = 1.5 um and the NMOS cascodes L = 0.5 um, which holds Mf2
within 1% of Mf1.

12. Gain schedule at slow and cold
----------------------------------

The first gain schedule was starved at ss -40 C and 1.70 V. Its level
shifter and cascode were standard-Vt, and its diode was a standard-Vt
device with body effect, so the stack needed about 1.95 V. The sense drains
sat within 40 mV of vin, the shunt stayed weak, and pm_cf at 10 mA was 14
to 31 degrees (stability bench). The level shifter, the diode and the shunt
are now LVT devices and the cascode is four times wider, which brought pm_cf
at that point to 57.7 degrees.

13. Divider pole at the outer crossover
---------------------------------------

vfb sees the divider's 40 kohm Thevenin resistance, and with the 0.25 pF of
the error amplifier's input pair it made a pole near 16 MHz, at the outer
loop's crossover. pm_outer at 10 mA was 41.5 degrees at tt (stability
bench). A 1 pF feed-forward MIM capacitor from vout to vfb removes the pole
from the loop, and pm_outer rose to 76.8 degrees.

14. Replica and shunt sizing
----------------------------

The diode that sets the shunt's gate first sat on a one-unit replica of
ca_in. The replica's voltage rose with the sense current, so the shunt grew
too strong at fast process and pm_outer at 10 mA, ff -40 C, was -3.6
degrees. At low loads the shunt did too little, because it acted only above
3 mA, and pm_cf at 1 mA was 5 to 14 degrees (stability_mid bench). The
replica now runs at Mf1's current density (four Mf1 units at 5 uA each),
the shunt is four times the diode, a 5 um Rsh in series caps it, and Cf is
0.55 pF. pm_cf was then 48 degrees or more at every load and corner
(stability and stability_mid benches).

15. Output offset and supply rejection
--------------------------------------

With Mf1 and Mf2 in W = 2, L = 0.15 um units, the output sigma was 20.7 mV
(offset bench, 30 samples at ss -40 C), because their DC current mismatch
reaches vout as that current over gm_ea. PSRR at 1 kHz was 31.5 to 38.9 dB
(psrr bench). The gate was held mostly by the vss-referenced Mf2 branch
(about 280 kohm), while the pass device's gm times ro, about 6.6 at 10 mA,
asks the gate to move 1.15 times vin to hold vout still. Three changes were
tried without success:

- longer NMOS cascodes, which gained 0.3 dB and rang,
- a cascoded source for vcas, which changed nothing,
- input devices at L = 0.25 um, which gained 2.6 dB but lowered pm_cf to
  45.6 degrees.

The fix is a slow DC servo in the error amplifier. An NMOS pair (W = 20,
L = 4 um) at 1.2 uA of tail drives a PMOS mirror with 5 pF to vin, and
eight PMOS units feed the gate against a 5 uA sink. Its DC transconductance
is about a hundred times gm_ea, so the gate's DC current mismatch costs
microvolts at vout, and the loop gain at 1 kHz rises with it. The output
sigma fell to 2.5 mV and PSRR at 1 kHz rose to 59 to 69 dB.

16. Release overshoot at the hot corners
----------------------------------------

The release overshoot stayed at the 60 mV project row at the hot corners
(load_step bench). It was 60.2 mV at ss 85 C, and 59.5 mV with Rf raised
from 34 to 40 kohm. With the servo it grew to 61 to 64 mV, because the
servo's slow correction leaves vout about 7 mV low at 10 mA and the
overshoot is measured from there. A larger servo input resistor or a
smaller servo pair changed nothing. The overshoot row is listed as unmet.

17. Self-test sink spread and edges
-----------------------------------

A sink of plain high_po spread from -15% to +23% of 9.9 mA over the
corners (system bench), outside the 15% row. The step now passes narrow
poly (0.35 um), with a third of the current through the emitter junctions of
substrate PNPs, and holds 8.7 to 11.0 mA with vout held.

In the system bench the sink's edges are stretched by the regulator's own
dip, because the sink current follows vout. The edges are therefore judged
on the sink alone with vout held (sink_block bench) as well as in the
system.

18. Comparator chatter on a slow input
--------------------------------------

With the sequencer's load on its output, the high comparator chattered on a
slowly falling input (window_block bench, 10 mV/us ramp). Its 3 to 5 mV of
hysteresis does not cover the kickback of its own output edge. It was left
as it is, because every step of the test acts on the first high that it
sees, and further edges do not change the verdict. The bench prints the
edges seen on each ramp.

19. Reference start-up and spread
---------------------------------

The first start-up kicked the reference through a capacitor and needed a
fast ramp. A static inverter now watches nbias and holds the start-up
device on while the reference is dead, with 0.1 to 0.27 uA standing. On a
100 ms ramp the start-up device acts only at the cold corners. At the hot
ones the reference leaves its zero state by itself from about 0.2 V of vin
(startup bench).

The reference current goes roughly as 1/(mu R^2), so its spread is set by
the resistor. With high_po it was -27% to +34% over the corners, and with
n-diffusion, which tracks the mobility, it is -16% to +16% (bias bench).

20. Ideal load in the start-up bench
------------------------------------

The start-up bench first loaded vout with an ideal 0.1 mA source, which
pulled vout to -0.5 V while the regulator was off. The load is now a high_po
resistor (0.1 mA at 1.50 V, no current at 0 V).

21. Coupling in the drawn core
------------------------------

In the first drawn core the gate track ran beside n1 and d2, and ca_in
beside n1. They coupled 13 to 14 fF, and pm_cf at 10 mA fell from 55.5
degrees on the schematic to 38.1 degrees extracted (stability bench, with
the earlier Cf and Rf). A fixed track order with supply tracks between these
nets brought the extracted figure to 44.2 degrees.

22. Layout faults in the drawn core
-----------------------------------

The first builds of the drawn core had the faults below, found by its DRC
and LVS and all fixed in the layout script:

- a row channel over the vout bus, which shorted vin to every port,
- tracks cut short by a trunk band placed from the terminal's x position,
- resistor pad offsets and missing via1,
- metal2 spacing, metal3 area and nwell spacing errors.

23. Long tracks on the current amplifier's nodes
------------------------------------------------

With every source, drain and gate track of the drawn core running about
60 um to a trunk band, n1 carried about 97 fF of wiring, ca_in 47 fF and d2
50 fF. The n1 pole fell near 30 MHz, and the extracted pm_cf at 0.3 to
3 mA fell to -16 degrees at ff 1.95 V -40 C (stability_mid bench). Local
tracks on metal4 spines, a folded Rf and Cf's plate tab on the ca_in spine
cut n1 to 40 fF, ca_in to 19 fF and d2 to 26 fF. The margin at ff
1.95 V -40 C stays short (7.3, 24.5 and 43.0 degrees at 0.3, 1 and 3 mA,
extracted), because most of what is left is in the units' own metal.

24. Gain margin of the fast loop
--------------------------------

The fast loop has 48 degrees or more of phase margin on the schematic but
only about 5 dB of gain margin near 100 MHz, where the current amplifier's
poles turn its phase past 180 degrees. The closed loop's sensitivity, read
from the output impedance (damping bench, extracted core), peaks at 3 to
22 dB between 57 and 118 MHz, and at ff 1.95 V -40 C and 1 mA a 50 uA load
step grows into an oscillation. The phase-margin rows do not see this. It
is listed as unmet; the fix needs the current amplifier's poles higher (n1
and d2 capacitance in the drawn core) or a lower fast-loop gain at mid
loads.

25. Weak Cf no longer fails the self-test
-----------------------------------------

With Cf typed as a 5 um square the changed core still passes the self-test
at tt (dip to 1.441 V, release peak 1.532 V, system bench, extracted core),
because the gain schedule and the servo keep the regulator stable. The
planted fault now fails the undershoot row (130.0 mV at tt), which is where
it shows.

26. Q of the current amplifier's input stage
--------------------------------------------

The input stage is a shunt-feedback transimpedance stage whose input
capacitance is Cf itself. Its two poles (Cf at ca_in and the wiring and
Mf2 gates at n1, coupled through Rf) have a Q near 1.4 at light load, so
the Cf loop's gain rose again past its crossover. With the drawn core the
extracted pm_cf at ff 1.95 V -40 C was 7.3, 24.5 and 43.0 degrees at 0.3,
1 and 3 mA and the gain margin 0.3 to 5 dB (stability_mid bench). A
conductance on n1 damps the pair for a few percent of gain. Three ways
were tried (stability_mid, damping and load_step benches, schematic with
the extracted wiring added, then extracted):

- 13 kohm from n1 to the schedule's replica node: 53.8 and 49.8 degrees
  at 0.3 and 1 mA extracted, but the replica moves with the gate through
  the sense devices, which closed a positive loop at DC and turned the
  outer loop's return ratio negative at 3 mA,
- 13 kohm in series with 1.2 or 3 pF to vss: no DC path, but only 39 to
  46 degrees,
- 3.2 kohm to a diode of its own at Mf1's current density (5 uA): 47.3
  degrees or more at every corner and load, extracted.

The third is kept. It costs 5 uA. The closed-loop sensitivity peak fell
from 25.0 to 7.7 dB, the release overshoot rose by 2 to 5 mV and the
undershoot at ff 1.95 V 85 C rose from 45.7 to 51.8 mV. Degenerating the
error amplifier's pair to halve gm_ea lowered the sensitivity peak by a
further 1.7 dB but raised the overshoot at ss 1.70 V 85 C to 86 mV, and
was not kept.

The 50 uA load step that oscillated at ff 1.95 V -40 C and 1 mA before
this change now settles: at 0.3, 1 and 3 mA, ff 1.95 V -40 C and ss 1.70 V
-40 C, under 10 uV of ringing is left 2 us after the step (a one-off deck
run through signoff sim on the extracted core, not kept as a bench).

27. Servo range under a periodic load
-------------------------------------

With Rd in place, a 1 to 9 mA load at 100 MHz pulled the mean output to
1.439 V at ff 1.95 V -40 C and 1.459 V at ss 1.70 V -40 C (ripple bench).
The damped n1 swings less, so Mf2's square law adds less average pull-down
on the gate, and the DC loop must supply the difference. The servo's
output sat with its PMOS units off and the error amplifier 33 mV out of
balance (vfb at 1.167 V). The servo's pull-down is its sink, which was
doubled to 10 uA. The mean is then 1.480 V or more (schematic core with the
drawn core's wiring added), for 5 uA more quiescent current.

28. Capture flops and the fail flag
-----------------------------------

A capture flop set after edge 8 of quiet stays set until done, so it sets
the fail flag on every cycle. A slip that let a second start clear the flag
in step or release would be hidden after any excursion, and shows only when
the flag was set by something that is not held, such as a failed check.
The sequencer bench has a case for that (restart_after_dead_cmp). A start
within two cycles of reset release is not seen as a rising edge, because
the start stages leave reset high, so the tester must wait a few cycles
after reset.

29. Stock flow details
----------------------

OpenSTA takes one derate value a command, so the 5% derate is written as
two set_timing_derate commands. At 45% utilisation detailed routing kept two
violations until its fifth pass, and 40% finishes by the third. The flow's
clock tree put two buffers on each comparator clock net although each has a
single sink, which costs about 10% of the cell area and is harmless at
20 MHz.

30. Gain schedule lag in the model
----------------------------------

With a gain schedule that followed the load at once, the model undershot
31.8 mV against 26.2 mV at tt (21.7%, model bench) and missed the early
spike to 1.510 V, because the transistors' diode node settles slowly (about
q/I) and keeps the gain high for a while. A lag with time constant
q_sched/i_sched, with q_sched fitted on a 0.1 to 1 mA gate step of the
core, brought tt to 1.5%.

31. Input admittance of the current amplifier in the model
----------------------------------------------------------

Fitting only the current amplifier's gain left Cf's series resonance with
the amplifier's input wrong, so the model's output-impedance peak at
0.1 mA was 14.3 dB against 6.1 dB on the transistors and its step rang.
Fitting gain and input admittance together brought the peak to 4.7 dB.

32. False operating points of the model
---------------------------------------

A mobility term that fell as veff squared made the model's pass current
fall at large Vsg, which gave a DC solution with the gate at -4 kV at ss
-40 C, and channel-length modulation written as (1 + lambda vsd) changed
sign in reverse, which gave vout at 2.34 V. The pass law is now monotonic
(positive theta and lambda, lambda on |vsd|), and the gate drives fade at
the rails. Near vin at ff 85 C the cascoded pull-ups lose headroom, which a
fitted exponential knee models to 0.96% where a linear conductance gave
9.6%.

33. Shunt conductance in the model after the damping change
-----------------------------------------------------------

Once Rd was added to the core, the model's undershoot fell 10 to 15% short
of the transistors' at tt and ff -40 C (14.8% at ff 1.95 V -40 C, model
bench). On a large step ca_in falls far below its rest level, and the
shunt across Rf, whose source is ca_in, conducts more, which lowers the
current amplifier's gain just when it is needed. The model's shunt
conductance now grows e-fold for every n_sh Vt of that fall (n_sh = 1.5,
the LVT NMOS slope factor), and the error is 0.6 to 7.0% at every corner.
Extending the large-signal drive fit to faster ramps instead moved the
error at ss 1.70 V -40 C to 18.5%, because past about 20 uA into ca_in the
transistors' drive reverses, which the model's law cannot follow.

34. Feed-forward capacitor and the sensitivity peak
---------------------------------------------------

The divider's 1 pF feed-forward capacitor keeps the outer loop's gain up at
the fast loop's frequencies. Without it the sensitivity peak fell from 7.6
to 4.9 dB at ss 1.70 V -40 C, but pm_outer at ff 1.95 V -40 C and 10 mA
fell to 34.4 degrees, because the divider's pole against the error
amplifier's input returns near 10 MHz. With the input pair cut from
40/1 um to 10/0.5 um to move that pole up, pm_outer held 49.9 degrees and
the peak was 5.9 dB at worst, but the undershoot rose to 69.3 mV at ff
1.95 V 85 C and the overshoot to 89.1 mV, because the error amplifier no
longer sees the step through the capacitor (damping, stability and
load_step benches, extracted core). With 0.5 pF the peak was 7.1 dB. The
1 pF capacitor and the large pair are kept.

35. Release from 10 mA
----------------------

On the release the gain schedule still holds Rf near 5 kohm, because the
sense current falls only as the gate rises, so the fast loop barely moves
n1 (under 10 mV at ss 1.70 V 85 C) and the gate is pulled up by the error
amplifier's 20 uA alone across a 0.55 V swing. That sets the 71 to 76 mV
overshoot at the hot corners. Doubling Rsh kept more fast-loop gain at
10 mA and cut the overshoot to 71.3 mV, but pm_cf at 10 mA fell to 36.4
degrees and the sensitivity peak rose to 11.4 dB, so it was not kept. A
faster release needs more pull-up current on the gate for large errors,
which the quiescent budget (196.9 of 200 uA at tt) does not leave as a
standing current.

36. Release and dip paths in the model
--------------------------------------

Once the release and dip paths were added to the core, the model undershot
34.5 mV against 55.2 mV at tt (37.5%, model bench, schematic). The ramp of
the schedule-lag fixture moved cf_top by 90 mV, which fired the dip path in
the transistors, and the q_sched fitted to that record (1.7e-11 C) kept the
model's gain high for 165 ns. With the ramp held under 25 mV, q_sched fell
to 4.3e-13 C and the error at tt to 2.0% before the paths were modelled.
The paths' coupling capacitors also add about 1 pF at cf_top below 1 MHz,
which the current amplifier's fit had taken as part of Cf.

Each path is now modelled as its RC coupling, a common-source stage whose
output slews between the rails, and a source-degenerated pull device. The
laws are fitted to the core's gate current under cf_top pulses of 5 to
100 mV at light load, and the couplings to the admittance at cf_top below
2 MHz. With the stage's input slope left free, the fit settled on 3 to
6 mV, far from the 40 mV of the input devices in weak inversion, and left
twice the error of a fit with the slope factor fixed at 1.5, which is kept. At
ff 1.95 V 85 C the release pull-up already carries 0.4 uA at rest and adds
2.4e-5 A/V from cf_top to the gate at 1 MHz, so the 5 mV pulses are
weighed like the large ones and the current amplifier is fitted to the
drive less the paths' share. The error is then 4.5% at tt, 1.5% at ss
1.70 V -40 C, 3.5% at ss 1.70 V 85 C, 1.5% at ff 1.95 V -40 C and 3.8% at
ff 1.95 V 85 C. At ss 1.70 V 85 C the transistors undershoot 67.8 mV, so
the model's own 65.4 mV is over the 60 mV of model_undershoot_own.

37. Where the sensitivity peak came from
----------------------------------------

Notes 37 to 43 were met while the fast loop was damped, given a release
path and the core redrawn. The damping bench read 7.62 dB at ss 1.70 V
-40 C and 3 mA and 7.04 dB at ff 1.95 V -40 C and 1 mA on the landed core
(extracted), while the Tian phase margins at both breaks read 47 degrees or
more. The peak is the product of two sensitivities: that of the fast loop
at the cf_top break with the outer loop open, and that of the outer loop
at its break with the fast loop closed. The peak of their product over
frequency matched the bench within 0.1 dB: peaks of 4.9 and 3.4 dB and a
product of 7.7 dB against 7.6 at ss 1.70 V -40 C, 3 mA; 5.6 and 1.9 dB and
7.1 dB against 7.04 at ff 1.95 V -40 C, 1 mA; 4.0 and 3.0 dB at tt, 3 mA
(scratch runs of the stability fixtures with one loop opened, extracted
core). Neither margin alone was
poor; at heavy load the outer loop's crossover, which goes as gm_ea over
the current amplifier's gain times Cf, rose to 15 to 33 MHz, within a
factor of two of the fast loop's 47 to 61 MHz, so each loop's peak
multiplied the other's.

The phases of the fast loop's stages at ss 1.70 V -40 C, 3 mA and 100 MHz
were: Cf into the input stage's impedance 36 degrees, 54 short of the
ideal 90, because Rd loads n1 and the stage's input impedance,
(Rf + Z')/(1 + gm1 Z') with Z' the load at n1, is 3.1 to 6.7 kohm there;
the transimpedance n1/ca_in 152 degrees (28 short); the gate 87 and vout
91. The gain margins at the two breaks were both 10.7 dB, at 108 MHz
(fast loop) and 68 MHz (outer loop).

38. Damping the fast loop
-------------------------

The input stage's pole pair was moved up against the fast loop's
crossover: Mf1 from six to nine units (30 to 45 uA), which lowers the
stage's input impedance, Cf from 0.55 to 0.39 pF, and Rf from 40 to
61 kohm to keep the fast loop's gain at light load. Mf2 and the class-A
pull-up went from eight to seven units (40 to 35 uA), and the replica of
ca_in in the schedule and its level shift to half their currents (saving
12.5 uA), which pays for the input stage. In the final run (signoff run
signoff/ldo.toml, extracted core) the sensitivity peak is 1.15 to 4.04 dB
over the 25 points, at worst 4.04 dB at ff 1.95 V -40 C and 0.3 mA, at 25
to 142 MHz. The 3 dB target is missed at 9 of the 25 points: every load at
ff 1.95 V -40 C, 1 and 3 mA at ss 1.70 V -40 C, 3 and 10 mA at tt. pm_cf is 68.4 degrees or more, and
pm_cf_mid 63.7 or more. The 100 ns step and release show one dip and one
peak each and no ringing (load_step bench, five corners); the 30 ns step
dips to 1.423 V at worst and overshoots once at ff 1.95 V -40 C.

Removing Rd and damping n1 with a capacitor alone let the input stage
resonate and gave false operating points, so Rd to its own diode stays.

39. Release path
----------------

The release path (LDO150 architecture, section 3.1) is a common-source
NMOS stage AC-coupled to cf_top through 0.5 pF and 450 kohm (about 0.25 us),
whose PMOS load is 1.5 times its rest current, so rel_out rests near vin
and the pull-up is off. A rise of cf_top of more than about nVt ln 1.5
swings rel_out down and the LVT pull-up lifts the gate, through 45 kohm
that limits it to about 20 uA. At rest the stage draws 1.17 to 1.63 uA
and the pull-up 2 pA to 0.43 uA (ss 1.70 V -40 C to ff 1.95 V 85 C, 0.1 mA,
operating-point probe on the schematic), within the 5 uA budget of the
design review's G1. The dip path, the same stage in PMOS driving a
degenerated pull-down, draws 4.2 to 6.2 uA.

Three things bounded the path. A load ratio of 1.25 flipped the stage
under mismatch: in 30 seeded samples rel_out left its rest level by up to
1.46 V. A smaller
dead zone, or a stronger pull-up (W3 with a 25 um source resistor),
rectified the periodic load of the ripple bench: its mean output fell to
1.379 V at 100 MHz (extracted core). A pull-up
with no source resistor, and a dip path with no degeneration, formed a
relay loop with the fast loop: a 2.7 V limit cycle in two versions and a
sustained 40 MHz oscillation in a third; a low-pass at the
stages' inputs stopped it but let the overshoot rise to 57 to 82 mV. The
degeneration resistors are kept.

The overshoot fell from 76.4 to 58.1 mV at ss 1.70 V 85 C (36.5 to 58.1
mV over the corners), and the undershoot is 26.5 to 56.6 mV. With 30 ns
edges, which no row judges, the release still reaches 122 mV at ss 1.70
V 85 C (load_step_fast bench). With the coupling capacitor ten times
small (fault release_weak) the overshoot is 81.1 mV.

40. Large-signal drive
----------------------

The drive row is unmet: the gate's pull-down at the end of each ramp of
cf_top rises with the drawn current up to about 26 uA and then falls, at
every corner and both loads (-3.72 A/A at ff 1.95 V -40 C, 0.1 mA, in the
final run). Saving n1, ca_in and the schedule's gate at tt and 0.1 mA
(drive bench with the nodes saved, schematic with the drawn core's wiring
capacitance) showed the cause. As Cf draws more, Mf1's current is
diverted into Rf and ca_in falls, from 0.710 V at rest to 0.638 V at 26 uA
drawn and 0.576 V at 64 uA. The shunt's gate stays at 1.32 V, so its Vgs
grows by the same amount and, in weak inversion, its conductance by about
e-fold every 35 mV. n1 - ca_in then stops near 0.2 V, n1 falls back with
ca_in (0.848 to 0.779 V), and Mf2's pull-down falls from 174 to 73 uA.

Holding the shunt's Vgs (attempt 3) removes the second part but not the
first: with the shunt held, ca_in falls further, Mf1 cuts off, and n1,
held near the diode's level by Rd, still falls with ca_in. A drive that
keeps rising needs a path for the current Cf draws beyond the input
stage's range, for example a clamp on ca_in whose current is fed into n1,
and a schedule that does not move with ca_in; neither is built.

41. The fast loop in dropout
----------------------------

At ss 1.70 V 85 C and 10 mA the pass device is in triode and its gm over
its gds is below 1, so the fast loop's gain, gm of the pass device over the
output conductance times the current amplifier's transimpedance over Cf's
impedance, stays flat near -1.8 dB from 0.1 to 10 MHz: |T| peaks at
-1.76 dB at 0.35 MHz and never crosses 1 (stability bench, extracted
core). Every other point crosses, at 8.3 to 51.4 MHz, within a factor of
2.4 of its 1 mA value. Raising the schedule's Rf at full load there (a
narrower sense cascode, a wider level-shift diode, a larger Rsh) brought
the peak to -0.13 dB at best, and the damping row was lost first (4.45 dB
at ss 1.70 V -40 C, 3 mA). The loop still regulates there with the outer
loop (pm_outer 56.3 degrees or more), and the undershoot at that corner is
56.6 mV.

42. Quiescent current
---------------------

The quiescent current is 197.5 uA at tt (final run), under the 200 uA
limit and 12.5 uA over the 185 uA target. Three cuts were tried and not
kept: the error amplifier's pcas diode at half current starved the folding
sources (fold_b at 0.18 V of Vds at ss 1.70 V -40 C); the core's bias
diodes at half width and half current moved every mirror, because the
kit's models do not scale with W (quiescent current 18 uA lower, but each
ratio off); and the error amplifier's tail at 15 uA. After the first 15 ns
of the 100 ns step the fast loop has spent its gain and the error
amplifier slews the gate through the rest of the ramp; with the smaller
tail its error there was near 60 mV at ff 1.95 V 85 C. The dip path,
which pulls the gate down for the length of a fall of cf_top, now carries
that part, and the tail is back at 20 uA.

43. Faults on the redrawn core
------------------------------

In the first CI run on the redrawn core the faults rf_low and
rf_low_model did not build: Rf typed as 9.5 um does not split into the
layout's four equal bars on the 0.01 um grid, and the layout script
refuses it. The fault now types 9.6 um, still ten times low. The model
fault then failed to run at ff 1.95 V 85 C, because the fitted schedule
charge q_sched of a core with Rf ten times low lies at 7.2e-11 C, above
the grid's top of 3.2e-11 C. The grid now runs to 1e-9 C at the same
quarter-decade points, and the design's own fits are unchanged (1.06e-12,
1.30e-12 and 1.60e-12 C at ff 1.95 V 85 C, tt and ss 1.70 V 85 C). With
the final core the transistors undershoot 56.6 mV at ss 1.70 V 85 C and
the model 54.1 mV, so model_undershoot_own is met there (note 36).

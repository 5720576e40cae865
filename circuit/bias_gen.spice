* ----------------------------------------------------------------------------
* bias_gen.spice        constant-gm bias reference with start-up
* ----------------------------------------------------------------------------

.subckt bias_gen vin vss ib_ea ib_core ib_test ib_sink

* ----------------------------------------------------------------------------
* Reference core
* ----------------------------------------------------------------------------
* Every matched device is built from fingers 7 um wide. ngspice picks the
* SKY130 model bin by total width but evaluates it at the finger width, so
* narrower fingers fall outside their bin once nf > 1 (W=4 nf=2 L=3 stops
* with a negative Vsat).

* NMOS diode, 2 x 1 uA in moderate inversion
XMN1  nbias  nbias vss    vss sky130_fd_pr__nfet_01v8     W=14  L=1 nf=2  ad=2.03  as=4.06  pd=14.58  ps=29.16
* 8x the diode's fingers for about 75 mV across R
XMN2  pbias  nbias source vss sky130_fd_pr__nfet_01v8     W=112 L=1 nf=16 ad=16.24 as=18.27 pd=116.64 ps=131.22
* 316 squares of n-diffusion for 2 uA a branch at tt. The reference current
* goes roughly as 1/(mu R^2), and high_po (14% corners, 0.05%/K) left it at
* -27% to +34% over the corners. N-diffusion has 10% corners and 0.14%/K,
* which tracks the mobility and holds it within -16% to +16%.
XR1   source vss   vss        sky130_fd_pr__res_generic_nd w=1 l=316

* PMOS mirror, 2 x 1 uA. Low-threshold devices because a standard pfet_01v8
* at 1 uA needs 1.2 V of Vsg at -40 C and leaves no headroom at 1.70 V.
* L = 8 holds each output within 1.6% from 0 V up to vin - 0.45 V.
XMP1  nbias  pbias vin    vin sky130_fd_pr__pfet_01v8_lvt W=14  L=8 nf=2  ad=2.03  as=4.06  pd=14.58  ps=29.16
XMP2  pbias  pbias vin    vin sky130_fd_pr__pfet_01v8_lvt W=14  L=8 nf=2  ad=2.03  as=4.06  pd=14.58  ps=29.16

* ----------------------------------------------------------------------------
* Outputs, 1 uA a finger at tt
* ----------------------------------------------------------------------------

* 10 uA to the error amplifier
XMP3  ib_ea   pbias vin vin sky130_fd_pr__pfet_01v8_lvt W=70 L=8 nf=10 ad=10.15 as=12.18 pd=72.9  ps=87.48
* 5 uA to the current amplifier
XMP4  ib_core pbias vin vin sky130_fd_pr__pfet_01v8_lvt W=35 L=8 nf=5  ad=6.09  as=6.09  pd=43.74 ps=43.74
* 5 uA to the window comparators, carries nothing when their diode is off
XMP5  ib_test pbias vin vin sky130_fd_pr__pfet_01v8_lvt W=35 L=8 nf=5  ad=6.09  as=6.09  pd=43.74 ps=43.74
* 2 uA to the load sink's gate slew
XMP6  ib_sink pbias vin vin sky130_fd_pr__pfet_01v8_lvt W=14 L=8 nf=2  ad=2.03  as=4.06  pd=14.58  ps=29.16

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* A static inverter watches nbias, so the start-up does not depend on the
* vin ramp rate. While the reference is dead the weak pull-up holds wake high
* and the start-up device pulls pbias down. Once the reference runs, the
* sense device sinks several times what the pull-up sources and wake sits a
* few mV above vss.

* weak pull-up, eight 0.42/20 um in series for 0.1 to 0.27 uA. LVT, so that
* wake follows vin from about 0.4 V.
XMP7a wake_1 vss vin    vin sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP7b wake_2 vss wake_1 vin sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP7c wake_3 vss wake_2 vin sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP7d wake_4 vss wake_3 vin sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP7e wake_5 vss wake_4 vin sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP7f wake_6 vss wake_5 vin sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP7g wake_7 vss wake_6 vin sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP7h wake   vss wake_7 vin sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* sense device, one reference finger (1 uA)
XMN3  wake  nbias vss vss sky130_fd_pr__nfet_01v8 W=7 L=1 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* start-up device, small so that ib_ea peaks at 45 uA or less on a 1 us ramp
XMN4  pbias wake  vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_gen

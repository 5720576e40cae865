* ----------------------------------------------------------------------------
* load_sink.spice       switched self-test load with slewed edges
* ----------------------------------------------------------------------------

.subckt load_sink vin vss vout test_en sink_en ib_sink

* ----------------------------------------------------------------------------
* Logic at vin level
* ----------------------------------------------------------------------------
* test_en and sink_en come from vccd, which can sit 0.35 V below vin, so the
* PMOS devices that they drive are long standard-Vt parts that stay off there.

XMPI  ten_b   test_en vin   vin sky130_fd_pr__pfet_01v8     W=1 L=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI  ten_b   test_en vss   vss sky130_fd_pr__nfet_01v8     W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* en_b = not (test_en and sink_en)
XMPA  en_b    test_en vin   vin sky130_fd_pr__pfet_01v8     W=1 L=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB  en_b    sink_en vin   vin sky130_fd_pr__pfet_01v8     W=1 L=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA  en_b    test_en stack vss sky130_fd_pr__nfet_01v8     W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB  stack   sink_en vss   vss sky130_fd_pr__nfet_01v8     W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Base load, 0.1 mA
* ----------------------------------------------------------------------------

* 14.7 kohm and a 0.2 kohm switch, 100 uA at 1.50 V
XRB   vout    base    vss sky130_fd_pr__res_high_po w=1 l=44
XMSB  base    test_en vss   vss sky130_fd_pr__nfet_01v8     W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Slew bias
* ----------------------------------------------------------------------------
* Units are W=2 L=4 NMOS and W=2 L=2 PMOS_lvt. ib_sink (2 uA) feeds five
* units, so each carries 0.4 uA and the gate is driven with 0.8 uA.

* ib_sink diode, cut and grounded while test_en is low
XMSD  ib_sink test_en nsink vss sky130_fd_pr__nfet_01v8     W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDG  nsink   ten_b   vss   vss sky130_fd_pr__nfet_01v8     W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1  nsink   nsink   vss   vss sky130_fd_pr__nfet_01v8     W=2 L=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2  nsink   nsink   vss   vss sky130_fd_pr__nfet_01v8     W=2 L=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3  nsink   nsink   vss   vss sky130_fd_pr__nfet_01v8     W=2 L=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4  nsink   nsink   vss   vss sky130_fd_pr__nfet_01v8     W=2 L=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5  nsink   nsink   vss   vss sky130_fd_pr__nfet_01v8     W=2 L=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* two units into the PMOS diode
XMF1  psink   nsink   vss   vss sky130_fd_pr__nfet_01v8     W=2 L=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2  psink   nsink   vss   vss sky130_fd_pr__nfet_01v8     W=2 L=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0  psink   psink   vin   vin sky130_fd_pr__pfet_01v8_lvt W=2 L=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-up source, 0.8 uA
XMP1  pull    psink   vin   vin sky130_fd_pr__pfet_01v8_lvt W=2 L=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-down sink, two units (0.8 uA)
XMN1  push    nsink   vss   vss sky130_fd_pr__nfet_01v8     W=2 L=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2  push    nsink   vss   vss sky130_fd_pr__nfet_01v8     W=2 L=4    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Gate drive
* ----------------------------------------------------------------------------
* The sources slew the bare switch gate. A Miller capacitor would make the
* edge follow the MIM corner on top of ib_sink's, which already spans -27%
* to +34%. Without one, the edge is set by the switch's gate charge per unit
* of conductance (L^2 over mobility), and the mobility's fall with
* temperature offsets the rise of the PTAT bias.

XMGP  gate    en_b    pull  vin sky130_fd_pr__pfet_01v8     W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN  gate    en_b    push  vss sky130_fd_pr__nfet_01v8     W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the gate down while test_en is low, when the sources carry nothing
XMGH  gate    ten_b   vss   vss sky130_fd_pr__nfet_01v8     W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Step load, 9.9 mA
* ----------------------------------------------------------------------------
* The step is vout over high_po, whose sheet corner (+14%, -15%) is the
* floor of its spread. The poly is drawn at its minimum width of 0.35 um,
* where the kit's poly CD, which follows the transistor corner, moves the
* width 3% against the sheet corner at the signed-off corners. A third of
* the current passes the emitter junctions of substrate PNPs, whose falling
* Veb cancels the poly's +0.05%/K. The step spans 8.7 to 11.0 mA over the
* corners with vout held at 1.49 V.
*
* The poly carries about 0.5 mA/um of width, three times the usual density,
* which the 4 us step allows.

* main path, 6.5 mA at tt
XR1   vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR2   vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR3   vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR4   vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR5   vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR6   vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR7   vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR8   vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR9   vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR10  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR11  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR12  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR13  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR14  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR15  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR16  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR17  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR18  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR19  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR20  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR21  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR22  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR23  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR24  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR25  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR26  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR27  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR28  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR29  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR30  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR31  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR32  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR33  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR34  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR35  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR36  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR37  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR38  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR39  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR40  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR41  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38
XR42  vout    drain   vss sky130_fd_pr__res_high_po w=0.35 l=7.38

* PNP path, 3.1 mA at tt, 0.35 mA an emitter to stay near the model's knee
* current. The bases hang on the switch drain, so the PNPs are off while
* the switch is open and drain sits at vout. Their collectors are the
* substrate, so the switch carries only their base current.
XE1   vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE2   vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE3   vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE4   vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE5   vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE6   vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE7   vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE8   vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE9   vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE10  vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE11  vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE12  vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE13  vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE14  vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE15  vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE16  vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE17  vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7
XE18  vout    emit    vss sky130_fd_pr__res_high_po w=0.35 l=3.7

XQ1   vss     drain   emit sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2   vss     drain   emit sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3   vss     drain   emit sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ4   vss     drain   emit sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ5   vss     drain   emit sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ6   vss     drain   emit sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ7   vss     drain   emit sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8   vss     drain   emit sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ9   vss     drain   emit sky130_fd_pr__pnp_05v5_W3p40L3p40

* switch, twelve 10 um fingers, about 6 ohm; its gate charge sets the edges
XMS   drain   gate    vss   vss sky130_fd_pr__nfet_01v8     W=120 L=0.15 nf=12 ad=17.4 as=18.85 pd=126.96 ps=137.54

.ends load_sink

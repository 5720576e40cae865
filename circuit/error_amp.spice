* ----------------------------------------------------------------------------
* error_amp.spice       folded-cascode error amplifier
* ----------------------------------------------------------------------------
* NMOS pair at the 1.20 V reference, LVT PMOS folding sources and cascodes,
* long-channel NMOS mirror. The output is on the vref side, so a rising vfb
* raises the pass gate. Every ratio is made of repeated unit devices, because
* the kit's models do not scale exactly with W or nf.

.subckt error_amp vin vss vref vfb gate ib_ea

* ---------------------------------------------------------------------------
* Bias from ib_ea (10 uA)
* ---------------------------------------------------------------------------
XMB1   ib_ea ib_ea vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail 20 uA, two units
XMT1   tail  ib_ea vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2   tail  ib_ea vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 5 uA each into the PMOS bias diodes
XMB2   pbias ib_ea vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3   pcas  ib_ea vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folding-source diode, one unit of 5 uA
XMP0   pbias pbias vin vin sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode-bias diode, long so that the folding sources keep about 0.3 V
XMP9   pcas  pcas  vin vin sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Input pair, 10 uA each in weak inversion for about 0.3 mS
* ---------------------------------------------------------------------------
XM1    fold_a vfb  tail vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35
XM2    fold_b vref tail vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35

* ---------------------------------------------------------------------------
* Folding sources, five units (25 uA) a side
* ---------------------------------------------------------------------------
* Each side must carry more than the whole tail, or a large error collapses
* the folding node and hands the tail back to the wrong input.
XM3a   fold_a pbias vin vin sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3b   fold_a pbias vin vin sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3c   fold_a pbias vin vin sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3d   fold_a pbias vin vin sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3e   fold_a pbias vin vin sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4a   fold_b pbias vin vin sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4b   fold_b pbias vin vin sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4c   fold_b pbias vin vin sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4d   fold_b pbias vin vin sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4e   fold_b pbias vin vin sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Cascodes and mirror, 15 uA a branch
* ---------------------------------------------------------------------------
XM5    mir  pcas fold_a vin sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6    gate pcas fold_b vin sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* long so that the Vds difference between the sides costs under 1 mV
XM7    mir  mir  vss  vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8    gate mir  vss  vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* DC servo, 1.2 uA tail
* ---------------------------------------------------------------------------
* A slow second stage in parallel with the folded cascode. Its DC
* transconductance is about a hundred times gm_ea, so the current
* amplifier's DC mismatch at the gate costs microvolts instead of
* 3.6 mV per uA, and the loop gain at 1 kHz gains about 25 dB. Cs puts its
* crossing with gm_ea near 100 kHz, far below the outer loop's crossover.
XST    s_tail ib_ea  vss    vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 64 kohm keeps the pair's 0.6 pF off vfb above a few MHz
XRSF   vfb    s_fb   vss sky130_fd_pr__res_high_po w=0.35 l=70
* 80 um2 a side for about 1 mV of offset at vout
XS1    s_out  s_fb   s_tail vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XS2    s_dio  vref   s_tail vss sky130_fd_pr__nfet_01v8 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSP1   s_dio  s_dio  vin    vin sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP2   s_out  s_dio  vin    vin sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 pF to vin, so s_out follows vin and the output devices see no ripple
XCS    s_out  vin    sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* eight load units into the gate (10 uA) against two 5 uA sinks. The sinks
* set how far the servo can pull the gate down, and a 1 to 9 mA load at
* 100 MHz needs more than one sink's 5 uA at -40 C (ripple bench).
XSOa   gate   s_out  vin    vin sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSOb   gate   s_out  vin    vin sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSOc   gate   s_out  vin    vin sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSOd   gate   s_out  vin    vin sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSOe   gate   s_out  vin    vin sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSOf   gate   s_out  vin    vin sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSOg   gate   s_out  vin    vin sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSOh   gate   s_out  vin    vin sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBa   gate   ib_ea  vss    vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSBb   gate   ib_ea  vss    vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends error_amp

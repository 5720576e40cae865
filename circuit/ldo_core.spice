* ----------------------------------------------------------------------------
* ldo_core.spice        pass device, current amplifier and gain schedule
* ----------------------------------------------------------------------------
* Cf and the coupling capacitors of the release and dip paths are the only
* capacitive paths from vout into the gate drive. Their top plates are the
* pin cf_top, which ldo_top joins to vout, so one break cuts the whole fast
* loop. Ratios are repeated unit devices, because the kit's models do not
* scale exactly with W or nf.

.subckt ldo_core vin vss gate vout cf_top ib_core load_sense

* ---------------------------------------------------------------------------
* Pass and sense devices
* ---------------------------------------------------------------------------
* 10 mA at 0.2 V drop with the gate at 0.43 V at ss -40 C. L is 0.18 rather
* than 0.15 so that a bare 0.1 mA load at ff 85 C still needs 0.53 V of Vsg.
XMP    vout    gate    vin     vin sky130_fd_pr__pfet_01v8     W=800 L=0.18 nf=80 ad=116 as=122 pd=1623 ps=1706
* 1:1000 replica for load_hi
XMS    load_sense gate vin   vin sky130_fd_pr__pfet_01v8     W=0.8 L=0.18 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
* two 1:1000 replicas for the gain schedule
XMG1   sched_d gate    vin     vin sky130_fd_pr__pfet_01v8     W=0.8 L=0.18 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
XMG2   sched_d gate    vin     vin sky130_fd_pr__pfet_01v8     W=0.8 L=0.18 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18

* ---------------------------------------------------------------------------
* Bias: ib_core (5 uA) to a PMOS diode, 5 uA a unit
* ---------------------------------------------------------------------------
XMN1   ib_core ib_core vss     vss sky130_fd_pr__nfet_01v8     W=2   L=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2   pdiode  ib_core vss     vss sky130_fd_pr__nfet_01v8     W=2   L=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB0   pdiode  pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS cascode bias. L matches the cascodes' so that their sources sit
* about 0.3 V below vin at every corner, which leaves the gate room to
* reach vin - 0.45 V at ff 85 C.
XMN5   pcc     ib_core vss     vss sky130_fd_pr__nfet_01v8     W=2   L=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC   pcc     pcc     vin     vin sky130_fd_pr__pfet_01v8_lvt W=1   L=1.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascode bias, standard-Vt diode under LVT cascodes
XMB3   vcas    pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB   vcas    vcas    vss     vss sky130_fd_pr__nfet_01v8     W=1   L=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascoded sources: nine units into n1 under six cascodes, seven into the
* gate. The class-A pull-up is one unit less than before, because the
* release path carries the large rises.
XMB1a  pc1     pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1b  pc1     pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1c  pc1     pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1d  pc1     pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1e  pc1     pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1f  pc1     pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1g  pc1     pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1h  pc1     pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1i  pc1     pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC1a n1      pcc     pc1     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC1b n1      pcc     pc1     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC1c n1      pcc     pc1     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC1d n1      pcc     pc1     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC1e n1      pcc     pc1     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC1f n1      pcc     pc1     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2a  pc2     pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2b  pc2     pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2c  pc2     pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2d  pc2     pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2e  pc2     pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2f  pc2     pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2g  pc2     pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC2a gate    pcc     pc2     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC2b gate    pcc     pc2     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC2c gate    pcc     pc2     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC2d gate    pcc     pc2     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC2e gate    pcc     pc2     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC2f gate    pcc     pc2     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC2g gate    pcc     pc2     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Current amplifier: input stage, 45 uA
* ---------------------------------------------------------------------------
* Zin of the stage against Cf sets the fast loop's first pole, so Mf1 takes
* nine units. Its current also bounds the drive: Cf can draw up to the stage's
* bias less what Rd takes before Mf1 runs out.
XMF1a  d1      ca_in   vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF1b  d1      ca_in   vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF1c  d1      ca_in   vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF1d  d1      ca_in   vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF1e  d1      ca_in   vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF1f  d1      ca_in   vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF1g  d1      ca_in   vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF1h  d1      ca_in   vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF1i  d1      ca_in   vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L = 0.5 cascodes, so that n1 and the gate's swing move Mf1's and Mf2's
* drains by under 10 mV and their currents stay equal
XMC1a  n1      vcas    d1      vss sky130_fd_pr__nfet_01v8_lvt W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1b  n1      vcas    d1      vss sky130_fd_pr__nfet_01v8_lvt W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1c  n1      vcas    d1      vss sky130_fd_pr__nfet_01v8_lvt W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1d  n1      vcas    d1      vss sky130_fd_pr__nfet_01v8_lvt W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1e  n1      vcas    d1      vss sky130_fd_pr__nfet_01v8_lvt W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1f  n1      vcas    d1      vss sky130_fd_pr__nfet_01v8_lvt W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Rf, 61 kohm at light load
XRF    n1      ca_in   vss     sky130_fd_pr__res_high_po w=0.5 l=95
* Rd to a diode at Mf1's current density loads n1 with about 10 kohm,
* which halves the Q of the input stage's pole pair (Cf against n1 through
* Rf) for about 5% of its gain. Both ends sit at Mf1's Vgs, so it carries
* no standing current. The diode has its own source, because the schedule's
* replica moves with the gate and would close a positive loop at DC.
XRD    n1      dref    vss     sky130_fd_pr__res_high_po w=0.5 l=5
XMB5   dref    pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDR   dref    dref    vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Current amplifier: output stage, seven units of Mf1 (35 uA)
* ---------------------------------------------------------------------------
XMF2a  d2      n1      vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2b  d2      n1      vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2c  d2      n1      vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2d  d2      n1      vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2e  d2      n1      vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2f  d2      n1      vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2g  d2      n1      vss     vss sky130_fd_pr__nfet_01v8     W=2   L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2a  gate    vcas    d2      vss sky130_fd_pr__nfet_01v8_lvt W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2b  gate    vcas    d2      vss sky130_fd_pr__nfet_01v8_lvt W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2c  gate    vcas    d2      vss sky130_fd_pr__nfet_01v8_lvt W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2d  gate    vcas    d2      vss sky130_fd_pr__nfet_01v8_lvt W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2e  gate    vcas    d2      vss sky130_fd_pr__nfet_01v8_lvt W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2f  gate    vcas    d2      vss sky130_fd_pr__nfet_01v8_lvt W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2g  gate    vcas    d2      vss sky130_fd_pr__nfet_01v8_lvt W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Gain schedule: Rf shunted as the load rises
* ---------------------------------------------------------------------------
* The schedule replicas' current passes an LVT PMOS cascode whose gate
* sits one Vsg below vout, four times wider than that Vsg's diode, so
* their drains stay near vout at 10 mA and they follow the pass device
* into triode at dropout.
XMLS   shift   shift   vout    vin sky130_fd_pr__pfet_01v8_lvt W=1   L=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNLS   shift   ib_core vss     vss sky130_fd_pr__nfet_01v8     W=1   L=2    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCG   sched_g shift   sched_d vin sky130_fd_pr__pfet_01v8_lvt W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LVT diode on a replica of ca_in (two Mf1 units at 5 uA each), so the
* shunt's Vgs is the diode's own and the stack fits 1.70 V at -40 C. The
* sense current into the replica lifts it at full load, which is part of
* the schedule's shape.
XMB4a  replica pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4b  replica pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=4   L=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRR   replica replica vss     vss sky130_fd_pr__nfet_01v8     W=4   L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDG   sched_g sched_g replica vss sky130_fd_pr__nfet_01v8_lvt W=1   L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Shunt conductance is four times the diode's gm, so Rf falls from 61
* kohm at 0.1 mA to about 4 kohm at 10 mA. Rsh caps the shunt, because
* the outer loop's crossover rises as Rf falls.
XMSH   shunt   sched_g ca_in   vss sky130_fd_pr__nfet_01v8_lvt W=4   L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSH   n1      shunt   vss     sky130_fd_pr__res_high_po w=0.5 l=5

* ---------------------------------------------------------------------------
* Sensing capacitor, 0.39 pF
* ---------------------------------------------------------------------------
* Smaller than the 0.55 pF of the first core, so that the input stage's
* pole stays three times above the fast loop's crossover at 0.3 to 3 mA.
XCF    cf_top  ca_in   sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ---------------------------------------------------------------------------
* Release path
* ---------------------------------------------------------------------------
* A common-source stage, AC-coupled to cf_top, whose PMOS load is 1.5 times
* its rest current, so rel_out sits near vin and the pull-up is off. A rise
* of cf_top of more than about nVt ln 1.5 swings rel_out down and the
* pull-up lifts the gate. 450 kohm and 0.5 pF give a 0.25 us coupling, and
* the pull-up's 45 kohm source resistor limits it to about 20 uA. A
* stronger pull-up rectifies a periodic load into a low mean output.
XRB1a  rel_ref pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=1   L=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB1b  rel_ref pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=1   L=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRRP   rel_ref rel_ref vss     vss sky130_fd_pr__nfet_01v8     W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRRB   rel_ref rel_in  vss     sky130_fd_pr__res_high_po w=0.35 l=500
XCRB   cf_top  rel_in  sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRA    rel_out rel_in  vss     vss sky130_fd_pr__nfet_01v8     W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRLa   rel_out pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=1   L=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRLb   rel_out pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=1   L=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRLc   rel_out pdiode  vin     vin sky130_fd_pr__pfet_01v8_lvt W=1   L=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPU   gate    rel_out rel_src vin sky130_fd_pr__pfet_01v8_lvt W=2   L=0.5  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSU   vin     rel_src vss     sky130_fd_pr__res_high_po w=0.35 l=50

* ---------------------------------------------------------------------------
* Dip path
* ---------------------------------------------------------------------------
* The same stage in PMOS, so a fall of cf_top swings dip_out up and the
* pull-down draws the gate down for the length of a load ramp, which the
* error amplifier alone would slew with a 60 mV error.
XDB1a  dip_ref ib_core vss     vss sky130_fd_pr__nfet_01v8     W=1   L=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB1b  dip_ref ib_core vss     vss sky130_fd_pr__nfet_01v8     W=1   L=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRP   dip_ref dip_ref vin     vin sky130_fd_pr__pfet_01v8     W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRDB   dip_ref dip_in  vss     sky130_fd_pr__res_high_po w=0.35 l=500
XCDB   cf_top  dip_in  sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XDA    dip_out dip_in  vin     vin sky130_fd_pr__pfet_01v8     W=4   L=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDLa   dip_out ib_core vss     vss sky130_fd_pr__nfet_01v8     W=1   L=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLb   dip_out ib_core vss     vss sky130_fd_pr__nfet_01v8     W=1   L=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLc   dip_out ib_core vss     vss sky130_fd_pr__nfet_01v8     W=1   L=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPD   gate    dip_out dip_src vss sky130_fd_pr__nfet_01v8_lvt W=1   L=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSD   dip_src vss     vss     sky130_fd_pr__res_high_po w=0.35 l=50

.ends ldo_core

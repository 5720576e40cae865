* LDO150 gate pull-down against current drawn through the Cf break
* ----------------------------------------------------------------------------
* drive.sp              gate pull-down against drawn Cf current
* ----------------------------------------------------------------------------

.include $ROOT/circuit/ldo_top.spice
.include $ROOT/benches/common.inc

rten  test_en 0 1k
rchk  check   0 1k
rsnk  sink_en 0 1k

* ----------------------------------------------------------------------------
* Reference regulator at the row's load
* ----------------------------------------------------------------------------

xref  vin 0 vout_ref vref test_en check sink_en ref_lo ref_hi ref_load ldo_top
iref  vout_ref 0 {iload}

* ----------------------------------------------------------------------------
* Core under test, with the blocks that load its bias and sense pins
* ----------------------------------------------------------------------------
* ib_ea goes to a diode like the error amplifier's own, so that the error
* amplifier does not drive the held gate.

xbias   vin 0 ib_ea ib_core ib_test ib_sink bias_gen
xcore   vin 0 gate vout cf_top ib_core load_sense ldo_core
xdiv    vout 0 vfb sense_lo sense_hi fb_divider
xcmp    vin 0 vref sense_lo sense_hi test_en check ib_test load_sense
+       cmp_lo cmp_hi load_hi window_comp
xsink   vin 0 vout test_en sink_en ib_sink load_sink
xdiode  ib_ea ib_ea 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pass device off until the reference's gate level is known
vhold   vout    0       1.50
vgate   gate    0       {vdd}

* cf_top has no DC path inside the core. 10 Gohm to vout gives the operating
* point one and takes under 3 nA from the staircase as cf_top ramps down.
rtop    cf_top  vout    10g

* ----------------------------------------------------------------------------
* Staircase drawn out of cf_top
* ----------------------------------------------------------------------------
* 50 ns stairs with 1 ns edges from 1.2 us, after the reference's run has
* ended, so the core under test also settles for 1.2 us at zero current.
* The undershoot row's step (0.1 to 10 mA in 100 ns) draws at most 3.4 uA
* through Cf, which is 0.55 pF times load_step's vout_fall_v_per_us (6.1
* V/us at ff 85 C). The top stair of 25 uA is therefore 7.4 to 9.3 times
* that peak over the corners, short of ten. Ten times lies above the input
* stage's 30 uA bias, beyond which the core has no steady state to sample.

vdraw   cf_top  draw    0
idraw   draw    0       pwl(
+        0 0        1200n 0        1201n 0.5u     1250n 0.5u
+    1251n 1u       1300n 1u       1301n 2u       1350n 2u
+    1351n 3u       1400n 3u       1401n 4u       1450n 4u
+    1451n 5u       1500n 5u       1501n 6u       1550n 6u
+    1551n 7u       1600n 7u       1601n 8u       1650n 8u
+    1651n 9u       1700n 9u       1701n 10u      1750n 10u
+    1751n 11u      1800n 11u      1801n 12u      1850n 12u
+    1851n 13u      1900n 13u      1901n 14u      1950n 14u
+    1951n 15u      2000n 15u      2001n 16u      2050n 16u
+    2051n 17u      2100n 17u      2101n 18u      2150n 18u
+    2151n 19u      2200n 19u      2201n 20u      2250n 20u
+    2251n 21u      2300n 21u      2301n 22u      2350n 22u
+    2351n 23u      2400n 23u      2401n 24u      2450n 24u
+    2451n 25u      2500n 25u
+       )

.control
set num_threads=1
unset wr_singlescale
unset wr_vecnames
save v(xref.xloop.gate) v(vout_ref) i(vgate) i(vdraw)

* ----------------------------------------------------------------------------
* Reference gate
* ----------------------------------------------------------------------------
* Read from a transient rather than an operating point, because a failed
* operating point silently becomes a transient one.

tran 1n 1u
meas tran ref_gate_v    avg v(xref.xloop.gate) from=0.5u to=1u
meas tran ref_gate_pp_v pp  v(xref.xloop.gate) from=0.5u to=1u
meas tran ref_vout_v    avg v(vout_ref)        from=0.5u to=1u
if (abs(ref_vout_v - 1.5) > 0.0375) | (ref_gate_pp_v > 1m)
  echo "ERROR: the reference regulator is out of regulation or still moving"
end

* ----------------------------------------------------------------------------
* Staircase with the gate held
* ----------------------------------------------------------------------------

alter vgate dc = $&ref_gate_v
tran 0.5n 2.5u
* current that vgate drives into the gate
let supplied = -i(vgate)
wrdata drive.txt i(vdraw) supplied
.endc
.end

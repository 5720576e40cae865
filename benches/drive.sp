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


* ----------------------------------------------------------------------------
* Ramps of cf_top
* ----------------------------------------------------------------------------
* cf_top is driven through vdraw by ramps of rising slope. Each falls for
* 250 ns, returns to vout's level over 600 ns and rests 150 ns. A ramp's
* current divides between Cf and the coupling capacitors of the release
* and dip paths. The undershoot row's step (0.1 to 10 mA in 100 ns) makes
* vout fall at most 6.1 V/us (load_step's vout_fall_v_per_us, ff 85 C),
* which draws 2.4 uA through Cf, and the steepest ramp here, 65 V/us, draws
* ten times that through Cf.

.param tfirst = 1.2u
.param tramp  = 250n
.param tcycle = 1u
vdraw   cf_top  draw    0
vramp   draw    0       pwl(0 1.5 {tfirst} 1.5
+ {tfirst+0*tcycle} 1.5 {tfirst+0*tcycle+tramp} {1.5-1e6*tramp} {tfirst+0*tcycle+tramp+600n} 1.5
+ {tfirst+1*tcycle} 1.5 {tfirst+1*tcycle+tramp} {1.5-3e6*tramp} {tfirst+1*tcycle+tramp+600n} 1.5
+ {tfirst+2*tcycle} 1.5 {tfirst+2*tcycle+tramp} {1.5-6e6*tramp} {tfirst+2*tcycle+tramp+600n} 1.5
+ {tfirst+3*tcycle} 1.5 {tfirst+3*tcycle+tramp} {1.5-10e6*tramp} {tfirst+3*tcycle+tramp+600n} 1.5
+ {tfirst+4*tcycle} 1.5 {tfirst+4*tcycle+tramp} {1.5-15e6*tramp} {tfirst+4*tcycle+tramp+600n} 1.5
+ {tfirst+5*tcycle} 1.5 {tfirst+5*tcycle+tramp} {1.5-20e6*tramp} {tfirst+5*tcycle+tramp+600n} 1.5
+ {tfirst+6*tcycle} 1.5 {tfirst+6*tcycle+tramp} {1.5-27e6*tramp} {tfirst+6*tcycle+tramp+600n} 1.5
+ {tfirst+7*tcycle} 1.5 {tfirst+7*tcycle+tramp} {1.5-35e6*tramp} {tfirst+7*tcycle+tramp+600n} 1.5
+ {tfirst+8*tcycle} 1.5 {tfirst+8*tcycle+tramp} {1.5-45e6*tramp} {tfirst+8*tcycle+tramp+600n} 1.5
+ {tfirst+9*tcycle} 1.5 {tfirst+9*tcycle+tramp} {1.5-55e6*tramp} {tfirst+9*tcycle+tramp+600n} 1.5
+ {tfirst+10*tcycle} 1.5 {tfirst+10*tcycle+tramp} {1.5-65e6*tramp} {tfirst+10*tcycle+tramp+600n} 1.5)

.control
set num_threads=1
unset wr_singlescale
unset wr_vecnames
save v(xref.xloop.gate) v(vout_ref) i(vgate) i(vdraw) v(draw)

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
tran 0.5n 12.2u
let supplied = -i(vgate)
let drawn = i(vdraw)
wrdata drive.txt drawn supplied v(draw)
.endc
.end

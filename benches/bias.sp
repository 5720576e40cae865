bias_gen start-up, output currents and compliance
* ----------------------------------------------------------------------------
* bias.sp               bias_gen start-up, output currents and compliance
* ----------------------------------------------------------------------------

.param tramp = 1u

* ----------------------------------------------------------------------------
* Reference under test, loaded as in the regulator
* ----------------------------------------------------------------------------

vsupply  vsup   0      pwl(0 0 {tramp} {vdd})
rsupply  vsup   vsl    0.5
lsupply  vsl    vin    1n
csupply  vin    0      200p
xbias    vin 0 ib_ea ib_core ib_test ib_sink bias_gen

* error amplifier diode
vea      ib_ea   ea_d   0
xlea     ea_d    ea_d   0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* current amplifier diode
vcore    ib_core core_d 0
xlcore   core_d  core_d 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* window comparator diode
vtest    ib_test test_d 0
xltest   test_d  test_d 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink gate slew diode
vsink    ib_sink sink_d 0
xlsink   sink_d  sink_d 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias lines, 300 um each
cwea     ib_ea   0 30f
cwcore   ib_core 0 30f
cwtest   ib_test 0 30f
cwsink   ib_sink 0 30f

* ----------------------------------------------------------------------------
* Compliance copy
* ----------------------------------------------------------------------------
* A second reference on its own 1 us ramp. Its outputs rise with vin to
* 0.75 V, then sweep from 0 V to vdd - 0.45 V between 20 us and 40 us.

vsupply2 supply2 0     pwl(0 0 1u {vdd})
rsupply2 supply2 vin2  10
xswing   vin2 0 sw_ea sw_core sw_test sw_sink bias_gen
vswea    sw_ea   0 pwl(0 0 1u 0.75 20u 0.75 20.1u 0 40u {vdd-0.45})
vswcore  sw_core 0 pwl(0 0 1u 0.75 20u 0.75 20.1u 0 40u {vdd-0.45})
vswtest  sw_test 0 pwl(0 0 1u 0.75 20u 0.75 20.1u 0 40u {vdd-0.45})
vswsink  sw_sink 0 pwl(0 0 1u 0.75 20u 0.75 20.1u 0 40u {vdd-0.45})

* ----------------------------------------------------------------------------
* Dead-start copy
* ----------------------------------------------------------------------------
* A third reference on a settled supply, released at t = 0 from its
* zero-current state with the start-up gate low. Without its start-up device
* it stays dead for the whole 40 us at tt and ss -40 C.

vsupply3 supply3 0     {vdd}
rsupply3 supply3 vin3  10
xdead    vin3 0 dd_ea dd_core dd_test dd_sink bias_gen
vddea    dd_ea   dd_ead  0
xldea    dd_ead  dd_ead  0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldcore  dd_core dd_core 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldtest  dd_test dd_test 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldsink  dd_sink dd_sink 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ic v(xdead.pbias)={vdd} v(xdead.nbias)=0 v(xdead.wake)=0

.control
set num_threads=1

* ----------------------------------------------------------------------------
* 1 us ramp, with the compliance sweep
* ----------------------------------------------------------------------------

save i(vsupply) i(vea) i(vcore) i(vtest) i(vsink) v(xbias.wake) v(vin)
save i(vswea) i(vswcore) i(vswtest) i(vswsink) i(vddea)
tran 10n 40u

meas tran ea     find i(vea)        at=21u
meas tran core   find i(vcore)      at=21u
meas tran test   find i(vtest)      at=21u
meas tran sink   find i(vsink)      at=21u
meas tran supply find i(vsupply)    at=21u
meas tran wake   find v(xbias.wake) at=21u
meas tran peak   max  i(vea)        from=0 to=21u
let own = -supply - ea - core - test - sink
let ib_ea_ua   = ea*1e6
let ib_core_ua = core*1e6
let ib_test_ua = test*1e6
let ib_sink_ua = sink*1e6
let own_ua     = own*1e6
let peak_ua    = peak*1e6
echo "ib_ea_ua       = $&ib_ea_ua"
echo "ib_core_ua     = $&ib_core_ua"
echo "ib_test_ua     = $&ib_test_ua"
echo "ib_sink_ua     = $&ib_sink_ua"
echo "ref_supply_ua  = $&own_ua"
echo "ib_ea_peak_ua  = $&peak_ua"
echo "wake_v         = $&wake"

* output swing, in percent of the current at 0.75 V
foreach out ea core test sink
  meas tran mid_$out find i(vsw$out) at=19u
  meas tran max_$out max  i(vsw$out) from=20.5u to=40u
  meas tran min_$out min  i(vsw$out) from=20.5u to=40u
  let high = 100*(max_{$out}/mid_{$out} - 1)
  let low  = 100*(min_{$out}/mid_{$out} - 1)
  echo "swing_{$out}_high_pct = $&high"
  echo "swing_{$out}_low_pct  = $&low"
end

* dead start, time to half the final ib_ea
meas tran dead_ea    find i(vddea) at=40u
meas tran dead_start when i(vddea)=5u rise=1
let ib_ea_ua      = dead_ea*1e6
let dead_start_us = dead_start*1e6
echo "ib_ea_ua       = $&ib_ea_ua"
echo "dead_start_us  = $&dead_start_us"

* ----------------------------------------------------------------------------
* 100 ms ramp
* ----------------------------------------------------------------------------
* Read 2 ms after the ramp ends. The compliance copy rides along unused.

alterparam tramp = 100m
reset
save i(vsupply) i(vea) i(vcore) i(vtest) i(vsink) v(xbias.wake)
tran 10u 102m 0 100u

meas tran ea     find i(vea)        at=102m
meas tran core   find i(vcore)      at=102m
meas tran test   find i(vtest)      at=102m
meas tran sink   find i(vsink)      at=102m
meas tran supply find i(vsupply)    at=102m
meas tran wake   find v(xbias.wake) at=102m
let own = -supply - ea - core - test - sink
let ib_ea_ua   = ea*1e6
let ib_core_ua = core*1e6
let ib_test_ua = test*1e6
let ib_sink_ua = sink*1e6
let own_ua     = own*1e6
echo "ib_ea_ua       = $&ib_ea_ua"
echo "ib_core_ua     = $&ib_core_ua"
echo "ib_test_ua     = $&ib_test_ua"
echo "ib_sink_ua     = $&ib_sink_ua"
echo "ref_supply_ua  = $&own_ua"
echo "wake_v         = $&wake"
.endc

.end

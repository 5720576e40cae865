LDO150 window comparator trips, check mode, delays and currents
* ----------------------------------------------------------------------------
* window_block.sp       window comparator trips, delays and currents
* ----------------------------------------------------------------------------

.include $ROOT/circuit/bias_gen.spice
.include $ROOT/circuit/window_comp.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

.param tramp     = 1u
.param ttest     = 3u
.param tcheck    = 5u
.param tclear    = 6u
.param tlo_step  = 7u
.param thi_step  = 8u
.param tlo_pulse = 9u
.param thi_pulse = 10u
.param tsweep    = 11u
.param tidle     = 39u
.param tstop     = 42u
.param tedge     = 200p
.param tfast     = 1n
.param tpulse    = 40n

* steps and pulses 30 mV past the design trips at the comparator input
.param vlo_step  = {4/3 - 0.030/0.75}
.param vhi_step  = {5/3 + 0.030/0.6}

.csparam vdd       = {vdd}
.csparam ttest     = {ttest}
.csparam tclear    = {tclear}
.csparam tlo_step  = {tlo_step}
.csparam thi_step  = {thi_step}
.csparam tlo_pulse = {tlo_pulse}
.csparam thi_pulse = {thi_pulse}
.csparam tfast     = {tfast}
.csparam tstop     = {tstop}

* ----------------------------------------------------------------------------
* Supply, reference and vout
* ----------------------------------------------------------------------------
* vout idles at 1.50 V, steps and pulses past each trip, then ramps at
* 10 mV/us through the low trip and back, and through the high trip and back.

vsupply  supply   0        pwl(0 0 {tramp} {vdd})
rsupply  supply   vin      0.5
vbias    vin      vin_bias 0
vblock   vin      vin_comp 0

vref     vref_src 0        pwl(0 0 {tramp} {vref})
rref     vref_src vref     1k

vout     vout     0        pwl(0 0 {tramp} 0 {2*tramp} 1.5
+        {tlo_step}           1.5        {tlo_step + tfast}           {vlo_step}
+        {tlo_step + 500n}    {vlo_step} {tlo_step + 500n + tfast}    1.5
+        {thi_step}           1.5        {thi_step + tfast}           {vhi_step}
+        {thi_step + 500n}    {vhi_step} {thi_step + 500n + tfast}    1.5
+        {tlo_pulse}          1.5        {tlo_pulse + tfast}          {vlo_step}
+        {tlo_pulse + tpulse} {vlo_step} {tlo_pulse + tpulse + tfast} 1.5
+        {thi_pulse}          1.5        {thi_pulse + tfast}          {vhi_step}
+        {thi_pulse + tpulse} {vhi_step} {thi_pulse + tpulse + tfast} 1.5
+        {tsweep}             1.5        {tsweep + 1u}                1.36
+        {tsweep + 7u}        1.30       {tsweep + 13u}               1.36
+        {tsweep + 14u}       1.64       {tsweep + 20u}               1.70
+        {tsweep + 26u}       1.64       {tsweep + 27u}               1.5)

* divider taps at 15/20 and 12/20 with the source impedance of its 12.5 kohm
* units, and the wire loads that ldo_loop puts on them
rtop     vout     sense_lo 62.5k
rmid     sense_lo sense_hi 37.5k
rbot     sense_hi 0        150k
cslo     sense_lo 0        20f
cshi     sense_hi 0        20f

* ----------------------------------------------------------------------------
* Sequencer drive and load
* ----------------------------------------------------------------------------
* Inputs through 200 ohm of wire and 20 fF. Each comparator output sees the
* same wire into a capture flop's clock (1.8 fF) and a synchroniser's D
* input (2.0 fF), load_hi into a synchroniser alone.

vtest    test_src 0        pwl(0 0 {ttest} 0 {ttest + tedge} {vccd}
+                              {tidle} {vccd} {tidle + tedge} 0)
rtest    test_src test_en  200
ctest    test_en  0        20f

vcheck   check_src 0       pwl(0 0 {tcheck} 0 {tcheck + tedge} {vccd}
+                              {tclear} {vccd} {tclear + tedge} 0)
rcheck   check_src check   200
ccheck   check    0        20f

rlo      cmp_lo   lo_in    200
rhi      cmp_hi   hi_in    200
rld      load_hi  load_in  200
clo      lo_in    0        23.8f
chi      hi_in    0        23.8f
cld      load_in  0        22f

* the pass device's 1:1000 replica, off, so load_hi must stay low once
* load_sense has settled from its parked level at vin
xmr      rep_d    vin      vin      vin sky130_fd_pr__pfet_01v8 W=0.8 L=0.18 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
vsense   rep_d    load_sense 0

* ----------------------------------------------------------------------------
* Bias and comparators
* ----------------------------------------------------------------------------

xbias    vin_bias 0 ib_ea ib_core ib_src ib_sink bias_gen
vib      ib_src   ib_test  0
cib      ib_test  0        30f
xwindow  vin_comp 0 vref sense_lo sense_hi test_en check ib_test load_sense
+        cmp_lo cmp_hi load_hi window_comp

.control
set num_threads=1
save v(vout) v(lo_in) v(hi_in) v(load_in) v(xwindow.tap5) i(vblock) i(vib) i(vref)
tran 1n $&tstop 0 1n

let vh    = vdd/2
let ivin  = i(vblock)
let ibias = i(vib)
let iref  = -i(vref)

* ----------------------------------------------------------------------------
* Currents, test_en low, high, and low again
* ----------------------------------------------------------------------------

meas tran off_vin   avg ivin  from=2u     to=2.95u
meas tran off_bias  avg ibias from=2u     to=2.95u
meas tran on_vin    avg ivin  from=4.5u   to=4.95u
meas tran on_bias   avg ibias from=4.5u   to=4.95u
meas tran on_ref    avg iref  from=4.5u   to=4.95u
meas tran rest_vin  avg ivin  from=40.5u  to=41.9u
meas tran rest_bias avg ibias from=40.5u  to=41.9u
meas tran rest_ref  avg iref  from=40.5u  to=41.9u

* ----------------------------------------------------------------------------
* Outputs while test_en is low, idle, and in check mode
* ----------------------------------------------------------------------------

meas tran off_lo    max  v(lo_in)   from=1.5u to=2.95u
meas tran off_hi    max  v(hi_in)   from=1.5u to=2.95u
meas tran load_max  max  v(load_in) from=4.5u to=$&tstop
meas tran idle_lo   find v(lo_in)   at=4.95u
meas tran idle_hi   find v(hi_in)   at=4.95u
meas tran check_lo  find v(lo_in)   at=5.95u
meas tran check_hi  find v(hi_in)   at=5.95u
meas tran clear_lo  when v(lo_in)=vh fall=1 from=6u
meas tran clear_hi  when v(hi_in)=vh fall=1 from=6u

* ladder settling after test_en rises, to 0.5 mV of its level at 4.95 us
meas tran tap_final  find v(xwindow.tap5) at=4.95u
let tap_band = tap_final + 0.5m
meas tran tap_settle when v(xwindow.tap5)=tap_band fall=1 from=3u

* ----------------------------------------------------------------------------
* Delays at 30 mV of overdrive, and 40 ns excursions
* ----------------------------------------------------------------------------

meas tran lo_edge  when v(lo_in)=vh rise=1 from=$&tlo_step  to=7.5u
meas tran hi_edge  when v(hi_in)=vh rise=1 from=$&thi_step  to=8.5u
let lo_bit = v(lo_in) gt vh
let hi_bit = v(hi_in) gt vh
meas tran lo_pulse integ lo_bit from=$&tlo_pulse to=9.9u
meas tran hi_pulse integ hi_bit from=$&thi_pulse to=10.9u

* ----------------------------------------------------------------------------
* Trip points on the slow ramps
* ----------------------------------------------------------------------------

meas tran trip_lo find v(vout) when v(lo_in)=vh rise=1 from=11u to=25u
meas tran back_lo find v(vout) when v(lo_in)=vh fall=1 from=11u to=25u
meas tran trip_hi find v(vout) when v(hi_in)=vh rise=1 from=25u to=39u
meas tran back_hi find v(vout) when v(hi_in)=vh fall=1 from=25u to=39u

* edges seen on each output while its input ramps, two when clean
let n      = length(time)
let last   = n - 1
let before = n - 2
let sweep  = (time gt 12u) * (time lt 38u)
let lo_step   = abs(lo_bit[1,$&last] - lo_bit[0,$&before]) * sweep[1,$&last]
let hi_step   = abs(hi_bit[1,$&last] - hi_bit[0,$&before]) * sweep[1,$&last]
let lo_edges  = mean(lo_step) * length(lo_step)
let hi_edges  = mean(hi_step) * length(hi_step)

* ----------------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------------

let outputs    = vector(2)
let outputs[0] = off_lo
let outputs[1] = off_hi
let clears     = vector(2)
let clears[0]  = clear_lo
let clears[1]  = clear_hi

let trip_lo_vout_v    = trip_lo
let trip_hi_vout_v    = trip_hi
let hysteresis_lo_mv  = (back_lo - trip_lo)*1e3
let hysteresis_hi_mv  = (trip_hi - back_hi)*1e3
let ramp_edges_lo     = lo_edges
let ramp_edges_hi     = hi_edges
let idle_lo_v         = idle_lo
let idle_hi_v         = idle_hi
let check_lo_v        = check_lo
let check_hi_v        = check_hi
let check_clear_ns    = (vecmax(clears) - tclear)*1e9
let ladder_settle_us  = (tap_settle - ttest)*1e6
let delay_lo_30mv_ns  = (lo_edge - tlo_step - tfast/2)*1e9
let delay_hi_30mv_ns  = (hi_edge - thi_step - tfast/2)*1e9
let pulse_lo_40ns_ns  = lo_pulse*1e9
let pulse_hi_40ns_ns  = hi_pulse*1e9
let off_outputs_max_v = vecmax(outputs)
let load_hi_max_v     = load_max
let test_supply_ua    = (on_vin + on_bias)*1e6
let test_vref_ua      = on_ref*1e6
let off_supply_na     = (off_vin + off_bias)*1e9
let after_supply_na   = (rest_vin + rest_bias)*1e9
let after_vref_na     = rest_ref*1e9

echo "trip_lo_vout_v    = $&trip_lo_vout_v"
echo "trip_hi_vout_v    = $&trip_hi_vout_v"
echo "hysteresis_lo_mv  = $&hysteresis_lo_mv"
echo "hysteresis_hi_mv  = $&hysteresis_hi_mv"
echo "ramp_edges_lo     = $&ramp_edges_lo"
echo "ramp_edges_hi     = $&ramp_edges_hi"
echo "idle_lo_v         = $&idle_lo_v"
echo "idle_hi_v         = $&idle_hi_v"
echo "check_lo_v        = $&check_lo_v"
echo "check_hi_v        = $&check_hi_v"
echo "check_clear_ns    = $&check_clear_ns"
echo "ladder_settle_us  = $&ladder_settle_us"
echo "delay_lo_30mv_ns  = $&delay_lo_30mv_ns"
echo "delay_hi_30mv_ns  = $&delay_hi_30mv_ns"
echo "pulse_lo_40ns_ns  = $&pulse_lo_40ns_ns"
echo "pulse_hi_40ns_ns  = $&pulse_hi_40ns_ns"
echo "off_outputs_max_v = $&off_outputs_max_v"
echo "load_hi_max_v     = $&load_hi_max_v"
echo "test_supply_ua    = $&test_supply_ua"
echo "test_vref_ua      = $&test_vref_ua"
echo "off_supply_na     = $&off_supply_na"
echo "after_supply_na   = $&after_supply_na"
echo "after_vref_na     = $&after_vref_na"
wrdata window_block.txt v(vout) v(lo_in) v(hi_in) v(load_in)
.endc

.end

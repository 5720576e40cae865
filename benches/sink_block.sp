LDO150 self-test sink, step current and edges with vout held
* ----------------------------------------------------------------------------
* sink_block.sp         self-test sink current, edges and idle draw
* ----------------------------------------------------------------------------

.include $ROOT/circuit/bias_gen.spice
.include $ROOT/circuit/load_sink.spice
.include $ROOT/circuit/cout_mim.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

.param tramp = 1u
.param ttest = 3u
.param tsink = 5u
.param tfree = 8u
.param tidle = 10u
.param tstop = 12u
.param tedge = 200p

.csparam tsink = {tsink}
.csparam tfree = {tfree}
.csparam tstop = {tstop}

* ----------------------------------------------------------------------------
* Supply, output and test-mode drive
* ----------------------------------------------------------------------------
* vin as in the regulator benches. vout is held at 1.50 V through 1 ohm,
* about the regulator's closed-loop output resistance, onto the output bank,
* and reaches the sink through a probe so that the figures are the sink's
* own. The sequencer's outputs come through 200 ohm of wire and 20 fF.

vsupply  vsup     0        pwl(0 0 {tramp} {vdd})
rsupply  vsup     vsl      0.5
lsupply  vsl      vin      1n
csupply  vin      0        200p
vblock   vin      vin_sink 0

vhold    hold     0        1.50
rhold    hold     vout     1
xcout    vout     0        cout_mim
vprobe   vout     vout_sink 0

vtest    test_src 0        pwl(0 0 {ttest} 0 {ttest + tedge} {vccd}
+                              {tidle} {vccd} {tidle + tedge} 0)
rtest    test_src test_en  200
ctest    test_en  0        20f

vsink    sink_src 0        pwl(0 0 {tsink} 0 {tsink + tedge} {vccd}
+                              {tfree} {vccd} {tfree + tedge} 0)
rsink    sink_src sink_en  200
csink    sink_en  0        20f

* ----------------------------------------------------------------------------
* Bias and sink
* ----------------------------------------------------------------------------

xbias    vin 0 ib_ea ib_core ib_test ib_sink bias_gen
cib      ib_sink  0        30f
xsink    vin_sink 0 vout_sink test_en sink_en ib_sink load_sink

.control
set num_threads=1
save i(vprobe) i(vblock) v(vout) v(xsink.gate)
tran 1n $&tstop 0 1n

let isink = i(vprobe)
let ivin  = i(vblock)

* ----------------------------------------------------------------------------
* Levels, test_en low, base load and full step
* ----------------------------------------------------------------------------

meas tran idle_sink avg isink from=2u     to=2.9u
meas tran idle_vin  avg ivin  from=2u     to=2.9u
meas tran base_sink avg isink from=4.5u   to=4.95u
meas tran full_sink avg isink from=7.5u   to=7.95u
meas tran full_vout avg v(vout) from=7.5u to=7.95u
meas tran rest_sink avg isink from=11.5u  to=11.95u
meas tran rest_vin  avg ivin  from=11.5u  to=11.95u

* ----------------------------------------------------------------------------
* Edges of the step, 10 to 90%
* ----------------------------------------------------------------------------

let step = full_sink - base_sink
let low  = base_sink + 0.1*step
let high = base_sink + 0.9*step
meas tran rise_lo when isink=low  rise=1 from=$&tsink
meas tran rise_hi when isink=high rise=1 from=$&tsink
meas tran fall_hi when isink=high fall=1 from=$&tfree
meas tran fall_lo when isink=low  fall=1 from=$&tfree

* ----------------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------------

let sink_step_ma   = step*1e3
let sink_base_ua   = base_sink*1e6
let sink_vout_v    = full_vout
let sink_rise_ns   = (rise_hi - rise_lo)*1e9
let sink_fall_ns   = (fall_lo - fall_hi)*1e9
let sink_idle_na   = (idle_sink + idle_vin)*1e9
let sink_after_na  = (rest_sink + rest_vin)*1e9
echo "sink_step_ma  = $&sink_step_ma"
echo "sink_base_ua  = $&sink_base_ua"
echo "sink_vout_v   = $&sink_vout_v"
echo "sink_rise_ns  = $&sink_rise_ns"
echo "sink_fall_ns  = $&sink_fall_ns"
echo "sink_idle_na  = $&sink_idle_na"
echo "sink_after_na = $&sink_after_na"
wrdata sink_block.txt isink v(vout) v(xsink.gate)
.endc

.end

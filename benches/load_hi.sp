* LDO150 load_hi threshold on a slow load ramp in test mode
* ----------------------------------------------------------------------------
* load_hi.sp            load current at which load_hi trips
* ----------------------------------------------------------------------------

.include $ROOT/circuit/ldo_top.spice
.include $ROOT/benches/common.inc

.param ttest  = 1u
.param tramp0 = 4u
.param tramp1 = 24u
.param iramp  = 5m
.param tstop  = 25u
.csparam tstop  = {tstop}
.csparam tramp0 = {tramp0}
.csparam vccd   = {vccd}

* ----------------------------------------------------------------------------
* Test mode on, check and sink off
* ----------------------------------------------------------------------------
* Driven like the sequencer's outputs, through 200 ohm of wire and 20 fF.

vten  ten_src   0 pwl(0 0 {ttest} 0 {ttest + 200p} {vccd})
rten  ten_src   test_en 200
cten  test_en   0 20f
rchk  check     0 1k
rsnk  sink_en   0 1k

xdut  vin 0 vout vref test_en check sink_en cmp_lo cmp_hi load_hi ldo_top

* load_hi into its synchroniser's D input through the sequencer's wiring
rld   load_hi   load_hi_in 200
cld   load_hi_in 0 22f
clo   cmp_lo    0 23.8f
chi   cmp_hi    0 23.8f

* ----------------------------------------------------------------------------
* Load, ramped at 0.25 mA/us
* ----------------------------------------------------------------------------
* Slow against the loop's settling and the comparator's delay, which together
* move the reading by under 0.1 mA.

vload vout  nload dc 0
iload nload 0 pwl(0 0 {tramp0} 0 {tramp1} {iramp} {tstop} {iramp})

.control
set num_threads=1
save v(load_hi_in) v(vout) i(vload) @m.xdut.xloop.xsink.xmsb.msky130_fd_pr__nfet_01v8[id]
tran 2n $&tstop 0 5n

* The sink's base load is on in test mode and counts as load. The trip must
* be a rise of load_hi during the ramp, or the measure fails.
let half = vccd/2
meas tran low_start max  v(load_hi_in) from=3u to=$&tramp0
meas tran t_trip    when v(load_hi_in)=half rise=1 from=$&tramp0
meas tran iext      find i(vload) at=$&t_trip
meas tran ibase     find @m.xdut.xloop.xsink.xmsb.msky130_fd_pr__nfet_01v8[id] at=$&t_trip
meas tran vout_trip find v(vout) at=$&t_trip

let load_hi_trip_ma  = (iext + ibase)*1e3
let load_hi_before_v = low_start
echo "load_hi_trip_ma  = $&load_hi_trip_ma"
echo "load_hi_before_v = $&load_hi_before_v"
echo "vout_at_trip_v   = $&vout_trip"
wrdata load_hi.txt v(load_hi_in) v(vout) i(vload)
.endc
.end

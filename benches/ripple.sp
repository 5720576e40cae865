* LDO150 periodic load from 1 to 9 mA, mean output
* ----------------------------------------------------------------------------
* ripple.sp             periodic VCO-like load, mean output
* ----------------------------------------------------------------------------

.include $ROOT/circuit/ldo_top.spice
.include $ROOT/benches/common.inc

* ---------------------------------------------------------------------------
* Load waveform and timing
* ---------------------------------------------------------------------------
* Trapezoid at fload with 10% edges. The mean is read over the last window
* of whole periods, after 5 us in which the loops and the servo settle, and
* again over the window before it to show that the mean no longer moves.
.param rate    = {fload}
.param period  = {1 / rate}
.param twindow = {max(4 * period, 0.5u)}
.param tstop   = {5u + twindow}
.csparam period  = {period}
.csparam twindow = {twindow}
.csparam tstop   = {tstop}

rten  test_en 0 1k
rchk  check   0 1k
rsnk  sink_en 0 1k

xdut  vin 0 vout vref test_en check sink_en cmp_lo cmp_hi load_hi ldo_top

vload vout nload dc 0
iload nload 0 pulse(1m 9m 0 {0.1 * period} {0.1 * period} {0.4 * period} {period})

.control
set num_threads=1
unset wr_singlescale
unset wr_vecnames
save v(vout) i(vload)
let tstep = period / 50
tran $&tstep $&tstop 0 $&tstep

* last window and the one before it
let t1 = tstop - twindow
let t0 = t1 - twindow
meas tran mean_last   avg v(vout)    from=$&t1 to=$&tstop
meas tran mean_before avg v(vout)    from=$&t0 to=$&t1
meas tran load_mean   avg i(vload)   from=$&t1 to=$&tstop
meas tran vout_top    max v(vout)    from=$&t1 to=$&tstop
meas tran vout_bottom min v(vout)    from=$&t1 to=$&tstop

let ripple = (vout_top - vout_bottom) * 1e3
let drift  = (mean_last - mean_before) * 1e3
let iavg   = load_mean * 1e3
echo "vout_mean_v = $&mean_last"
echo "ripple_mv = $&ripple"
echo "mean_drift_mv = $&drift"
echo "load_mean_ma = $&iavg"
wrdata ripple.txt v(vout) i(vload)
.endc
.end

* LDO150 output offset from mismatch
* ----------------------------------------------------------------------------
* offset.sp             output offset from mismatch
* ----------------------------------------------------------------------------

.include $ROOT/circuit/ldo_top.spice
.include $ROOT/benches/common.inc

rten  test_en 0 1k
rchk  check   0 1k
rsnk  sink_en 0 1k

xdut  vin 0 vout vref test_en check sink_en cmp_lo cmp_hi load_hi ldo_top
iload vout 0 {load}
.param load=1e-4

* vout_mv at 0.1 mA is the judged figure, the other loads are printed too
.control
set num_threads=1
op
let vout_mv = v(vout)*1000
echo "vout_mv = $&vout_mv"
alterparam load=1e-2
reset
op
let vout_10ma_mv = v(vout)*1000
echo "vout_10ma_mv = $&vout_10ma_mv"
.endc
.end

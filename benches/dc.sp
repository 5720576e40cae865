* LDO150 output voltage over load
* ----------------------------------------------------------------------------
* dc.sp                 output voltage over load
* ----------------------------------------------------------------------------

.include $ROOT/circuit/ldo_top.spice
.include $ROOT/benches/common.inc

* test mode off
rten  test_en 0 1k
rchk  check   0 1k
rsnk  sink_en 0 1k

xdut  vin 0 vout vref test_en check sink_en cmp_lo cmp_hi load_hi ldo_top
iload vout 0 {load}
.param load=1e-4

.control
set num_threads=1
foreach current 1e-4 1e-3 3e-3 1e-2
  alterparam load=$current
  reset
  op
  let vout_v = v(vout)
  echo "vout_v = $&vout_v"
end
.endc
.end

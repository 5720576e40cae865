* LDO150 load step 0.1 to 10 mA, 30 ns edges
* ----------------------------------------------------------------------------
* load_step_fast.sp     load step 0.1 to 10 mA with 30 ns edges
* ----------------------------------------------------------------------------

.include $ROOT/circuit/ldo_top.spice
.include $ROOT/benches/common.inc

rten  test_en 0 1k
rchk  check   0 1k
rsnk  sink_en 0 1k

xdut  vin 0 vout vref test_en check sink_en cmp_lo cmp_hi load_hi ldo_top

* load through a 0 V probe, written positive into the load
vload vout nload dc 0
iload nload 0 pwl(0 0.1m 2u 0.1m 2.03u 10m 6u 10m 6.03u 0.1m)

.control
set num_threads=1
unset wr_singlescale
unset wr_vecnames
save v(vout) i(vload)
tran 0.2n 10u
wrdata load_step_fast.txt v(vout) i(vload)
.endc
.end

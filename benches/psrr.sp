* LDO150 supply rejection at 10 mA
* ----------------------------------------------------------------------------
* psrr.sp               supply rejection at 10 mA
* ----------------------------------------------------------------------------

.include $ROOT/circuit/ldo_top.spice

* supply as in common.inc, with the AC stimulus in the source
vsupply  vsup  0     dc {vdd} ac 1
rsupply  vsup  vsl   0.5
lsupply  vsl   vin   1n
csupply  vin   0     200p
vrefsrc  vrefs 0     {vref}
rrefsrc  vrefs vref  1k

rten  test_en 0 1k
rchk  check   0 1k
rsnk  sink_en 0 1k

xdut  vin 0 vout vref test_en check sink_en cmp_lo cmp_hi load_hi ldo_top
iload vout 0 {iload}

.control
set num_threads=1
unset wr_singlescale
unset wr_vecnames
save v(vout) v(vin)
ac dec 20 100 100meg
let rej = -db(v(vout)/v(vin))
wrdata psrr.txt rej
meas ac rej_1k   find rej at=1e3
meas ac rej_100k find rej at=1e5
meas ac rej_1meg find rej at=1e6
echo "psrr_1k_db = $&rej_1k"
echo "psrr_100k_db = $&rej_100k"
echo "psrr_1meg_db = $&rej_1meg"
.endc
.end

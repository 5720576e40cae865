* LDO150 quiescent current, test mode off
* ----------------------------------------------------------------------------
* iq.sp                 quiescent current, test mode off
* ----------------------------------------------------------------------------

.include $ROOT/circuit/ldo_top.spice
.include $ROOT/benches/common.inc

rten  test_en 0 1k
rchk  check   0 1k
rsnk  sink_en 0 1k

xdut  vin 0 vout vref test_en check sink_en cmp_lo cmp_hi load_hi ldo_top
iload vout 0 {iload}

* the load's value, for the control section
vcopy icopy 0 {iload}
rcopy icopy 0 1meg

* Taken from a transient, because a failed operating point falls back to a
* transient one and would leave the figure from an unsettled circuit.
.control
set num_threads=1
save i(vsupply) v(icopy)
tran 5n 4u
meas tran isupply avg i(vsupply) from=3u to=4u
meas tran iload_a avg v(icopy) from=3u to=4u
let iq_ua = (-isupply - iload_a)*1e6
echo "iq_ua = $&iq_ua"
.endc
.end

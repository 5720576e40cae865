* LDO150 capacitance on vout
* ----------------------------------------------------------------------------
* cout.sp               capacitance on vout, regulator unpowered
* ----------------------------------------------------------------------------

.include $ROOT/circuit/ldo_top.spice

* Unpowered, so the bank and the junctions on vout are all that is seen.
* A bench that added its own output capacitor would show here as 200 pF.
vsupply  vin   0     0
vrefsrc  vref  0     0
rten  test_en 0 1k
rchk  check   0 1k
rsnk  sink_en 0 1k

xdut  vin 0 vout vref test_en check sink_en cmp_lo cmp_hi load_hi ldo_top
vprobe vout 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let cout_pf = -imag(i(vprobe))/(2*pi*1e6)*1e12
echo "cout_pf = $&cout_pf"
.endc
.end

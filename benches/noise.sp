* LDO150 output noise at 10 mA
* ----------------------------------------------------------------------------
* noise.sp              output noise at 10 mA
* ----------------------------------------------------------------------------

.include $ROOT/circuit/ldo_top.spice

* supply as in common.inc, with an AC value so that .noise has an input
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

* vref is driven from an ideal source, so its noise is the bench's 1 kohm only
.control
set num_threads=1
* one point at 100 kHz, because meas does not read noise plots
noise v(vout) vsupply lin 1 100k 100k
setplot noise1
let vn_100k_nv = onoise_spectrum*1e9
echo "vn_100k_nv = $&vn_100k_nv"
.endc
.end

* LDO150 start-up from fast and slow input ramps
* ----------------------------------------------------------------------------
* startup.sp            output after 1 us, 1 ms and 100 ms ramps
* ----------------------------------------------------------------------------
.include $ROOT/circuit/ldo_top.spice

.param tramp = 1u

* supply ramp from 0 V
vsupply  vsup  0     pwl(0 0 {tramp} {vdd})
rsupply  vsup  vsl   0.5
lsupply  vsl   vin   1n
csupply  vin   0     200p
vrefsrc  vrefs 0     {vref}
rrefsrc  vrefs vref  1k

* test mode off
rten  test_en 0 1k
rchk  check   0 1k
rsnk  sink_en 0 1k

xdut  vin 0 vout vref test_en check sink_en cmp_lo cmp_hi load_hi ldo_top

* 0.1 mA at 1.50 V, and no current while vout is still at 0 V
xload vout 0 0 sky130_fd_pr__res_high_po w=1 l=45

.control
set num_threads=1

* ----------------------------------------------------------------------------
* 1 us ramp
* ----------------------------------------------------------------------------

save v(vout) v(xdut.xloop.xbias.wake)
tran 5n 20u 0 100n
meas tran vout_fast avg v(vout) from=15u to=20u
meas tran wake_fast max v(xdut.xloop.xbias.wake)
echo "vout_v = $&vout_fast"
echo "wake_peak_v = $&wake_fast"

* ----------------------------------------------------------------------------
* 1 ms ramp
* ----------------------------------------------------------------------------

alterparam tramp = 1m
reset
save v(vout) v(xdut.xloop.xbias.wake)
tran 100n 1.05m 0 2u
meas tran vout_mid avg v(vout) from=1.04m to=1.05m
meas tran wake_mid max v(xdut.xloop.xbias.wake)
echo "vout_v = $&vout_mid"
echo "wake_peak_v = $&wake_mid"

* ----------------------------------------------------------------------------
* 100 ms ramp
* ----------------------------------------------------------------------------
* The supply moves 0.36 mV in a 20 us step, so the output is quasi-static
* throughout. It is read over the last 50 us of a 1 ms hold.

alterparam tramp = 100m
reset
save v(vout) v(xdut.xloop.xbias.wake)
tran 10u 101m 0 20u
meas tran vout_slow avg v(vout) from=100.95m to=101m
meas tran wake_slow max v(xdut.xloop.xbias.wake)
echo "vout_v = $&vout_slow"
echo "wake_peak_v = $&wake_slow"
.endc
.end

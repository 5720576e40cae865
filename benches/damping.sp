* LDO150 closed-loop damping from output impedance peaking
* ----------------------------------------------------------------------------
* damping.sp            output impedance peaking, no loop break
* ----------------------------------------------------------------------------
* The AC current into vout reads Zout of the closed loop. Zout times f, over
* its value at 3 GHz where no loop gain is left and vout is its capacitance
* alone, is |1/(1+T)|: the sensitivity of the whole loop, with the outer and
* the Cf loop both closed. Its peak Ms is held to the second-order relation.
* A loop T = wc/(s (1 + s/w2)) with 45 deg of margin has wc = 1.414 w2 and
* Ms = 1.608 (4.127 dB), so a higher peak is less damped than 45 deg. Any
* loop also has Ms >= 1/(2 sin(PM/2)), which bounds its margin from below.
* Conductance on vout (pass device, divider) makes the ratio read low under
* gds/(2 pi Cout), so the peak is read above 1 MHz only.

.include $ROOT/circuit/ldo_top.spice
.include $ROOT/benches/common.inc

rten  test_en 0 1k
rchk  check   0 1k
rsnk  sink_en 0 1k

xdut  vin 0 vout vref test_en check sink_en cmp_lo cmp_hi load_hi ldo_top
iload vout 0 dc {iload} ac 1

.control
set num_threads=1
save v(vout)
ac dec 50 1k 3g

* sensitivity from Zout
let zf      = mag(v(vout)) * frequency
let last    = length(zf) - 1
let ms_db   = db(zf / zf[last])
let band    = ms_db - 1000 * (real(frequency) le 1e6)
let peak    = vecmax(band)

* frequency of the peak and the margin bound
let at_peak = (band ge (peak - 1e-6)) * (real(frequency) gt 1e6) * frequency
let f_peak  = vecmax(at_peak) / 1e6
let half    = 1 / (2 * 10^(peak / 20))
let pm_low  = 2 * 180 / pi * atan(half / sqrt(1 - half^2))
echo "zout_peak_db = $&peak"
echo "zout_peak_mhz = $&f_peak"
echo "pm_lower_bound_deg = $&pm_low"

let zout_db = db(v(vout))
wrdata damping.txt ms_db zout_db
.endc
.end

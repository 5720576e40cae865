* LDO150 whole circuit from power-up through one self-test
* ----------------------------------------------------------------------------
* system.sp             whole circuit through one self-test
* ----------------------------------------------------------------------------

.include $ROOT/circuit/ldo_top.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* vin ramps in 2 us, reset is released at 3 us and start rises at 5 us. With
* the two-flop synchroniser and the edge detector the test starts about
* three clocks later and runs 240 clocks (12 us) to done.
.param tclk   = 50n
.param tedge  = 2n
.param tramp  = 2u
.param treset = 3u
.param tstart = 5u
.param tstop  = 18.5u
.csparam tstop = {tstop}
.csparam vccd  = {vccd}

* ---------------------------------------------------------------------------
* Supply, reference, clock and tester inputs
* ---------------------------------------------------------------------------
vsupply  vsup  0     pwl(0 0 {tramp} {vdd})
rsupply  vsup  vsl   0.5
lsupply  vsl   vin   1n
csupply  vin   0     200p
vrefsrc  vrefs 0     {vref}
rrefsrc  vrefs vref  1k

vclk     clk_src   0 pulse(0 {vccd} 10n {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk     clk_src   clk   50
vrst     rst_src   0 pwl(0 0 {treset} 0 {treset + tedge} {vccd})
rrst     rst_src   rst_n 1k
vstart   start_src 0 pwl(0 0 {tstart} 0 {tstart + tedge} {vccd} {tstart + 300n} {vccd} {tstart + 300n + tedge} 0)
rstart   start_src start 1k

* ---------------------------------------------------------------------------
* Sequencer in Icarus
* ---------------------------------------------------------------------------
.model selftest_logic d_cosim simulation="ivlng" delay=300p
+      sim_args=["$ROOT/build/rtl/ldo_selftest_cosim.vvp"]
.model logic_in  adc_bridge in_low=0.8 in_high=0.8 rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2}
+                input_load=1f t_rise=200p t_fall=200p

abridge_in  [clk rst_n start cmp_lo_in cmp_hi_in load_hi_in]
+           [clk_d rst_n_d start_d cmp_lo_d cmp_hi_d load_hi_d] logic_in
aselftest   [clk_d rst_n_d start_d cmp_lo_d cmp_hi_d load_hi_d]
+           [test_en_d check_d sink_en_d done_d pass_d] selftest_logic
abridge_out [test_en_d check_d sink_en_d done_d pass_d]
+           [test_en_o check_o sink_en_o done pass] logic_out

* sequencer outputs reach the analog inputs through their wiring
rten  test_en_o test_en 200
rchk  check_o   check   200
rsnk  sink_en_o sink_en 200
cten  test_en   0 20f
cchk  check     0 20f
csnk  sink_en   0 20f
cdone done      0 20f
cpass pass      0 20f

* comparator outputs reach the sequencer through the same wiring, onto a
* capture flop's clock (1.8 fF) and a synchroniser's D input (2.0 fF)
rlo   cmp_lo    cmp_lo_in  200
rhi   cmp_hi    cmp_hi_in  200
rld   load_hi   load_hi_in 200
clo   cmp_lo_in  0 23.8f
chi   cmp_hi_in  0 23.8f
cld   load_hi_in 0 22f

* ---------------------------------------------------------------------------
* Regulator, VCO off during the self-test
* ---------------------------------------------------------------------------
xdut  vin 0 vout vref test_en check sink_en cmp_lo cmp_hi load_hi ldo_top

.control
set num_threads=1
save v(vout) v(pass) v(done) v(test_en) v(sink_en) v(check) v(cmp_lo) v(cmp_hi) v(load_hi)
save @m.xdut.xloop.xsink.xms.msky130_fd_pr__nfet_01v8[id]
save @q.xdut.xloop.xsink.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
save @q.xdut.xloop.xsink.xq2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
save @q.xdut.xloop.xsink.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
save @q.xdut.xloop.xsink.xq4.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
save @q.xdut.xloop.xsink.xq5.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
save @q.xdut.xloop.xsink.xq6.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
save @q.xdut.xloop.xsink.xq7.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
save @q.xdut.xloop.xsink.xq8.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
save @q.xdut.xloop.xsink.xq9.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
tran 2n $&tstop 0 2n
let tend = tstop - 100n
meas tran vpass find v(pass) at=tend
meas tran vdone find v(done) at=tend
let selftest_pass = (vpass gt 0.5*vccd) and (vdone gt 0.5*vccd)
echo "selftest_pass = $&selftest_pass"
echo "done = $&vdone"

* ----------------------------------------------------------------------------
* Sink current on its own branch
* ----------------------------------------------------------------------------
* The step's switch carries the main path and the PNP bases, the substrate
* takes the PNP collectors. Both are probed by their schematic names, so a
* drawn sink must keep them.

let isink = @m.xdut.xloop.xsink.xms.msky130_fd_pr__nfet_01v8[id]
let isink = isink - @q.xdut.xloop.xsink.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let isink = isink - @q.xdut.xloop.xsink.xq2.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let isink = isink - @q.xdut.xloop.xsink.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let isink = isink - @q.xdut.xloop.xsink.xq4.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let isink = isink - @q.xdut.xloop.xsink.xq5.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let isink = isink - @q.xdut.xloop.xsink.xq6.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let isink = isink - @q.xdut.xloop.xsink.xq7.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let isink = isink - @q.xdut.xloop.xsink.xq8.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let isink = isink - @q.xdut.xloop.xsink.xq9.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]

meas tran tsink_on  when v(sink_en)=0.9 rise=1
meas tran tsink_off when v(sink_en)=0.9 fall=1
let tq0 = tsink_on - 500n
let tq1 = tsink_on - 20n
let ts0 = tsink_off - 1.5u
let ts1 = tsink_off - 20n
meas tran iquiet avg isink from=tq0 to=tq1
meas tran istep  avg isink from=ts0 to=ts1
let sink_ma = (istep - iquiet)*1000
echo "sink_ma = $&sink_ma"

let lvl10 = iquiet + 0.1*(istep - iquiet)
let lvl90 = iquiet + 0.9*(istep - iquiet)
meas tran ton10  when isink=$&lvl10 rise=1 td=$&tq1
meas tran ton90  when isink=$&lvl90 rise=1 td=$&tq1
meas tran toff90 when isink=$&lvl90 fall=1 td=$&ts1
meas tran toff10 when isink=$&lvl10 fall=1 td=$&ts1
let sink_rise_ns = (ton90 - ton10)*1e9
let sink_fall_ns = (toff10 - toff90)*1e9
echo "sink_rise_ns = $&sink_rise_ns"
echo "sink_fall_ns = $&sink_fall_ns"

meas tran vmin_step min v(vout) from=tsink_on to=tsink_off
meas tran vmax_release max v(vout) from=tsink_off to=tend
echo "vout_min_step_v = $&vmin_step"
echo "vout_max_release_v = $&vmax_release"
wrdata system.txt v(vout) isink v(sink_en) v(pass) v(done) v(cmp_lo) v(cmp_hi) v(load_hi)
.endc
.end

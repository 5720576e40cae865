* ----------------------------------------------------------------------------
* sequencer_cosim.inc   sequencer co-simulation testbench body
* ----------------------------------------------------------------------------

* The including deck sets .param glitch and the model selftest_logic.

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* The clock ramp of edge k starts at tclk0 + k*tclk and crosses 0.8 V about
* 0.9 ns later. start rises at 1 us, so with two synchroniser stages and the
* edge detector the test begins on edge 22.
.param tclk     = 50n
.param tclk0    = 10n
.param tedge    = 2n
.param treset   = 300n
.param tstart   = 1u
.param tarm     = {tclk0 + 22*tclk}
.param tcheck   = {tarm + 40*tclk}
.param tquiet   = {tcheck + 20*tclk}
.param tstep    = {tquiet + 20*tclk}
.param trelease = {tstep + 80*tclk}
.param tdone    = {trelease + 80*tclk}
.param tread    = {tdone + 400n}
.param tstop    = {tdone + 500n}

* 40 ns excursion of cmp_lo 5 ns after edge 30 of step, clear of both edges
.param tglitch  = {tstep + 30*tclk + 5n}

.csparam tclk   = {tclk}
.csparam tarm   = {tarm}
.csparam tdone  = {tdone}
.csparam tread  = {tread}
.csparam tstop  = {tstop}
.csparam vccd   = {vccd}

* ----------------------------------------------------------------------------
* Stimulus at vin level
* ----------------------------------------------------------------------------

vclk    clk_src     0  pulse(0 {vdd} {tclk0} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk    clk_src     clk      50
cclk    clk         0        1p

vrst    rst_src     0  pwl(0 0 {treset} 0 {treset + tedge} {vdd})
rrst    rst_src     rst_n    1k
crst    rst_n       0        50f

vstart  start_src   0  pwl(0 0 {tstart} 0 {tstart + tedge} {vdd}
+                          {tstart + 300n} {vdd} {tstart + 300n + tedge} 0)
rstart  start_src   start    1k
cstart  start       0        50f

* Good part: both comparators follow check and recover 150 ns after it falls,
* and load_hi follows the sink 300 ns late.
vlo     lo_src      0  pwl(0 0
+                          {tcheck + 60n} 0 {tcheck + 60n + tedge} {vdd}
+                          {tquiet + 150n} {vdd} {tquiet + 150n + tedge} 0
+                          {tglitch} 0 {tglitch + tedge} {glitch*vdd}
+                          {tglitch + 40n} {glitch*vdd} {tglitch + 40n + tedge} 0)
rlo     lo_src      cmp_lo   1k
clo     cmp_lo      0        50f

vhi     hi_src      0  pwl(0 0
+                          {tcheck + 80n} 0 {tcheck + 80n + tedge} {vdd}
+                          {tquiet + 150n} {vdd} {tquiet + 150n + tedge} 0)
rhi     hi_src      cmp_hi   1k
chi     cmp_hi      0        50f

vload   load_src    0  pwl(0 0
+                          {tstep + 300n} 0 {tstep + 300n + tedge} {vdd}
+                          {trelease + 200n} {vdd} {trelease + 200n + tedge} 0)
rload   load_src    load_hi  1k
cload   load_hi     0        50f

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

* A single threshold, because an adc_bridge input between in_low and in_high
* is passed on as x, and a clock through x is two rising edges in Verilog.
.model logic_in  adc_bridge in_low=0.8 in_high=0.8 rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2}
+                           input_load=1f t_rise=200p t_fall=200p

abridge_in  [clk rst_n start cmp_lo cmp_hi load_hi]
+           [clk_d rst_n_d start_d cmp_lo_d cmp_hi_d load_hi_d] logic_in
aselftest   [clk_d rst_n_d start_d cmp_lo_d cmp_hi_d load_hi_d]
+           [test_en_d check_d sink_en_d done_d pass_d] selftest_logic
abridge_out [test_en_d check_d sink_en_d done_d pass_d]
+           [test_en check sink_en done pass] logic_out

ctest_en    test_en     0        20f
ccheck      check       0        20f
csink_en    sink_en     0        20f
cdone       done        0        20f
cpass       pass        0        20f

* ----------------------------------------------------------------------------
* Run and results
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(test_en) v(check) v(sink_en) v(done) v(pass)
tran 0.2n $&tstop 0 0.5n

let half = vccd/2
meas tran t_arm     when v(test_en)=half rise=1
meas tran t_check   when v(check)=half   rise=1
meas tran t_quiet   when v(check)=half   fall=1
meas tran t_step    when v(sink_en)=half rise=1
meas tran t_release when v(sink_en)=half fall=1
meas tran t_done    when v(done)=half    rise=1
meas tran idle_max  max  v(test_en) from=0 to=$&tarm
meas tran pass_test max  v(pass) from=$&tarm to=$&tdone
meas tran pass_end  find v(pass) at=$&tread
meas tran done_end  find v(done) at=$&tread

let arm_cycles     = (t_check - t_arm)/tclk
let check_cycles   = (t_quiet - t_check)/tclk
let quiet_cycles   = (t_step - t_quiet)/tclk
let step_cycles    = (t_release - t_step)/tclk
let release_cycles = (t_done - t_release)/tclk
let selftest_pass  = pass_end gt half
let done_high      = done_end gt half

echo "arm_cycles = $&arm_cycles"
echo "check_cycles = $&check_cycles"
echo "quiet_cycles = $&quiet_cycles"
echo "step_cycles = $&step_cycles"
echo "release_cycles = $&release_cycles"
echo "test_en_max_before_start = $&idle_max"
echo "pass_max_during_test = $&pass_test"
echo "selftest_pass = $&selftest_pass"
echo "done = $&done_high"
.endc

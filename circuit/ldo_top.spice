* ----------------------------------------------------------------------------
* ldo_top.spice         LDO150 loop with its breaks, and the closed top
* ----------------------------------------------------------------------------
* ldo_loop brings both loop breaks out (vfb_div/vfb_amp for the outer loop,
* vout/cf_top for the fast loop). ldo_top joins them. The capacitors below
* are estimated wire loads between the blocks, not design components. Wiring inside
* the drawn core comes with its extraction.

.subckt ldo_loop vin vss vout vref test_en check sink_en cmp_lo cmp_hi load_hi
+ vfb_div vfb_amp cf_top

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
xbias  vin vss ib_ea ib_core ib_test ib_sink bias_gen
xea    vin vss vref vfb_amp gate ib_ea error_amp
xcore  vin vss gate vout cf_top ib_core load_sense ldo_core
xdiv   vout vss vfb_div sense_lo sense_hi fb_divider
xcout  vout vss cout_mim
xcmp   vin vss vref sense_lo sense_hi test_en check ib_test load_sense
+      cmp_lo cmp_hi load_hi window_comp
xsink  vin vss vout test_en sink_en ib_sink load_sink

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* gate: 150 um of met2 from the error amplifier to the core
cw_gate   gate     vss 30f
* vfb and the sense taps: 200 um from the divider
cw_vfb    vfb_amp  vss 20f
cw_slo    sense_lo vss 20f
cw_shi    sense_hi vss 20f
* vout: the strap from the pass array to the bank is the capacitors' own
cw_vout   vout     vss 50f
* bias lines: 300 um each
cw_ib1    ib_ea    vss 30f
cw_ib2    ib_core  vss 30f
cw_ib3    ib_test  vss 30f
cw_ib4    ib_sink  vss 30f

.ends ldo_loop

.subckt ldo_top vin vss vout vref test_en check sink_en cmp_lo cmp_hi load_hi
xloop vin vss vout vref test_en check sink_en cmp_lo cmp_hi load_hi
+     vfb vfb vout ldo_loop
.ends ldo_top

LDO150 sequencer in d_cosim, 40 ns cmp_lo excursion in step
* ----------------------------------------------------------------------------
* sequencer_glitch.sp   sequencer in d_cosim, short excursion in step
* ----------------------------------------------------------------------------

* cmp_lo is high for 40 ns between two clock edges during step. The
* synchroniser alone misses it, so pass = 0 relies on the capture flop.
.param glitch = 1

.model selftest_logic d_cosim simulation="ivlng" delay=300p
+      sim_args=["$ROOT/build/rtl/ldo_selftest_cosim.vvp"]

.include $ROOT/benches/sequencer_cosim.inc
.end

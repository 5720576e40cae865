LDO150 sequencer in d_cosim, a good part
* ----------------------------------------------------------------------------
* sequencer_cosim.sp    sequencer in d_cosim with a good part
* ----------------------------------------------------------------------------

.param glitch = 0

.model selftest_logic d_cosim simulation="ivlng" delay=300p
+      sim_args=["$ROOT/build/rtl/ldo_selftest_cosim.vvp"]

.include $ROOT/benches/sequencer_cosim.inc
.end

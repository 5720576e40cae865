* LDO150 loop gain at both breaks, Tian double injection
* ----------------------------------------------------------------------------
* stability.sp          loop gain at both breaks, Tian injection
* ----------------------------------------------------------------------------

.include $ROOT/circuit/ldo_top.spice
.include $ROOT/benches/common.inc

rten  test_en 0 1k
rchk  check   0 1k
rsnk  sink_en 0 1k

xdut  vin 0 vout vref test_en check sink_en cmp_lo cmp_hi load_hi
+     bx_outer famp by_cf ldo_loop
iload vout 0 {iload}

* outer break: divider tap (bx) to amplifier input (by)
vinj_outer  bx_outer  bm_outer  dc 0 ac 0
iinj_outer  0         bm_outer  dc 0 ac 0
vprb_outer  bm_outer  by_outer  dc 0

* The outer loop is compensated by the Cf loop, so with the Cf loop broken
* it has right-half-plane poles and no margin can be read at the Cf break.
* For the Cf runs the outer loop is therefore opened for AC by lbrk and
* cbrk (closed at DC, so the operating point is the same). For the outer
* runs both are altered to nothing.
lbrk        by_outer  famp      1e-12
cbrk        famp      0         1e-18

* fast break: vout (bx) to Cf's top plate (by), which cuts every capacitive
* path from vout into the gate drive
vinj_cf     vout      bm_cf     dc 0 ac 0
iinj_cf     0         bm_cf     dc 0 ac 0
vprb_cf     bm_cf     by_cf     dc 0

.control
set num_threads=1
unset wr_singlescale
unset wr_vecnames
save v(bx_outer) v(by_outer) i(vinj_outer) i(vprb_outer) v(vout) v(by_cf) i(vinj_cf) i(vprb_cf)

alter vinj_outer acmag=1
ac dec 40 10 10g
set tian_first = $curplot
alter vinj_outer acmag=0
alter iinj_outer acmag=1
ac dec 40 10 10g
wrdata tian_outer.txt {$tian_first}.v(bx_outer) {$tian_first}.v(by_outer) {$tian_first}.i(vinj_outer) {$tian_first}.i(vprb_outer) v(bx_outer) v(by_outer) i(vinj_outer) i(vprb_outer)
alter iinj_outer acmag=0

alter lbrk = 1e6
alter cbrk = 1
alter vinj_cf acmag=1
ac dec 40 10 10g
set tian_first = $curplot
alter vinj_cf acmag=0
alter iinj_cf acmag=1
ac dec 40 10 10g
wrdata tian_cf.txt {$tian_first}.v(vout) {$tian_first}.v(by_cf) {$tian_first}.i(vinj_cf) {$tian_first}.i(vprb_cf) v(vout) v(by_cf) i(vinj_cf) i(vprb_cf)
alter iinj_cf acmag=0
.endc
.end

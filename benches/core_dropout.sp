LDO150 core dropout at 10 mA with the gate held low
* ----------------------------------------------------------------------------
* core_dropout.sp       core dropout, 10 mA, gate at 0.30 V
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply, gate hold and load
* ----------------------------------------------------------------------------
* The gate is held through 100 ohm so that the current amplifier's few tens
* of uA into the gate move it by a few mV only. load_sense is tied to vin as
* with test mode off, and cf_top to vout as in the loop above.

vsupply  vsup     0        {vdd}
rsupply  vsup     vin      0.5

vhold    hold     0        0.30
rhold    hold     gate     100

ibias    vin      ib_core  5u
rsense   load_sense vin    1k

xcore    vin 0 gate vout vout ib_core load_sense ldo_core
iload    vout     0        10m

.control
set num_threads=1
op
let dropout_mv = (v(vin) - v(vout)) * 1000
echo "dropout_mv = $&dropout_mv"
echo "gate_v: $&v(gate)"
.endc

.end

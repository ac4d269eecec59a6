leccount clamp_device: drain voltage error on the device path at the operating point
.param iin=1u vg_svt=0.6 vg_lvt=0
.include spice/leccount_channel.spice
.include bench/leccount_fixture.spice
.include bench/leccount_gate.spice
.include bench/leccount_sink.spice
Vdda vdda 0 {vdd}
Xchan vdda 0 vdig vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse leccount_channel

* device 3 selected
.param sel_ref_level=0 sel3_level={vdig}
.include bench/leccount_select.spice
Vpd pd_source 0 0
Rpd pd_source pd 50
* hold x at vdda
* With the reset latch the running channel has no stable operating point, and Newton finds none
* at some corners, so x is held as in the noise testbench. At vdda, above the restore threshold,
* the latch has a single state. The shield cascode keeps the held x off the force line.
Vhold_x xchan.xcore.x 0 {vdd}

Vdig_level dig_level 0 {vdig}
Vnominal nominal 0 {iin}

.control
save v(vd) v(nominal) v(dig_level) i(vreplica) v(xchan.xcore.xbank.d3)

* set the device gate from the replica
* Power-down is held during the sweep, which keeps the reset loop out of the operating points.
op
let target = -v(nominal)
set target = "$&target"
let dig_level = v(dig_level)
set dig_level = "$&dig_level"
alter vpd dc = $dig_level
dc vsvt 0.3 1.2 5m
meas dc gate when i(vreplica)=$target
set gate = "$&gate"
echo "device gate $gate V"

* operating point of the channel on device 3
alter vpd dc = 0
alter vsvt dc = $gate
op
let verr_mv = (v(xchan.xcore.xbank.d3) - v(vd)) * 1000
echo "verr_mv = $&verr_mv"
.endc
.end

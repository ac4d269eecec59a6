leccount clamp: drain voltage error at the operating point
.param iin=1u vg_svt=0 vg_lvt=0
.include spice/leccount_channel.spice
.include bench/leccount_fixture.spice
.include bench/leccount_gate.spice
.include bench/leccount_sink.spice
Vdda vdda 0 {vdd}
Xchan vdda 0 vdig vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse leccount_channel

* reference path selected
.param sel_ref_level={vdig} sel3_level=0
.include bench/leccount_select.spice
Vpd pd_source 0 0
Rpd pd_source pd 50

* hold x at vdda
* With the reset latch the running channel has no stable operating point, and Newton finds none
* at some corners, so x is held as in the noise testbench. At vdda, above the restore threshold,
* the latch has a single state. The shield cascode keeps the held x off the force line.
Vhold_x xchan.xcore.x 0 {vdd}
.control
save v(iref) v(vd) v(xchan.xcore.x)
op
let verr_mv = (v(iref) - v(vd)) * 1000
let x_op = v(xchan.xcore.x)
echo "x at the operating point $&x_op V"
echo "verr_mv = $&verr_mv"
.endc
.end

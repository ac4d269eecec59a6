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

* The operating point of the running channel has x at the detector's equilibrium, at the bottom
* of its ramp. It agrees with the mean over whole periods of the transient testbench
* clamp_periods within 0.5 mV at every corner and current, as the design notes record.
.control
save v(iref) v(vd) v(xchan.xcore.x)
op
let verr_mv = (v(iref) - v(vd)) * 1000
let x_op = v(xchan.xcore.x)
echo "x at the operating point $&x_op V"
echo "verr_mv = $&verr_mv"
.endc
.end

leccount clamp_periods: drain voltage error over whole periods
.param iin=1u vg_svt=0 vg_lvt=0
* The figures rest on exact periods, which the default reltol of 1e-3 misses by up to 2.8%.
.options reltol=1e-4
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

* start x in the middle of its ramp
* Without this the operating point leaves x at the detector threshold with the stack half on.
* From mid-ramp the clamp starts within 0.1 mV of its settled mean, so 5 us of settling serve.
.ic v(xchan.xcore.x)={vdd - 0.45}

* thresholds for the measures
Vmid mid 0 {vdd / 2}
Vnominal nominal 0 {iin}

.control
save v(pulse) v(mid) v(nominal) v(iref) v(vd)
op
let nominal = v(nominal)
let period = 125e-15 / nominal + 8e-9
let stop = 5e-6 + 14 * period
let step = period / 40
set stop = "$&stop"
set step = "$&step"
tran $step $stop

* average over whole periods
meas tran t_first when v(pulse)=v(mid) rise=1 td=5u
meas tran t_last when v(pulse)=v(mid) rise=11 td=5u
meas tran drain avg v(iref) from=$&t_first to=$&t_last
meas tran reference avg v(vd) from=$&t_first to=$&t_last
let verr_mv = (drain - reference) * 1000
echo "verr_mv = $&verr_mv"
.endc
.end

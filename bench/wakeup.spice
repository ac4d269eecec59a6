leccount wakeup: power-down release to a settled drain
.param iin=1u vg_svt=0.6 vg_lvt=0
.include spice/leccount_channel.spice
.include bench/leccount_fixture.spice
.include bench/leccount_gate.spice
.include bench/leccount_sink.spice
Vdda vdda 0 {vdd}
Xchan vdda 0 vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse leccount_channel

* device 3 or the reference path, with an optional change to the reference at 1 us
.param ref_on=0 to_ref=0 pd_start=1
.param sel_ref_start={vdig * ref_on} sel_ref_end={vdig * max(ref_on, to_ref)}
Vsel_ref sel_ref_source 0 pwl(0 {sel_ref_start} 1u {sel_ref_start} 1.001u {sel_ref_end})
Rsel_ref sel_ref_source sel_ref 50
Vsel3 sel3_source 0 pwl(0 {vdig - sel_ref_start} 1u {vdig - sel_ref_start} 1.001u {vdig - sel_ref_end})
Rsel3 sel3_source sel3 50
Vsel_low sel_low 0 0
Rsel0 sel_low sel0 50
Rsel1 sel_low sel1 50
Rsel2 sel_low sel2 50
Rsel4 sel_low sel4 50
Rsel5 sel_low sel5 50
Rsel6 sel_low sel6 50
Rsel7 sel_low sel7 50

* power-down falls at t = 0
Vpd pd_source 0 pwl(0 {vdig * pd_start} 1n 0)
Rpd pd_source pd 50
Vnominal nominal 0 {iin}

.control
save v(iref) v(nominal) i(vreplica) v(xchan.xcore.xbank.d3) v(xchan.xcore.xclamp.gate)

* set the device gate from the replica
op
let target = -v(nominal)
set target = "$&target"
dc vsvt 0.3 1.2 5m
meas dc gate when i(vreplica)=$target
set gate = "$&gate"
echo "device gate $gate V"

* device path
alter vsvt dc = $gate
tran 10n 20u
let outside = abs(v(xchan.xcore.xbank.d3) - 0.5) gt 0.005
let last_out = vecmax(time * outside)
let t_settle_us = last_out * 1e6
meas tran drain_high max v(xchan.xcore.xbank.d3) from=15u to=20u
meas tran drain_low min v(xchan.xcore.xbank.d3) from=15u to=20u
let ripple_mv = (drain_high - drain_low) * 1000
echo "t_settle_us = $&t_settle_us"
echo "ripple_mv = $&ripple_mv"
linearize v(xchan.xcore.xbank.d3)
wrdata wake_drain.txt v(xchan.xcore.xbank.d3)

* reference path
alterparam ref_on = 1
reset
alter vsvt dc = $gate
tran 10n 50u
let outside = abs(v(iref) - 0.5) gt 0.005
let last_out = vecmax(time * outside)
let t_settle_ref_us = last_out * 1e6
echo "t_settle_ref_us = $&t_settle_ref_us"

* gate step at the change to the reference path
* The channel runs on device 3 from its operating point, and sel_ref rises at 1 us. The gate is
* read 50 ns after the edge, before the loop can answer, so any step is charge moved by the switch.
alterparam ref_on = 0
alterparam to_ref = 1
alterparam pd_start = 0
reset
alter vsvt dc = $gate
tran 1n 1.1u
meas tran gate_before find v(xchan.xcore.xclamp.gate) at=0.99u
meas tran gate_after find v(xchan.xcore.xclamp.gate) at=1.05u
let gate_step_mv = (gate_after - gate_before) * 1000
echo "gate_step_mv = $&gate_step_mv"
.endc
.end

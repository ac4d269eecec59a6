leccount wakeup: power-down release to a settled drain
.param iin=1u vg_svt=0.6 vg_lvt=0
.include spice/leccount_channel.spice
.include bench/leccount_fixture.spice
.include bench/leccount_gate.spice
.include bench/leccount_sink.spice
Vdda vdda 0 {vdd}
Xchan vdda 0 vdig vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse leccount_channel

* device 3 or the reference path, with an optional change to the reference at t_switch
.param ref_on=0 to_ref=0 t_switch=20u
.param sel_ref_start={vdig * ref_on} sel_ref_end={vdig * max(ref_on, to_ref)}
Vsel_ref sel_ref_source 0 pwl(0 {sel_ref_start} {t_switch} {sel_ref_start} {t_switch + 1n} {sel_ref_end})
Rsel_ref sel_ref_source sel_ref 50
Vsel3 sel3_source 0 pwl(0 {vdig - sel_ref_start} {t_switch} {vdig - sel_ref_start} {t_switch + 1n} {vdig - sel_ref_end})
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
Vpd pd_source 0 pwl(0 {vdig} 1n 0)
Rpd pd_source pd 50
Vnominal nominal 0 {iin}

.control
save v(iref) v(nominal) i(vreplica) v(xchan.xcore.xbank.d3)

* set the device gate from the replica
op
let target = -v(nominal)
set target = "$&target"
dc vsvt 0.3 1.2 5m
meas dc gate when i(vreplica)=$target
set gate = "$&gate"
echo "device gate $gate V"

* device path, then a change to the reference
* pd falls at 0 with device 3 selected, and sel_ref takes over at 20 us, once the device
* path has settled.
alterparam ref_on = 0
alterparam to_ref = 1
reset
alter vsvt dc = $gate
tran 10n 35u
set wake_plot = $curplot
let outside = (abs(v(xchan.xcore.xbank.d3) - 0.5) gt 0.005) * (time lt 20u)
let last_out = vecmax(time * outside)
let t_settle_us = last_out * 1e6
meas tran drain_high max v(xchan.xcore.xbank.d3) from=15u to=20u
meas tran drain_low min v(xchan.xcore.xbank.d3) from=15u to=20u
let ripple_mv = (drain_high - drain_low) * 1000
echo "t_settle_us = $&t_settle_us"
echo "ripple_mv = $&ripple_mv"

* The pin itself rises from vssa, which takes under a microsecond, so its error is read from
* 1 us after it passes 0.45 V; what remains is the charge moved by the held capacitor and
* the switches, and the loop's recovery. The settling time counts from the switch.
meas tran pin_rising when v(iref)=0.45 rise=1 from=20u
let pin_read = pin_rising + 1u
set pin_read = "$&pin_read"
meas tran pin_high max v(iref) from=$pin_read to=35u
meas tran pin_low min v(iref) from=$pin_read to=35u
let above = pin_high - 0.5
let below = pin_low - 0.5
let ref_switch_error_mv = 1000 * ((abs(above) gt abs(below)) * above + (abs(above) le abs(below)) * below)
let outside = (abs(v(iref) - 0.5) gt 0.005) * (time gt 20u)
let last_out = vecmax(time * outside)
let ref_switch_settle_us = (last_out - 20u) * 1e6
if ref_switch_settle_us ge 14.99
  echo "the reference pin is not settled at the end of the run"
end
echo "ref_switch_error_mv = $&ref_switch_error_mv"
echo "ref_switch_settle_us = $&ref_switch_settle_us"

* write the device path's first 20 us for the plots
linearize v(xchan.xcore.xbank.d3)
set drain_plot = $curplot
setplot new
let time_wake = {$drain_plot}.time[0,2000]
let drain_wake = {$drain_plot}.v(xchan.xcore.xbank.d3)[0,2000]
setscale time_wake
wrdata wake_drain.txt drain_wake
setplot $wake_plot
.endc
.end

leccount wakeup_ref: power-down release with the reference selected
.param iin=1u vg_svt=0.6 vg_lvt=0
.include spice/leccount_channel.spice
.include bench/leccount_fixture.spice
.include bench/leccount_gate.spice
.include bench/leccount_sink.spice
Vdda vdda 0 {vdd}
Xchan vdda 0 vdig vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse leccount_channel

* reference path selected
.param sel_ref_level={vdig} sel3_level=0
.include bench/leccount_select.spice

* power-down falls at t = 0
Vpd pd_source 0 pwl(0 {vdig} 1n 0)
Rpd pd_source pd 50
Vnominal nominal 0 {iin}

* copies of the clamp's reference-path switches, turned on and biased at the gate voltage
* The extracted switches cannot be probed, so these give their on-resistance at the corner.
Vsw_node sw_node 0 1
Vsw_gate sw_node sw_gate_end -10m
Vsw_hold sw_node sw_hold_end -10m
XSgn sw_gate_end vdda sw_node 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSgp sw_gate_end 0 sw_node vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XShn sw_hold_end vdda sw_node 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XShp sw_hold_end 0 sw_node vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
save v(iref) v(nominal) i(vreplica) v(xchan.xcore.xclamp.gate) i(vsw_gate) i(vsw_hold)

* set the device gate from the replica
op
let target = -v(nominal)
set target = "$&target"
dc vsvt 0.3 1.2 5m
meas dc gate when i(vreplica)=$target
set gate = "$&gate"
echo "device gate $gate V"

* reference path
* The run lasts well past the 50 us that the blank covers, so a slow settling is read, not cut off.
alter vsvt dc = $gate
tran 10n 55u
let outside = abs(v(iref) - 0.5) gt 0.005
let last_out = vecmax(time * outside)
let t_settle_ref_us = last_out * 1e6
if t_settle_ref_us ge 54.99
  echo "the reference path is not settled at the end of the run"
end
echo "t_settle_ref_us = $&t_settle_ref_us"
meas tran gate_ref find v(xchan.xcore.xclamp.gate) at=54u
set gate_ref = "$&gate_ref"

* switch on-resistance at the reference path's gate voltage
alter vsw_node dc = $gate_ref
op
let r_gate_switch_kohm = 0.01 / i(vsw_gate) / 1000
let r_hold_switch_kohm = 0.01 / i(vsw_hold) / 1000
echo "r_gate_switch_kohm = $&r_gate_switch_kohm"
echo "r_hold_switch_kohm = $&r_hold_switch_kohm"
.endc
.end

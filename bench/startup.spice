leccount startup: supply ramp from an all-zero state
.param iin=100n vg_svt=0.6 vg_lvt=0 ramp=1u
.include spice/leccount_channel.spice
.include bench/leccount_fixture.spice
.include bench/leccount_gate.spice
.include bench/leccount_sink.spice
Xchan vdda 0 vdig vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse leccount_channel

* supply ramp from zero
Vdda vdda 0 pwl(0 0 {ramp} {vdd})

* device 3 selected
Vsel_low sel_low 0 0
Rsel3 vdda sel3 50
Rsel0 sel_low sel0 50
Rsel1 sel_low sel1 50
Rsel2 sel_low sel2 50
Rsel4 sel_low sel4 50
Rsel5 sel_low sel5 50
Rsel6 sel_low sel6 50
Rsel7 sel_low sel7 50
Rsel_ref sel_low sel_ref 50
Rpd sel_low pd 50
Vnominal nominal 0 {iin}
Vhigh high 0 {0.95 * vdd}

* start-up branch current from a replica of its current-setting device
* Extracted devices are renumbered and cannot be probed, so an identical device at the same
* terminal voltages carries the branch current into Vkick.
Bkick_drain kick_drain_copy 0 V = v(xchan.xcore.xclamp.vbp)
Bkick_gate kick_gate_copy 0 V = v(xchan.xcore.xclamp.kick)
Bkick_source kick_source_copy 0 V = v(xchan.xcore.xclamp.kmid)
Vkick kick_drain_copy kick_drain 0
XMkick kick_drain kick_gate_copy kick_source_copy 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
save v(vdda) v(high) v(nominal) i(vreplica) i(vkick) v(xchan.xcore.xbank.d3)

* set the device gate from the replica
op
let target = -v(nominal)
set target = "$&target"
dc vsvt 0.3 1.2 5m
meas dc gate when i(vreplica)=$target
set gate = "$&gate"
echo "device gate $gate V"

* fast and slow ramps
set worst = 0
foreach ramp 1e-6 1e-3
  alterparam ramp = $ramp
  reset
  alter vsvt dc = $gate
  let stop = $ramp + 15e-6
  let step = $ramp / 1000 + 10e-9
  set stop = "$&stop"
  set step = "$&step"
  tran $step $stop uic
  let outside = abs(v(xchan.xcore.xbank.d3) - 0.5) gt 0.005
  let last_out = vecmax(time * outside)
  if $ramp gt 1e-5
    meas tran t_high when v(vdda)=v(high) rise=1
  else
    let t_high = 0
  end
  let t_start = last_out - t_high
  if t_start lt 0
    let t_start = 0
  end
  echo "ramp $ramp s: drain settled $&t_start s after the timing start"
  if t_start gt $worst
    set worst = "$&t_start"
  end
  let last_point = length(time) - 1
  let kick_end = abs(i(vkick)[$&last_point]) * 1e9
  echo "ramp $ramp s: start-up branch current $&kick_end nA at the end"
end
let i_startup_na = kick_end
let t_start_us = $worst * 1e6
echo "t_start_us = $&t_start_us"
echo "i_startup_na = $&i_startup_na"
.endc
.end

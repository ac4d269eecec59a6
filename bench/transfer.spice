leccount transfer: residual after the two-point fit
.param iin=1u vg_svt=0 vg_lvt=0
* The figures rest on exact periods, which the default reltol of 1e-3 misses by up to 2.8%.
.options reltol=1e-4
.include spice/leccount_channel.spice
.include bench/leccount_fixture.spice
.include bench/leccount_gate.spice
.include bench/leccount_sink.spice
Vdda vdda 0 {vdd}
Xchan vdda 0 vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse leccount_channel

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

.control
save v(pulse) v(mid) v(xchan.xcore.x) v(xchan.xcore.force) i(viref)
echo "# role current_a period_s" > periods.txt
let worst_margin = 10
set worst_margin = "$&worst_margin"

* step the reference current
foreach current 5e-8 1e-7 2e-7 5e-7 1e-6 2e-6
  alterparam iin = $current
  reset
  let period = 125e-15 / $current + 8e-9
  let stop = 5e-6 + 14 * period
  let step = period / 40
  set stop = "$&stop"
  set step = "$&step"
  tran $step $stop
  meas tran t_first when v(pulse)=v(mid) rise=1 td=5u
  meas tran t_last when v(pulse)=v(mid) rise=11 td=5u
  meas tran i_mean avg i(viref) from=$&t_first to=$&t_last
  let headroom = v(xchan.xcore.x) - v(xchan.xcore.force)
  meas tran margin min headroom from=$&t_first to=$&t_last
  let mean_period = (t_last - t_first) / 10
  let nominal = $current
  let role_is_ref = (nominal eq 2e-7) or (nominal eq 2e-6)
  if role_is_ref
    echo "ref $&i_mean $&mean_period" >> periods.txt
  else
    echo "point $&i_mean $&mean_period" >> periods.txt
  end
  let worst_margin = $worst_margin
  if margin < worst_margin
    set worst_margin = "$&margin"
  end
  echo "point at $current A: current $&i_mean A, period $&mean_period s, x margin $&margin V"
end

let x_margin_mv = $worst_margin * 1000
echo "x_margin_mv = $&x_margin_mv"
.endc
.end

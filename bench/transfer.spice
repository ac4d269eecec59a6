leccount transfer: residual after the two-point fit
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
.ic v(xchan.xcore.x)={vdd - 0.45}

* thresholds for the measures
Vmid mid 0 {vdd / 2}
Vupper upper 0 {vdd - 0.2}
Vlower lower 0 {vdd - 0.5}

.control
save v(pulse) v(mid) v(upper) v(lower) v(vd) v(iref) v(xchan.xcore.x) v(xchan.xcore.force) i(viref)
echo "# role current_a period_s" > periods.txt
echo "# current_a period_s ramp_s drain_error_v pulse_s" > ramps.txt
let worst_margin = 10
set worst_margin = "$&worst_margin"

* periods averaged
set periods = 4
let last_rise = $periods + 1
set last_rise = "$&last_rise"

* step the reference current
foreach current 5e-8 1e-7 2e-7 5e-7 1e-6 2e-6
  alterparam iin = $current
  reset
  let period = 125e-15 / $current + 8e-9

  * settle for 1 us and 0.5 pC
  * The reference path settles more slowly at low current, where the long wait costs few resets.
  let settle = 1e-6 + 0.5e-12 / $current
  set settle = "$&settle"
  let stop = $settle + ($periods + 2.5) * period
  let step = period / 40
  set stop = "$&stop"
  set step = "$&step"
  tran $step $stop
  meas tran t_first when v(pulse)=v(mid) rise=1 td=$settle
  meas tran t_last when v(pulse)=v(mid) rise=$last_rise td=$settle
  meas tran i_mean avg i(viref) from=$&t_first to=$&t_last
  let headroom = v(xchan.xcore.x) - v(xchan.xcore.force)
  meas tran margin min headroom from=$&t_first to=$&t_last
  let mean_period = (t_last - t_first) / $periods

  * ramp, pulse and drain for the channel model
  meas tran t_upper when v(xchan.xcore.x)=v(upper) fall=1 td=$&t_first
  meas tran t_lower when v(xchan.xcore.x)=v(lower) fall=1 td=$&t_upper
  meas tran t_fall when v(pulse)=v(mid) fall=1 td=$&t_first
  meas tran drain avg v(iref) from=$&t_first to=$&t_last
  let ramp = t_lower - t_upper
  let drain_error = drain - v(vd)[0]
  let pulse_width = t_fall - t_first
  echo "$&i_mean $&mean_period $&ramp $&drain_error $&pulse_width" >> ramps.txt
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

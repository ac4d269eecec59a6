leccount charge: charge per count before calibration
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

* integration capacitor at this corner, in fF
* The size must match XC1 in the integrator. The kit's model has no perimeter term.
.param mim_side=4.7
Vmim mim 0 {sw_cap_mim_ca * 1e15 * (mim_side + sw_cap_mim_dw * 1e6) * (mim_side + sw_cap_mim_dw * 1e6)}

* thresholds for the measures
* x is read as the stack gate starts to rise, before its coupling kicks x above vdda.
Vmid mid 0 {vdd / 2}
Vedge edge 0 {vdd / 10}
Vupper upper 0 {vdd - 0.1}

.control
save v(pulse) v(mid) v(edge) v(upper) v(mim) v(vdda) v(xchan.xcore.x) v(xchan.xcore.xinteg.g) i(viref)
echo "# role current_a period_s" > periods.txt
let worst_release = 0
set worst_release = "$&worst_release"
set share = 0

* periods averaged
set periods = 4
let last_rise = $periods + 1
set last_rise = "$&last_rise"

* the two reference currents
foreach current 2e-7 2e-6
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
  let short = v(vdda) - v(xchan.xcore.x)
  meas tran t_release when v(xchan.xcore.xinteg.g)=v(edge) rise=1 td=$&t_first
  meas tran release find short at=$&t_release
  let mean_period = (t_last - t_first) / $periods
  echo "ref $&i_mean $&mean_period" >> periods.txt
  let worst_release = $worst_release
  if abs(release) gt abs(worst_release)
    set worst_release = "$&release"
  end

  * share of the capacitance on x taken by the capacitor, from a slow ramp
  * x is timed from 0.1 V below vdda to 50 mV above its lowest value.
  if $current eq 2e-7
    meas tran x_low min v(xchan.xcore.x) from=$&t_first to=$&t_last
    let lower_level = x_low + 0.05
    meas tran t_upper when v(xchan.xcore.x)=v(upper) fall=1 td=$&t_first
    meas tran t_lower when v(xchan.xcore.x)=$&lower_level fall=1 td=$&t_upper
    meas tran upper_level find v(upper) at=$&t_upper
    meas tran c_mim_ff find v(mim) at=$&t_upper
    let c_x_ff = i_mean * (t_lower - t_upper) / (upper_level - lower_level) * 1e15
    let cap_share = c_mim_ff / c_x_ff * 100
    set share = "$&cap_share"
    echo "capacitance on x over the ramp $&c_x_ff fF, of which the capacitor $&c_mim_ff fF"
  end
  echo "point at $current A: current $&i_mean A, period $&mean_period s, x below vdda as the stack releases $&release V"
end

let x_release_mv = $worst_release * 1000
echo "x_release_mv = $&x_release_mv"
echo "cap_share_pct = $share"
.endc
.end

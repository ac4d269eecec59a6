leccount charge: charge per count before calibration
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
* x is read as the stack gate starts to rise, before its coupling kicks x above vdda.
Vmid mid 0 {vdd / 2}
Vedge edge 0 {vdd / 10}

.control
save v(pulse) v(mid) v(edge) v(vdda) v(xchan.xcore.x) v(xchan.xcore.xinteg.g) i(viref)
echo "# role current_a period_s" > periods.txt
let worst_release = 0
set worst_release = "$&worst_release"

* the two reference currents
foreach current 2e-7 2e-6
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
  let short = v(vdda) - v(xchan.xcore.x)
  meas tran t_release when v(xchan.xcore.xinteg.g)=v(edge) rise=1 td=$&t_first
  meas tran release find short at=$&t_release
  let mean_period = (t_last - t_first) / 10
  echo "ref $&i_mean $&mean_period" >> periods.txt
  let worst_release = $worst_release
  if abs(release) gt abs(worst_release)
    set worst_release = "$&release"
  end
  echo "point at $current A: current $&i_mean A, period $&mean_period s, x below vdda as the stack releases $&release V"
end

let x_release_mv = $worst_release * 1000
echo "x_release_mv = $&x_release_mv"
.endc
.end

leccount transfer: residual after the two-point fit
.param iin=1u vg_svt=0 vg_lvt=0
* solver settings, applied after each reset
* At reltol 1e-4 a step landed inside the 50 to 100 ps reset and left the stack half on,
* which made single periods up to 11% short. At 1e-5 with steps of a fortieth of a period
* one period at 50 nA, tt and -40 C was still 1% short, so steps are bounded to an
* eightieth. make convergence tightens both settings.
.param solver_reltol=1e-5 step_scale=1
* x is read 2 ns after the stack gate passes 90% of vdda, once the gate, the pulse and the
* cancelling device have settled at every corner, and before the ramp at 2 uA moves x by 40 mV.
.param release_delay=2n
.csparam solver_reltol={solver_reltol} step_scale={step_scale} release_delay={release_delay}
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
Vstack_off stack_off 0 {0.9 * vdd}

.control
save v(pulse) v(mid) v(upper) v(lower) v(stack_off) v(vd) v(iref) v(vdda) v(xchan.xcore.x) v(xchan.xcore.force) v(xchan.xcore.xinteg.g) i(viref)
echo "# role current_a period_s" > periods.txt
echo "# current_a period_s ramp_s drain_error_v pulse_s" > ramps.txt
echo "# current_a period_s release_v swing_v" > resets.txt
let worst_margin = 10
set worst_margin = "$&worst_margin"
let tolerance = solver_reltol
set tolerance = "$&tolerance"

* periods read, every one
set periods = 4
let last_rise = $periods + 1
set last_rise = "$&last_rise"

* step the reference current
foreach current 5e-8 1e-7 2e-7 5e-7 1e-6 2e-6
  alterparam iin = $current
  reset
  option reltol=$tolerance
  let period = 125e-15 / $current + 8e-9

  * settle for 1 us and 0.5 pC
  * The reference path settles more slowly at low current, where the long wait costs few resets.
  let settle = 1e-6 + 0.5e-12 / $current
  set settle = "$&settle"
  let stop = $settle + ($periods + 2.5) * period
  let step = period / 80 * step_scale
  set stop = "$&stop"
  set step = "$&step"
  echo "solver: reltol $tolerance, step at most $step s"
  tran $step $stop 0 $step
  meas tran t_first when v(pulse)=v(mid) rise=1 td=$settle
  meas tran t_last when v(pulse)=v(mid) rise=$last_rise td=$settle
  meas tran i_mean avg i(viref) from=$&t_first to=$&t_last
  let headroom = v(xchan.xcore.x) - v(xchan.xcore.force)
  meas tran margin min headroom from=$&t_first to=$&t_last
  let mean_period = (t_last - t_first) / $periods

  * each period, and x at the release that opens it
  * Times come from the waveform in double precision where it matters, because meas
  * rounds its results to seven digits (10 ps at 40 us) and $& prints six.
  let x_node = v(xchan.xcore.x)
  let gate_node = v(xchan.xcore.xinteg.g)
  let open_level = v(stack_off)[0]
  let half = v(mid)[0]
  set half = "$&half"
  let index = 1
  while index le $periods
    let next = index + 1
    set edge = "$&index"
    set next = "$&next"
    meas tran cycle trig v(pulse) val=$half td=$settle rise=$edge targ v(pulse) val=$half td=$settle rise=$next
    meas tran t_start when v(pulse)=v(mid) rise=$edge td=$settle
    meas tran t_open when v(xchan.xcore.xinteg.g)=v(stack_off) rise=1 td=$&t_start
    let t_stop = t_start + cycle + 1n
    meas tran x_low min v(xchan.xcore.x) from=$&t_start to=$&t_stop

    * refine the stack gate's crossing, then read x the release delay after it
    let first = floor(mean(time lt t_open - 50p) * length(time) + 0.5)
    let at = first + floor(mean((time ge t_open - 50p) and (time lt t_open + 50p) and (gate_node lt open_level)) * length(time) + 0.5)
    let t_read = time[at - 1] + (open_level - gate_node[at - 1]) / (gate_node[at] - gate_node[at - 1]) * (time[at] - time[at - 1]) + release_delay
    let at = floor(mean(time lt t_read) * length(time) + 0.5)
    let x_read = x_node[at - 1] + (t_read - time[at - 1]) / (time[at] - time[at - 1]) * (x_node[at] - x_node[at - 1])
    let release = v(vdda)[0] - x_read
    let swing = v(vdda)[0] - x_low
    echo "$&i_mean $&cycle $&release $&swing" >> resets.txt
    let index = next
  end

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

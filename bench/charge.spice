leccount charge: charge per count before calibration
.param iin=1u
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
Vdda vdda 0 {vdd}
Xinteg vdda 0 x pd pulse leccount_integ

* hold power-down low
Vpd pd_source 0 0
Rpd pd_source pd 50

* cascode sink on x
* The charge per count and its spread come from the integrator, so the clamp is stood for by
* its cascode, as in the integrator's own testbench. Run through the whole channel, 30 samples
* took 7,726 s at the solver settings above.
.include bench/leccount_cascode.spice
Cpulse pulse 0 5f

* start x in the middle of its ramp
.ic v(x)={vdd - 0.45}

* integration capacitor at this corner, in fF
* The size must match XC1 in the integrator. The kit's model has no perimeter term.
.param mim_side=3.8
Vmim mim 0 {sw_cap_mim_ca * 1e15 * (mim_side + sw_cap_mim_dw * 1e6) * (mim_side + sw_cap_mim_dw * 1e6)}

* thresholds for the measures
Vmid mid 0 {vdd / 2}
Vstack_off stack_off 0 {0.9 * vdd}
Vupper upper 0 {vdd - 0.1}

.control
save v(pulse) v(mid) v(stack_off) v(upper) v(mim) v(vdda) v(x) v(xinteg.g) i(vmeter)
echo "# role current_a period_s" > periods.txt
echo "# current_a period_s release_v swing_v" > resets.txt
set share = 0
let tolerance = solver_reltol
set tolerance = "$&tolerance"

* periods read, every one
set periods = 4
let last_rise = $periods + 1
set last_rise = "$&last_rise"

* the two reference currents
foreach current 2e-7 2e-6
  alterparam iin = $current
  reset
  option reltol=$tolerance
  let period = 125e-15 / $current + 8e-9

  * settle for two periods
  let settle = 2 * period
  set settle = "$&settle"
  let stop = $settle + ($periods + 2.5) * period
  let step = period / 80 * step_scale
  set stop = "$&stop"
  set step = "$&step"
  echo "solver: reltol $tolerance, step at most $step s"
  tran $step $stop 0 $step
  meas tran t_first when v(pulse)=v(mid) rise=1 td=$settle
  meas tran t_last when v(pulse)=v(mid) rise=$last_rise td=$settle
  meas tran i_mean avg i(vmeter) from=$&t_first to=$&t_last
  let mean_period = (t_last - t_first) / $periods
  echo "ref $&i_mean $&mean_period" >> periods.txt

  * each period, and x at the release that opens it
  * Times come from the waveform in double precision where it matters, because meas
  * rounds its results to seven digits (10 ps at 40 us) and $& prints six.
  let x_node = v(x)
  let gate_node = v(xinteg.g)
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
    meas tran t_open when v(xinteg.g)=v(stack_off) rise=1 td=$&t_start
    let t_stop = t_start + cycle + 1n
    meas tran x_low min v(x) from=$&t_start to=$&t_stop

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

  * share of the capacitance on x taken by the capacitor, from a slow ramp
  * x is timed from 0.1 V below vdda to 50 mV above its lowest value.
  if $current eq 2e-7
    meas tran x_bottom min v(x) from=$&t_first to=$&t_last
    let lower_level = x_bottom + 0.05
    meas tran t_upper when v(x)=v(upper) fall=1 td=$&t_first
    meas tran t_lower when v(x)=$&lower_level fall=1 td=$&t_upper
    meas tran upper_level find v(upper) at=$&t_upper
    meas tran c_mim_ff find v(mim) at=$&t_upper
    let c_x_ff = i_mean * (t_lower - t_upper) / (upper_level - lower_level) * 1e15
    let cap_share = c_mim_ff / c_x_ff * 100
    set share = "$&cap_share"
    echo "capacitance on x over the ramp $&c_x_ff fF, of which the capacitor $&c_mim_ff fF"
  end
  echo "point at $current A: current $&i_mean A, period $&mean_period s"
end

echo "cap_share_pct = $share"
.endc
.end

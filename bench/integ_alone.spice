leccount integrator alone: residual after the two-point fit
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

.include bench/leccount_cascode.spice

* start x in the middle of its ramp
.ic v(x)={vdd - 0.45}

* thresholds for the measures
Vmid mid 0 {vdd / 2}
Vstack_off stack_off 0 {0.9 * vdd}

.control
save v(pulse) v(mid) v(stack_off) v(vdda) v(x) v(xinteg.g) v(xinteg.q) i(vmeter)
echo "# role current_a period_s" > periods.txt
echo "# current_a period_s release_v swing_v" > resets.txt
set least_ratio = 1e9
let tolerance = solver_reltol
set tolerance = "$&tolerance"

* periods read, every one after the first reset
set periods = 10
let last_rise = $periods + 2
set last_rise = "$&last_rise"

* step the sink current
foreach current 1e-7 2e-7 5e-7 1e-6 2e-6
  alterparam iin = $current
  reset
  option reltol=$tolerance
  let period = 125e-15 / $current + 8e-9
  let stop = ($periods + 3) * period
  let step = period / 80 * step_scale
  set stop = "$&stop"
  set step = "$&step"
  echo "solver: reltol $tolerance, step at most $step s"
  tran $step $stop 0 $step
  meas tran t_first when v(pulse)=v(mid) rise=2
  meas tran t_last when v(pulse)=v(mid) rise=$last_rise
  meas tran i_mean avg i(vmeter) from=$&t_first to=$&t_last
  meas tran x_bottom min v(x) from=$&t_first to=$&t_last
  let mean_period = (t_last - t_first) / $periods

  * each period, and x at the release that opens it
  * Times come from the waveform in double precision where it matters, because meas
  * rounds its results to seven digits (10 ps at 40 us) and $& prints six.
  let x_node = v(x)
  let gate_node = v(xinteg.g)
  let open_level = v(stack_off)[0]
  let half = v(mid)[0]
  set half = "$&half"
  let index = 2
  while index lt $last_rise
    let next = index + 1
    set edge = "$&index"
    set next = "$&next"
    meas tran cycle trig v(pulse) val=$half rise=$edge targ v(pulse) val=$half rise=$next
    meas tran t_start when v(pulse)=v(mid) rise=$edge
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
  * time the release from the clear, against the stack's time constant with x
  * The constant is read as the time x takes to close the last 60 mV to vdda by a factor e,
  * where the stack is a resistor.
  meas tran t_clear when v(xinteg.q)=v(mid) fall=1 td=$&t_first
  meas tran t_release when v(xinteg.g)=v(mid) rise=1 td=$&t_clear
  meas tran x_clear find v(x) at=$&t_clear
  let level_far = v(vdda)[0] - 0.06
  let level_near = v(vdda)[0] - 0.06 / exp(1)
  set level_far = "$&level_far"
  set level_near = "$&level_near"
  meas tran t_far when v(x)=$level_far rise=1 td=$&t_first
  meas tran t_near when v(x)=$level_near rise=1 td=$&t_far
  let stack_tau = t_near - t_far
  let release_delay_time = t_release - t_clear
  let ratio = release_delay_time / stack_tau
  let delay_ns = release_delay_time * 1e9
  let tau_ns = stack_tau * 1e9
  let clear_mv = (v(vdda)[0] - x_clear) * 1000
  echo "release at $current A: delay $&delay_ns ns after the clear with x $&clear_mv mV below vdda, stack time constant $&tau_ns ns, ratio $&ratio"
  if ratio lt $least_ratio
    set least_ratio = "$&ratio"
  end

  let nominal = $current
  if (nominal eq 2e-7) or (nominal eq 2e-6)
    echo "ref $&i_mean $&mean_period" >> periods.txt
  else
    echo "point $&i_mean $&mean_period" >> periods.txt
  end
  echo "point at $current A: current $&i_mean A, period $&mean_period s, lowest x $&x_bottom V"
  unlet t_first t_last i_mean x_bottom t_clear t_release x_clear t_far t_near
end
echo "release_ratio = $least_ratio"
.endc
.end

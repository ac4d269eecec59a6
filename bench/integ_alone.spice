leccount integrator alone: residual after the two-point fit
.param iin=1u
.param early=100
.options reltol=1e-4
Vdda vdda 0 {vdd}
Xinteg vdda 0 x pd pulse leccount_integ

* hold power-down low
Vpd pd_source 0 0
Rpd pd_source pd 50

* cascode sink on x
* The clamp's cascode stack is stood for by its current behind its output resistance,
* returning to the 0.5 V force line. One 8/0.5 um lvt device has an Early voltage of
* about 2.8 V, and the shield device on top multiplies it by its own gain of about 70
* (gm/Id near 25 /V), so 100 V stands for the stack without the loop's own boost.
* Below 0.6 V the sink loses compliance as the cascode leaves saturation.
Cx x 0 13f $ cascode drain (about 5 fF) and the 8 fF strap
Vmeter x sink 0
Vforce force 0 0.5
Bsink sink force I = {iin} * min(1, max(v(sink) - 0.5, 0) / 0.1)
Rout sink force {early / iin}

* start x in the middle of its ramp
.ic v(x)={vdd - 0.45}

* thresholds for the measures
Vmid mid 0 {vdd / 2}

.control
save v(pulse) v(mid) v(x) i(vmeter)
echo "# role current_a period_s" > periods.txt

* step the sink current
foreach current 1e-7 2e-7 5e-7 1e-6 2e-6
  alterparam iin = $current
  reset
  let period = 125e-15 / $current + 8e-9
  let stop = 13 * period
  let step = period / 40
  set stop = "$&stop"
  set step = "$&step"
  tran $step $stop
  meas tran t_first when v(pulse)=v(mid) rise=2
  meas tran t_last when v(pulse)=v(mid) rise=12
  meas tran i_mean avg i(vmeter) from=$&t_first to=$&t_last
  meas tran x_low min v(x) from=$&t_first to=$&t_last
  let mean_period = (t_last - t_first) / 10
  let nominal = $current
  if (nominal eq 2e-7) or (nominal eq 2e-6)
    echo "ref $&i_mean $&mean_period" >> periods.txt
  else
    echo "point $&i_mean $&mean_period" >> periods.txt
  end
  echo "point at $current A: current $&i_mean A, period $&mean_period s, lowest x $&x_low V"
  unlet t_first t_last i_mean x_low
end
.endc
.end

leccount kick: escape from the detector's equilibrium
.param iin=1u vg_svt=0 vg_lvt=0 kick_charge=0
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

* kick on x
* A 1 ns current pulse takes a charge of kick_charge from x, too fast for the loop to follow.
* Gear integration adds no ringing of its own, so the run without a kick can stay at the
* equilibrium, and an escape after a kick comes from the circuit.
Ikick xchan.xcore.x 0 pulse(0 {kick_charge / 1n} 5n 100p 100p 0.9n 1)
.options method=gear

* Resolve the reset event, so that a restore is never cut short by a long step.
.options reltol=1e-5

* thresholds for the measures
Vmid mid 0 {vdd / 2}
Vupper upper 0 {vdd - 0.15}
Vfull full 0 {vdd - 0.02}
Vlower lower 0 {vdd - 0.55}
Vnominal nominal 0 {iin}

.control
save v(vdda) v(pulse) v(mid) v(upper) v(lower) v(full) v(nominal) v(xchan.xcore.x) v(xchan.xcore.xinteg.g) v(xchan.xcore.xinteg.q)

* find the equilibrium
* It lies on the latch's metastable branch, with the latch and the stack half on. Where
* Newton fails, ngspice's transient operating point runs the oscillating channel, so it is
* cut to 1 us.
optran 1 1 1 10n 1u 0
op
let x_op = v(xchan.xcore.x)
let gate_op = v(xchan.xcore.xinteg.g)
let latch_op = v(xchan.xcore.xinteg.q)
echo "operating point: x $&x_op V, stack gate $&gate_op V, latch $&latch_op V"

* stop where the operating point is not on the branch
* Where Newton finds no operating point, ngspice hands on the state of a short transient,
* which is the running channel with the latch at a rail. No kick figure is printed then.
let supply = v(vdda)
if (latch_op lt 0.1 * supply) or (latch_op gt 0.9 * supply)
  echo "the operating point is not on the latch's metastable branch, so no kick is run"
  quit
end

* 0.1 fC is 1 mV on about 100 fF
set kick_c = 1e-16

* run for about six periods
let current = v(nominal)
set current = "$&current"
let period = 100e-15 / current + 8e-9
let stop = 6 * period
set stop_value = "$&stop"
let step = period / 400
set stop = "$&stop"
set step = "$&step"

* count full restores after a kick either way, then with none
set least = 1000
set largest = 0
foreach sign 1 -1 0
  let charge = $sign * $kick_c
  set charge = "$&charge"
  alterparam kick_charge = $charge
  reset
  tran $step $stop
  let high = (v(pulse) gt v(mid)) * (time lt ($stop_value - 20e-9))
  let last = length(high) - 1
  let before = last - 1
  let rises = high[1,$&last] gt high[0,$&before]
  let resets = floor(mean(rises) * length(rises) + 0.5)

  * keep the resets that bring x back within 20 mV of vdda while the stack is on
  let restoring = v(xchan.xcore.x) * (v(xchan.xcore.xinteg.g) lt v(mid))
  let pulses = 0
  let number = 1
  while number le resets
    set number = "$&number"
    meas tran t_set when v(pulse)=v(mid) rise=$number
    let t_end = t_set + 15e-9
    meas tran x_top max restoring from=$&t_set to=$&t_end
    if x_top gt (v(full)[0])
      let pulses = pulses + 1
    end
    unlet t_set t_end x_top
    let number = $number + 1
  end

  * take the capacitance on x from a ramp in the second half
  if $sign eq 1
    let half = $stop_value / 2
    meas tran t_high when v(xchan.xcore.x)=v(upper) fall=1 td=$&half
    meas tran t_low when v(xchan.xcore.x)=v(lower) fall=1 td=$&t_high
    let c_x = $current * (t_low - t_high) / 0.4
    let c_x_ff = c_x * 1e15
    set c_x = "$&c_x"
    echo "capacitance on x from the ramp: $&c_x_ff fF"
  end

  if $sign eq 0
    echo "no kick: $&pulses full restores in six periods"
    set rest_pulses = "$&pulses"
  else
    meas tran t_pulse when v(pulse)=v(mid) rise=1
    let first_ns = t_pulse * 1e9
    let kick_mv = $kick_c / $c_x * 1000
    echo "kick of $&kick_mv mV, sign $sign: first pulse at $&first_ns ns, $&pulses full restores in six periods"
    let least = $least
    if pulses lt least
      set least = "$&pulses"
    end
    set largest = "$&kick_mv"
  end
end

echo "rest_pulses = $rest_pulses"
echo "kick_pulses = $least"
echo "kick_mv = $largest"
.endc
.end

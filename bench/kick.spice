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
* Gear integration adds no ringing of its own, so an escape after a kick comes from the circuit.
Ikick xchan.xcore.x 0 pulse(0 {kick_charge / 1n} 5n 100p 100p 0.9n 1)

* hold on the latch output while the operating point is solved
Vq_target q_target 0 dc 0
Vq_enable hold_enable 0 dc 0
Vq_fade hold_fade 0 pwl(0 1 1p 0)
Bq_hold xchan.xcore.xinteg.q 0 I = (v(xchan.xcore.xinteg.q) - v(q_target)) * 1e-3 * v(hold_enable) * v(hold_fade)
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
save v(vdda) v(q_target) v(pulse) v(mid) v(upper) v(lower) v(full) v(nominal) v(xchan.xcore.x) v(xchan.xcore.xinteg.g) v(xchan.xcore.xinteg.q)

* find the equilibrium
* It lies on the latch's metastable branch, with the latch and the stack half on. Where
* Newton fails, ngspice's transient operating point runs the oscillating channel, so it is
* cut to 1 us.
optran 1 1 1 10n 1u 0
op
let supply = v(vdda)
set supply = "$&supply"
let latch_op = v(xchan.xcore.xinteg.q)
let off_branch = (latch_op lt 0.1 * $supply) or (latch_op gt 0.9 * $supply)

* hold the latch where Newton misses the branch
* The latch output q is held through 1 mS at a target level while the operating point is
* solved, and let go 1 ps into each run. The current that the latch drives into the hold
* turns from positive to negative across the swing, and its zero, found by bisection of the
* target, is the free circuit's equilibrium. A hold current under 100 nA, against about 200 uA
* that the latch drives at either rail, counts as on the branch.
if off_branch
  echo "Newton missed the latch's metastable branch, so q is held and its target bisected"
  alter vq_enable dc = 1
  set q_low = 0
  set q_high = $supply
  set step_number = 0
  let width = $q_high - $q_low
  * Variables carry six digits, so the bisection stops at 10 uV or after 20 steps.
  while (width gt 1e-5) and ($step_number lt 20)
    let q_try = ($q_low + $q_high) / 2
    set q_try = "$&q_try"
    alter vq_target dc = $q_try
    op
    let hold_current = (v(xchan.xcore.xinteg.q) - v(q_target)) * 1e-3
    if hold_current gt 0
      set q_low = $q_try
    else
      set q_high = $q_try
    end
    let step_number = $step_number + 1
    set step_number = "$&step_number"
    let width = $q_high - $q_low
  end
  let hold_na = hold_current * 1e9
  echo "hold current $&hold_na nA after $step_number bisection steps"
  let latch_op = v(xchan.xcore.xinteg.q)
  let off_branch = (latch_op lt 0.1 * $supply) or (latch_op gt 0.9 * $supply) or (abs(hold_na) gt 100)
end
let x_op = v(xchan.xcore.x)
let gate_op = v(xchan.xcore.xinteg.g)
echo "operating point: x $&x_op V, stack gate $&gate_op V, latch $&latch_op V"

* stop where no operating point on the branch was found
if off_branch
  echo "the operating point is not on the latch's metastable branch, so no kick is run"
  quit
end

* 0.08 fC is 0.84 mV on the 96 fF read from the ramp at ff_hot and 100 nA (scratch run)
set kick_c = 8e-17

* run for about six periods
let current = v(nominal)
set current = "$&current"
let period = 100e-15 / current + 8e-9
let stop = 6 * period
set stop_value = "$&stop"
let step = period / 400
set stop = "$&stop"
set step = "$&step"

* count full restores after a kick either way
set least = 1000
set largest = 0
foreach sign 1 -1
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

* print no figure for a kick over 1 mV
let kick_size = $largest
if kick_size gt 1
  echo "the kick of $largest mV is over 1 mV, so no figure is printed"
  quit
end

echo "kick_pulses = $least"
echo "kick_mv = $largest"
.endc
.end

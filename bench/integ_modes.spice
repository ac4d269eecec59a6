leccount integrator modes: power-down and supply ramps leave no stuck reset
.param iin=1u
.param pd_rise=1 pd_fall=1 supply_rise=0
.options reltol=1e-5
Vdda vdda 0 pwl(0 0 {supply_rise} {vdd})
Xinteg vdda 0 x pd pulse leccount_integ

* power-down pulse, at the level of vdda
Vpd pd_source 0 pwl(0 0 {pd_rise} 0 {pd_rise + 0.1n} {vdd} {pd_fall} {vdd} {pd_fall + 0.1n} 0)
Rpd pd_source pd 50

.include bench/leccount_cascode.spice
Cpulse pulse 0 5f

* thresholds for the measures
Vmid mid 0 {vdd / 2}
Vfull full 0 {vdd - 0.02}
Vnominal nominal 0 {iin}

.control
save v(x) v(xinteg.g) v(pulse) v(mid) v(full) v(nominal)
op
let current = v(nominal)
let period = 130e-15 / current + 10e-9
set period = "$&period"
* Every case counts as stuck until its restores are counted.
let stuck = 3
set stuck = "$&stuck"

* find a reset to aim the power-down pulses at
let stop = 3 * $period
let step = $period / 400
set stop = "$&stop"
set step = "$&step"
tran $step $stop
meas tran t_pulse when v(pulse)=v(mid) rise=2
meas tran t_release when v(pulse)=v(mid) fall=2
let mid_ramp = t_release + $period / 2
let mid_reset = (t_pulse + t_release) / 2
set mid_ramp = "$&mid_ramp"
set mid_reset = "$&mid_reset"

* set pd in the middle of the ramp (case 1), then in the middle of a reset (2), then ramp the supply (3)
foreach case 1 2 3
  set rise = 1
  set supply = 0
  if $case eq 1
    set rise = $mid_ramp
  end
  if $case eq 2
    set rise = $mid_reset
  end
  if $case eq 3
    set supply = 1e-6
  end
  alterparam pd_rise = $rise
  alterparam supply_rise = $supply
  let start = $rise + 200e-9
  if $case eq 3
    let start = 1.2e-6
  end
  set start = "$&start"
  alterparam pd_fall = $start
  reset
  let stop = $start + 6.5 * $period
  set stop = "$&stop"
  tran $step $stop

  * count the resets after the event that bring x back within 20 mV of vdda
  * x is taken while the stack is on, so the charge kicked onto x at release does not count.
  let restoring = v(x) * (v(xinteg.g) lt v(mid))
  * A rise counts where the pulse itself crosses mid after the event, as 'meas ... rise=N td=start'
  * counts it; a pulse already high at the start is not a rise.
  let high = v(pulse) gt v(mid)
  let last = length(high) - 1
  let before = last - 1
  let after = (time gt $start) * (time lt ($stop - 20e-9))
  let rises = (high[1,$&last] gt high[0,$&before]) * after[1,$&last]
  let pulses = floor(mean(rises) * length(rises) + 0.5)
  let restores = 0
  let number = 1
  while number le pulses
    set number = "$&number"
    meas tran t_set when v(pulse)=v(mid) rise=$number td=$start
    let t_end = t_set + 15e-9
    meas tran x_top max restoring from=$&t_set to=$&t_end
    if x_top gt (v(full)[0])
      let restores = restores + 1
    end
    unlet t_set t_end x_top
    let number = $number + 1
  end
  echo "case $case: $&restores full restores after the event"
  if restores ge 5
    let stuck = $stuck - 1
    set stuck = "$&stuck"
  end
  unlet restores
end

echo "stuck_cases = $stuck"
.endc
.end

leccount loop: phase margin of the drain clamp
.param iin=1u vg_svt=0.6 vg_lvt=0
.include spice/leccount_channel.spice
.include bench/leccount_fixture.spice
.include bench/leccount_gate.spice
.include bench/leccount_sink.spice
Vdda vdda 0 {vdd}

* channel with the sense line broken
Xchan vdda 0 vdig vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse sense sense_in leccount_channel_core
Vinject sense_in sense dc 0 ac 0
Iinject 0 sense dc 0 ac 0

* device 3 or the reference path
.param ref_on=0
.param sel_ref_level={vdig * ref_on} sel3_level={vdig * (1 - ref_on)}
.include bench/leccount_select.spice
Vpd pd_source 0 0
Rpd pd_source pd 50
Vdig_level dig_level 0 {vdig}
Vnominal nominal 0 {iin}

* clamp copy driven to its ceiling
* The sense input sits 50 mV below vd, so the amplifier output rises to its highest level.
Xceiling vdda 0 vd ceiling_sense ceiling_force vdda 0 0 leccount_clamp
Vceiling_sense ceiling_sense 0 0.45
Iceiling ceiling_force 0 {iin}
Cceiling ceiling_force 0 0.15p

* hold x at vdda
* With the reset latch the running channel has no stable operating point, and Newton finds none
* at some corners, so x is held as in the noise testbench. At vdda, above the restore threshold,
* the latch has a single state. The shield cascode keeps the held x off the force line.
Vhold_x xchan.x 0 {vdd}

.control
let worst_margin = 360
set worst_margin = "$&worst_margin"

* set the device gate from the replica
* Power-down is held during the sweep, which keeps the reset loop out of the operating points.
op
let target = -v(nominal)
set target = "$&target"
let dig_level = v(dig_level)
set dig_level = "$&dig_level"
alter vpd dc = $dig_level
dc vsvt 0.3 1.2 5m
meas dc gate when i(vreplica)=$target
set gate = "$&gate"
echo "device gate $gate V"

foreach path 0 1
  alterparam ref_on = $path
  reset
  alter vsvt dc = $gate

  * amplifier headroom on the reference path
  if $path eq 1
    op
    let headroom_mv = (v(xceiling.gate) - v(xchan.xclamp.gate)) * 1000
    echo "headroom_mv = $&headroom_mv"
  end

  * voltage injection
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 100 100meg
  set voltage_plot = "$curplot"

  * current injection
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 100 100meg
  set current_plot = "$curplot"

  * combine the two injections
  let gain_voltage = 0 - {$voltage_plot}.v(sense) / {$voltage_plot}.v(sense_in)
  let into_amplifier = 0 - {$current_plot}.i(vinject)
  let gain_current = -(into_amplifier - 1) / into_amplifier
  let loop_gain = (gain_voltage * gain_current - 1) / (gain_voltage + gain_current + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac unity when loop_db=0 fall=1
  meas ac phase find loop_phase at=$&unity
  let margin = 180 + phase
  echo "path $path: unity gain at $&unity Hz, phase margin $&margin deg"
  let worst_margin = $worst_margin
  if margin < worst_margin
    set worst_margin = "$&margin"
  end
end

echo "pm_deg = $worst_margin"
.endc
.end

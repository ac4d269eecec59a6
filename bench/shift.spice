leccount shift: input level shifter edges with vdig and vdda apart
Vdda vdda 0 {vdd}
Vdig vdig 0 {vdig}
Vhalf_dig half_dig 0 {vdig / 2}
Vhalf half 0 {vdd / 2}

* one input, toggled
Vin in_source 0 pwl(0 0 200n 0 201n {vdig} 500n {vdig} 501n 0)
Rin in_source in 50
Xshift vdda vdig 0 in out leccount_shift
Cload out 0 60f $ the pd line: gates in the three blocks and 20 fF of wire

.control
save v(in) v(out) v(half) v(half_dig)
tran 0.1n 800n
let dig_mid = v(half_dig)[0]
let mid = v(half)[0]
set dig_mid = "$&dig_mid"
set mid = "$&mid"

* time both edges from the vdig input to the vdda output
meas tran rise_delay trig v(in) val=$dig_mid rise=1 targ v(out) val=$mid rise=1
meas tran fall_delay trig v(in) val=$dig_mid fall=1 targ v(out) val=$mid fall=1
let shift_delay_ns = max(rise_delay, fall_delay) * 1e9
echo "shift_delay_ns = $&shift_delay_ns"

* check that the output reaches both rails
meas tran out_low find v(out) at=190n
meas tran out_high find v(out) at=490n
let out_low_mv = out_low * 1000
let out_high_mv = (2 * mid - out_high) * 1000
echo "out_low_mv = $&out_low_mv"
echo "out_high_mv = $&out_high_mv"
.endc
.end

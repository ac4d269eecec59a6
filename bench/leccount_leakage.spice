leccount leakage: current drawn from x with the stack off
.param iin=1e-8 vg_svt=0 vg_lvt=0
.include bench/leccount_fixture.spice
.include bench/leccount_sink.spice
Vdda vdda 0 {vdd}
Vsvt vg_svt 0 0

* blocks with x held at the middle of its ramp
* The reference path carries 10 nA, so the clamp holds the force line as it does while
* converting. The source on x sees that current, what leaks from the force line through the
* off switches, and the leakage of the integrator.
Xbank vdda 0 vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd force sense leccount_bank
Xclamp vdda 0 vd sense force x sel_ref pd leccount_clamp
Xinteg vdda 0 x pd pulse leccount_integ
Vx x 0 pwl(0 {vdd} 100n {vdd} 200n {vdd - 0.45})


.param sel_ref_level={vdig} sel3_level=0
.include bench/leccount_select.spice
Vpd pd_source 0 0
Rpd pd_source pd 50

.control
* take the leakage once x is held still, where no capacitor carries current
* x starts at vdda, where the reset latch is clear, and steps down to the middle of its
* ramp, so the latch stays clear as it does while converting.
tran 2n 5u
meas tran x_current avg i(vx) from=4u to=5u
meas tran iref_current avg i(viref) from=4u to=5u
meas tran pin avg v(iref) from=4u to=5u
meas tran gate min v(xinteg.g) from=4u to=5u
meas tran top max v(vdda) from=4u to=5u
let leakage_pa = (-x_current - iref_current) * 1e12
let pin_error_mv = (pin - v(vd)[0]) * 1000
let stack_off_mv = (gate - top) * 1000
echo "leakage_pa = $&leakage_pa"
echo "pin_error_mv = $&pin_error_mv"
echo "stack_off_mv = $&stack_off_mv"
.endc
.end

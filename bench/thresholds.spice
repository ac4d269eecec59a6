leccount thresholds: detector and restore thresholds of the reset latch
.param iin=1u
Vdda vdda 0 {vdd}
Xinteg vdda 0 x pd pulse leccount_integ
Vpd pd_source 0 0
Rpd pd_source pd 50
Cpulse pulse 0 5f

* slow ramp of x down and back up
* 1.3 V in 40 us is slower than the 50 nA ramp, so both thresholds are read near their dc value.
* The 100 ohm source holds x against the stack within about 20 mV.
Vx x_source 0 pwl(0 {vdd} 1u {vdd} 41u {vdd - 1.3} 81u {vdd})
Rx x_source x 100

* gate capacitance of the restore detector on x
* The two devices repeat the restore detector's input pair, biased as at mid-ramp with the
* pull-down cut, so that their gate capacitance can be read from the operating point.
Vmid_ramp x_mid 0 {vdd - 0.5}
Vdrain r_copy 0 {vdd}
XPcopy r_copy x_mid vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNcopy r_copy x_mid r1_copy 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cr1_copy r1_copy 0 1f

Vhalf half 0 {vdd / 2}

.control
save v(x) v(xinteg.q) v(half) @m.xpcopy.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xncopy.msky130_fd_pr__nfet_g5v0d10v5[cgg]

* read the gate capacitance
op
let restore_cap_ff = (@m.xpcopy.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xncopy.msky130_fd_pr__nfet_g5v0d10v5[cgg]) * 1e15
echo "restore_cap_ff = $&restore_cap_ff"

* read the thresholds where the latch sets and clears
tran 5n 81u
meas tran x_set find v(x) when v(xinteg.q)=v(half) rise=1
meas tran x_clear find v(x) when v(xinteg.q)=v(half) fall=1
let supply = v(half)[0] * 2
let detector_mv = x_set * 1000
let restore_mv = x_clear * 1000
let restore_margin_mv = (x_clear - x_set) * 1000
let restore_headroom_mv = (supply - x_clear) * 1000
echo "detector_mv = $&detector_mv"
echo "restore_mv = $&restore_mv"
echo "restore_margin_mv = $&restore_margin_mv"
echo "restore_headroom_mv = $&restore_headroom_mv"
let restore_window_mv = min(restore_margin_mv, restore_headroom_mv)
echo "restore_window_mv = $&restore_window_mv"
.endc
.end

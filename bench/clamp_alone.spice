leccount clamp alone: sensed drain against vd
.param iin=1u
.include spice/leccount_bank.spice
Vdda vdda 0 {vdd}
Xclamp vdda 0 vd sense force x sel_ref pd leccount_clamp

* device path selected, powered up
Vvd vd_source 0 0.5
Rvd vd_source vd 50
Vsel_ref sel_ref_source 0 0
Rsel_ref sel_ref_source sel_ref 50
Vpd pd_source 0 0
Rpd pd_source pd 50
Vsel sel_source 0 {vdig}
Rsel sel_source sel 50
Vpdb pdb_source 0 {vdig}
Rpdb pdb_source pdb 50

* drain behind the bank's own force and sense gates
Xport vdda 0 drain force sense sel pdb leccount_bank_port
Cwforce force 0 40f $ channel wire estimate, bank to cascode
Cwsense sense 0 25f $ channel wire estimate, shielded beside force

* bench current drawn from the drain
* The sink loses compliance below 0.1 V, as a real current source does.
Bsink drain 0 I = {iin} * min(1, max(v(drain), 0) / 0.1)
Rshunt drain 0 1G
Cshunt drain 0 2p

* x held at vdda
* The integrator's reset latch leaves the running channel with no stable operating point, so x
* is held at vdda, above the restore threshold, as in the channel's clamp testbench. The drain
* error over whole ramps, x swinging, is read by the clamp_periods testbench.
Vhold_x x 0 {vdd}

.control
save v(drain) v(vd) v(x) v(force)
op
let verr_mv = (v(drain) - v(vd)) * 1000
let x_v = v(x)
echo "operating point: drain $&v(drain) V, force $&v(force) V, x $&x_v V"
echo "verr_mv = $&verr_mv"
.endc
.end

leccount channel_cal: a device read through two-point calibration
.param iin=1u vg_lvt=0
* solver settings
* At reltol 1e-4 a step landed inside the 50 to 100 ps reset and left the stack half on,
* which made single periods up to 11% short. make convergence tightens both settings.
.param solver_reltol=1e-5 step_scale=1
* x is read 2 ns after the stack gate passes 90% of vdda, once the gate, the pulse and the
* cancelling device have settled at every corner, and before the ramp at 2 uA moves x by 40 mV.
.param release_delay=2n
.csparam solver_reltol={solver_reltol} step_scale={step_scale} release_delay={release_delay}
.include spice/leccount_channel.spice
.include bench/leccount_fixture.spice

* device gate held by a servo on an identical device
* The co-simulated controller runs in one analysis only, so the gate cannot come from a DC sweep
* ahead of the transient. The servo's operating point sets the gate, and its slow loop
* (about 50 ms) holds it through the run.
Vreplica replica_drain 0 0.5
XMreplica replica_drain vg_svt_servo 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Bservo 0 vg_svt_servo I = 10 * ({iin} + i(vreplica))
Rservo vg_svt_servo 0 1G
Cservo vg_svt_servo 0 10u
Rsvt vg_svt_servo vg_svt 1k
.include bench/cosim/leccount_ctrl_cosim.spice
Vdda vdda 0 {vdd}
Xchan vdda 0 vdig vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse leccount_channel

* reference sink, 200 nA then 2 uA during the first blank
Viref iref iref_sink 0
Vsink_level sink_level 0 pwl(0 200n 36u 200n 36.1u 2u)
Bsink iref_sink 0 I = v(sink_level) / (1 + exp(-40 * (v(sel_ref) - {vdd} / 2))) * min(1, max(v(iref_sink), 0) / 0.1)
Rshunt iref_sink 0 1G
Cshunt iref_sink 0 2p

* controller with 40 us frames at 20 MHz
.model leccount_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/leccount_cosim.vvp"]
Xctrl clk rst_n pd code3 code2 code1 code0 pulse
+ sel0_ctrl sel1_ctrl sel2_ctrl sel3_ctrl sel4_ctrl sel5_ctrl sel6_ctrl sel7_ctrl sel_ref_ctrl valid ovf
+ count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 count14 count15
+ leccount_ctrl_cosim frame=800 vlogic={vdig}

* select lines through the controller's drive
Rsel0 sel0_ctrl sel0 50
Rsel1 sel1_ctrl sel1 50
Rsel2 sel2_ctrl sel2 50
Rsel3 sel3_ctrl sel3 50
Rsel4 sel4_ctrl sel4 50
Rsel5 sel5_ctrl sel5 50
Rsel6 sel6_ctrl sel6 50
Rsel7 sel7_ctrl sel7 50
Rsel_ref sel_ref_ctrl sel_ref 50

* 20 MHz clock and reset release
* A blank lasts 1024 cycles (51.2 us), longer than the 40 us frame.
Vclk clk_source 0 pulse(0 {vdig} 25n 1n 1n 24n 50n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 200n 0 201n {vdig})
Rrst rst_source rst_n 50

* reference (code 8), then device 3 (code 3) before the first blank ends
Vlow low 0 0
Rpd low pd 50
Vcode3 code3_source 0 pwl(0 {vdig} 49u {vdig} 49.001u 0)
Rcode3 code3_source code3 50
Rcode2 low code2 50
Vcode1 code1_source 0 pwl(0 0 49u 0 49.001u {vdig})
Rcode1 code1_source code1 50
Vcode0 code0_source 0 pwl(0 0 49u 0 49.001u {vdig})
Rcode0 code0_source code0 50

* count as a number, and thresholds
Bcount count 0 V = (v(count0) + 2*v(count1) + 4*v(count2) + 8*v(count3)
+ + 16*v(count4) + 32*v(count5) + 64*v(count6) + 128*v(count7)
+ + 256*v(count8) + 512*v(count9) + 1024*v(count10) + 2048*v(count11)
+ + 4096*v(count12) + 8192*v(count13) + 16384*v(count14) + 32768*v(count15)) / {vdig}
Vmid mid 0 {vdig / 2}
Vstack_off stack_off 0 {0.9 * vdd}

.control
save v(valid) v(mid) v(stack_off) v(count) v(pulse) v(vdda) v(xchan.xcore.x) v(xchan.xcore.xinteg.g) v(vg_svt_servo) i(viref) i(vreplica)
let tolerance = solver_reltol
set tolerance = "$&tolerance"
option reltol=$tolerance
let step = 10n * step_scale
set step = "$&step"

echo "running the reference blank, the device blank and a device frame"
echo "solver: reltol $tolerance, step at most $step s"
tran $step 144u 0 $step

* reference periods from the reset edges while the reference is selected
* The 200 nA window starts 26 us after pd falls and the 2 uA window 8 us after
* the step. At 20 us the 200 nA periods still rose by 2% a period as the reference
* path settled.
echo "# role current_a period_s" > periods.txt
meas tran low_first when v(pulse)=v(mid) rise=1 td=26u
meas tran low_last when v(pulse)=v(mid) rise=11 td=26u
meas tran high_first when v(pulse)=v(mid) rise=1 td=44u
meas tran high_last when v(pulse)=v(mid) rise=41 td=44u
meas tran current_low avg i(viref) from=$&low_first to=$&low_last
meas tran current_high avg i(viref) from=$&high_first to=$&high_last
let period_low = (low_last - low_first) / 10
let period_high = (high_last - high_first) / 40

* each reference period, and x at the release that opens it
* Times come from the waveform in double precision where it matters, because meas
* rounds its results to seven digits (10 ps at 40 us) and $& prints six.
echo "# current_a period_s release_v swing_v" > resets.txt
let x_node = v(xchan.xcore.x)
let gate_node = v(xchan.xcore.xinteg.g)
let open_level = v(stack_off)[0]
let half = v(mid)[0]
set half = "$&half"
let window = 0
repeat 2
  if window eq 0
    set window_start = 26u
    set periods = 10
    let current = current_low
  else
    set window_start = 44u
    set periods = 40
    let current = current_high
  end
  let index = 1
  while index le $periods
    let next = index + 1
    set edge = "$&index"
    set next = "$&next"
    meas tran cycle trig v(pulse) val=$half td=$window_start rise=$edge targ v(pulse) val=$half td=$window_start rise=$next
    meas tran t_start when v(pulse)=v(mid) rise=$edge td=$window_start
    meas tran t_open when v(xchan.xcore.xinteg.g)=v(stack_off) rise=1 td=$&t_start
    let t_stop = t_start + cycle + 1n
    meas tran x_low min v(xchan.xcore.x) from=$&t_start to=$&t_stop

    * refine the stack gate's crossing, then read x the release delay after it
    let first = floor(mean(time lt t_open - 50p) * length(time) + 0.5)
    let at = first + floor(mean((time ge t_open - 50p) and (time lt t_open + 50p) and (gate_node lt open_level)) * length(time) + 0.5)
    let t_read = time[at - 1] + (open_level - gate_node[at - 1]) / (gate_node[at] - gate_node[at - 1]) * (time[at] - time[at - 1]) + release_delay
    let at = floor(mean(time lt t_read) * length(time) + 0.5)
    let x_read = x_node[at - 1] + (t_read - time[at - 1]) / (time[at] - time[at - 1]) * (x_node[at] - x_node[at - 1])
    let release = v(vdda)[0] - x_read
    let swing = v(vdda)[0] - x_low
    echo "$&current $&cycle $&release $&swing" >> resets.txt
    let index = next
  end
  let window = window + 1
end

* device current through the controller's count
* The frame spans the frame length before valid, less the counter's lag.
let lag = 2 * 50n + 2.5n
let frame = 800 * 50n
meas tran valid_device when v(valid)=v(mid) rise=1
let read_device = valid_device + 20n
meas tran count_device find v(count) at=$&read_device
let end_device = valid_device - lag
let start_device = end_device - frame
meas tran current_device avg i(vreplica) from=$&start_device to=$&end_device
let period_device = frame / floor(count_device + 0.5)
let device = -current_device

echo "ref $&current_low $&period_low" >> periods.txt
echo "ref $&current_high $&period_high" >> periods.txt
echo "point $&device $&period_device" >> periods.txt
meas tran gate avg v(vg_svt_servo) from=$&start_device to=$&end_device
echo "device count $&count_device, device gate $&gate V"
.endc
.end

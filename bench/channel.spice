leccount channel: frame count against the resets on the capacitor
.param iin=1u vg_svt=0 vg_lvt=0
.include spice/leccount_channel.spice
.include bench/leccount_fixture.spice
.include bench/leccount_gate.spice
.include bench/leccount_sink.spice
.include bench/cosim/leccount_ctrl_cosim.spice
Vdda vdda 0 {vdd}
Xchan vdda 0 vdig vd vg_svt vg_lvt iref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel_ref pd pulse leccount_channel

* controller with 20 us frames at 20 MHz
.model leccount_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/leccount_cosim.vvp"]
Xctrl clk rst_n pd code3 code2 code1 code0 pulse
+ sel0_ctrl sel1_ctrl sel2_ctrl sel3_ctrl sel4_ctrl sel5_ctrl sel6_ctrl sel7_ctrl sel_ref_ctrl valid ovf
+ count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 count14 count15
+ leccount_ctrl_cosim frame=400 vlogic={vdig}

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

* 20 MHz clock, reset release, reference selected
* The fastest clock of the range halves the blank, which is most of the run time.
Vclk clk_source 0 pulse(0 {vdig} 25n 1n 1n 24n 50n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 200n 0 201n {vdig})
Rrst rst_source rst_n 50
Vlow low 0 0
Vcode3 code3 0 {vdig}
Rpd low pd 50
Rcode2 low code2 50
Rcode1 low code1 50
Rcode0 low code0 50

* count as a number, and thresholds
Bcount count 0 V = (v(count0) + 2*v(count1) + 4*v(count2) + 8*v(count3)
+ + 16*v(count4) + 32*v(count5) + 64*v(count6) + 128*v(count7)
+ + 256*v(count8) + 512*v(count9) + 1024*v(count10) + 2048*v(count11)
+ + 4096*v(count12) + 8192*v(count13) + 16384*v(count14) + 32768*v(count15)) / {vdig}
Vmid mid 0 {vdig / 2}
Vreset_level reset_level 0 {0.75 * vdd}

.control
save v(valid) v(mid) v(count) v(xchan.xcore.x) v(reset_level)
echo "running the blank and two 20 us frames"
tran 10n 94u

* Rising crossings of x through three quarters of vdda, one per reset
let above = v(xchan.xcore.x) gt v(reset_level)
let last = length(above) - 1
let before = last - 1
let rises = above[1,$&last] gt above[0,$&before]
let rise_time = time[1,$&last]

* A pulse reaches the frame counter two clk edges after the reset, and valid
* follows the closing edge by the two bridge delays.
let lag = 2 * 50n + 2.5n
let frame = 400 * 50n

* first and second frames after the blank
meas tran valid_first when v(valid)=v(mid) rise=1
meas tran valid_second when v(valid)=v(mid) rise=2
let read_first = valid_first + 20n
let read_second = valid_second + 20n
meas tran count_first find v(count) at=$&read_first
meas tran count_second find v(count) at=$&read_second

let window_end = valid_second - lag
let window_start = window_end - frame
let inside = (rise_time gt window_start) and (rise_time le window_end)
let resets = floor(mean(rises * inside) * length(rises) + 0.5)
let count = floor(count_second + 0.5)
let count_error = abs(count - resets)
let settle_counts = abs(floor(count_first + 0.5) - count)
let first_valid_us = valid_first * 1e6
echo "first_valid_us = $&first_valid_us"
echo "count = $&count"
echo "resets = $&resets"
echo "count_error = $&count_error"
echo "settle_counts = $&settle_counts"
.endc
.end

// leccount controller testbench

`timescale 1ns / 1ps

module leccount_ctrl_check;

    localparam int      HISTORY = 1 << 14;
    localparam int      RING = 256;
    localparam realtime GUARD = 2.0;
    localparam int      BLANK = 1024;
    localparam int      MAX_CYCLES = 200000;
    localparam int      MAX_REPORTS = 40;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b0;
    logic [3:0]  sel_code = 4'd8;
    logic [19:0] frame_cycles = 20'd200;
    logic        pulse;
    logic [7:0]  sel;
    logic        sel_ref;
    logic [15:0] count;
    logic        valid;
    logic        ovf;
    real         i_device [8];
    real         iref = 0.0;
    real         v_drain;
    real         x;

    leccount_ctrl controller (.*);

    leccount_channel channel (
        .pd, .sel, .sel_ref,
        .i_device0(i_device[0]), .i_device1(i_device[1]), .i_device2(i_device[2]),
        .i_device3(i_device[3]), .i_device4(i_device[4]), .i_device5(i_device[5]),
        .i_device6(i_device[6]), .i_device7(i_device[7]),
        .iref, .pulse, .v_drain, .x
    );

    // Annotate the gate-level netlist
    initial begin
        string sdf;
        if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, controller);
    end

    // Clock with a variable period
    realtime clk_period = 100.0;

    always begin
        #(clk_period / 2.0) clk = 1'b1;
        #(clk_period / 2.0) clk = 1'b0;
    end

    // Failures and unknown outputs
    int failures = 0;
    int unknown_outputs = 0;
    int fail_reports = 0;
    int unknown_reports = 0;

    task automatic fail(input string what);
        failures++;
        fail_reports++;
        if (fail_reports <= MAX_REPORTS) $display("  FAIL at %t: %s", $realtime, what);
    endtask

    task automatic check_known();
        logic [4:0] unknown;
        unknown = {$isunknown(sel), $isunknown(sel_ref), $isunknown(count),
                   $isunknown(valid), $isunknown(ovf)};
        if (unknown != 0) begin
            unknown_outputs += $countones(unknown);
            unknown_reports++;
            if (unknown_reports <= MAX_REPORTS)
                $display("  unknown output at %t: sel %b, sel_ref %b, count %h, valid %b, ovf %b",
                         $realtime, sel, sel_ref, count, valid, ovf);
        end
    endtask

    // Watch the outputs from the first clk edge on
    bit watching = 1'b0;

    initial begin
        @(posedge clk);
        #0.001;
        watching = 1'b1;
        check_known();
    end

    always @(sel, sel_ref, count, valid, ovf) if (watching) check_known();

    // Record the rise of every pulse
    realtime     rise_time [RING];
    int unsigned rises = 0;

    always @(posedge pulse) begin
        rise_time[rises % RING] = $realtime;
        rises++;
    end

    // Pulses before each clk edge
    // A pulse that rises within GUARD of an edge may or may not be counted at
    // that edge, because the Gray counter's clock-to-output delay decides it.
    realtime     edge_time [HISTORY];
    int unsigned counted_surely [HISTORY];
    int unsigned counted_at_most [HISTORY];
    int unsigned cycle = 0;

    task automatic settle_edge(input int unsigned index);
        realtime     at;
        realtime     rose;
        int unsigned surely;
        int unsigned at_most;
        at = edge_time[index % HISTORY];
        surely = rises;
        at_most = rises;
        for (int unsigned back = 1; back <= rises; back++) begin
            if (back > RING) $fatal(1, "over %0d pulses in a clk cycle", RING);
            rose = rise_time[(rises - back) % RING];
            if (rose < at - GUARD) break;
            surely--;
            if (rose > at) at_most--;
        end
        counted_surely[index % HISTORY] = surely;
        counted_at_most[index % HISTORY] = at_most;
    endtask

    // Deselect every path within a gate delay of pd rising
    localparam realtime PD_GATE = 2.0;

    always @(posedge pd) begin
        #(PD_GATE);
        if (pd === 1'b1 && {sel_ref, sel} != 0)
            fail($sformatf("selection %b still driven %.1f ns after pd rose", {sel_ref, sel}, PD_GATE));
    end

    // Events that start a blank
    localparam int EVENTS = 8;
    int unsigned event_cycle [EVENTS];
    string       event_name [EVENTS];
    int unsigned events = 0;
    bit          valid_since_event = 1'b0;
    int unsigned last_valid = 0;
    int          first_gap = 0;
    string       first_gap_after = "";

    task automatic mark(input string name);
        event_cycle[events % EVENTS] = cycle;
        event_name[events % EVENTS] = name;
        events++;
        valid_since_event = 1'b0;
    endtask

    initial mark("time zero");

    always @(pd) mark(pd ? "pd rising" : "pd falling");
    always @(rst_n) mark(rst_n ? "reset release" : "reset");

    // Case statistics
    int      frames = 0;
    int      ovf_frames = 0;
    int      last_count = 0;
    int      count_min = 0;
    int      count_max = 0;
    bit      ovf_allowed = 1'b0;
    realtime ovf_rise = 0.0;
    bit      ovf_last = 1'b0;
    logic [8:0] select_last = '0;

    function automatic logic [8:0] decode(input logic [3:0] code);
        return (code <= 4'd8) ? 9'(1) << code : 9'd0;
    endfunction

    // A frame_cycles of 0 runs one-cycle frames, as 1 does
    function automatic int frame_length();
        return (frame_cycles == 0) ? 1 : int'(frame_cycles);
    endfunction

    function automatic int clip(input int value);
        return (value > 65535) ? 65535 : value;
    endfunction

    // Check the settled outputs between edges
    bit reset_reported = 1'b0;

    always @(negedge clk) begin
        check_known();
        if (!rst_n) begin
            if (({sel_ref, sel} != 0 || count != 0 || valid || ovf) && !reset_reported) begin
                fail($sformatf("outputs not at their reset values: sel %b, count %0d, valid %b, ovf %b",
                               {sel_ref, sel}, count, valid, ovf));
                reset_reported = 1'b1;
            end
        end else begin
            reset_reported = 1'b0;
        end
    end

    always @(posedge clk) begin
        logic [8:0]  select_now;
        int unsigned window_start;
        int unsigned window_end;
        int          lower;
        int          upper;
        int          floor;
        int unsigned latest;

        edge_time[cycle % HISTORY] = $realtime;
        if (cycle > 0) settle_edge(cycle - 1);
        if (cycle > MAX_CYCLES) $fatal(1, "over %0d clk cycles", MAX_CYCLES);

        select_now = {sel_ref, sel};

        // Selection
        if ($countones(select_now) > 1) fail($sformatf("more than one path selected (%b)", select_now));
        if (pd && (select_now != 0 || valid)) fail("a selection or valid while pd is high");

        // Overflow flag
        if (ovf === 1'b1 && !ovf_last) begin
            ovf_rise = $realtime;
            if (!ovf_allowed) fail("false ovf");
        end
        ovf_last = (ovf === 1'b1);

        // Frame strobe
        if (valid === 1'b1 && rst_n) begin
            frames++;
            if (ovf) ovf_frames++;
            last_count = count;
            floor = ((frame_length() > BLANK) ? frame_length() : BLANK) + frame_length();

            // Judge the blank from the last event before the window ends, because
            // a frame that closed before a pd pulse may still be given.
            latest = 0;
            for (int unsigned k = events; k > 0 && k + EVENTS > events; k--) begin
                if (event_cycle[(k - 1) % EVENTS] + 3 <= cycle) begin
                    latest = k;
                    break;
                end
            end
            if (latest == 0) begin
                fail("valid with no event before its window");
            end else if (last_valid <= event_cycle[(latest - 1) % EVENTS]) begin
                first_gap = cycle - event_cycle[(latest - 1) % EVENTS];
                first_gap_after = event_name[(latest - 1) % EVENTS];
                if (first_gap < floor)
                    fail($sformatf("valid %0d cycles after %s, under the %0d cycles of blank and frame",
                                   first_gap, event_name[(latest - 1) % EVENTS], floor));
            end else if (cycle - last_valid != frame_length()) begin
                fail($sformatf("valid %0d cycles after the previous one", cycle - last_valid));
            end
            valid_since_event = 1'b1;
            last_valid = cycle;

            // Compare with the pulses of the window
            if (cycle >= frame_length() + 4) begin
                window_end = cycle - 3;
                window_start = window_end - frame_length();
                lower = clip(int'(counted_surely[window_end % HISTORY])
                             - int'(counted_at_most[window_start % HISTORY]));
                upper = clip(int'(counted_at_most[window_end % HISTORY])
                             - int'(counted_surely[window_start % HISTORY]));
                if (count < lower || count > upper)
                    fail($sformatf("count %0d, pulses in the window %0d to %0d", count, lower, upper));
                if (lower == 65535 && !ovf) fail("count saturated without ovf");
                if (frames == 1 || lower < count_min) count_min = lower;
                if (frames == 1 || upper > count_max) count_max = upper;
            end
        end

        // Selection changes only at a frame boundary or inside the blank
        if (select_now != select_last) begin
            if (valid_since_event && valid !== 1'b1)
                fail($sformatf("selection changed mid-frame (%b to %b)", select_last, select_now));
            if (select_now != 0 && select_now != decode(sel_code))
                fail($sformatf("selection %b for code %0d", select_now, sel_code));
            select_last = select_now;
            mark("selection change");
        end

        cycle++;
    end

    // Model currents
    function automatic real current_for(input real period_ns);
        return channel.charge / (period_ns * 1e-9 - channel.dead_time[0]) - channel.leakage;
    endfunction

    task automatic set_devices();
        for (int i = 0; i < 8; i++) i_device[i] = current_for(150.0 + 40.0 * i);
        iref = current_for(250.0);
    endtask

    // Run helpers
    int          case_failures = 0;
    int unsigned wake_cycle = 0;

    task automatic wait_cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    task automatic mid_cycle();
        @(posedge clk);
        #(clk_period * 0.37);
    endtask

    task automatic wait_valid(output bit seen);
        int limit;
        limit = 2 * ((frame_length() > BLANK) ? frame_length() : BLANK) + frame_length() + 16;
        seen = 1'b0;
        repeat (limit) begin
            @(posedge clk);
            if (valid === 1'b1) begin
                seen = 1'b1;
                break;
            end
        end
        #0.001;
        if (!seen) fail($sformatf("no valid in %0d cycles", limit));
    endtask

    task automatic wait_frames(input int n);
        bit seen;
        for (int i = 0; i < n; i++) begin
            wait_valid(seen);
            if (!seen) break;
        end
    endtask

    task automatic wait_selected(input logic [8:0] wanted);
        int n;
        for (n = 0; n < 4 * BLANK && {sel_ref, sel} != wanted; n++) @(posedge clk);
        if ({sel_ref, sel} != wanted) fail($sformatf("selection %b not reached", wanted));
    endtask

    task automatic start_stats();
        frames = 0;
        ovf_frames = 0;
        first_gap = 0;
    endtask

    // Reset mid-run, then wake with a clock, a frame and a code
    task automatic start(input string name, input realtime clock_ns, input int frame,
                         input logic [3:0] code);
        $display("case %s", name);
        case_failures = failures;
        mid_cycle();
        rst_n = 1'b0;
        pd = 1'b1;
        ovf_allowed = 1'b0;
        wait_cycles(2);
        clk_period = clock_ns;
        frame_cycles = 20'(frame);
        sel_code = code;
        set_devices();
        wait_cycles(4);
        mid_cycle();
        rst_n = 1'b1;
        wait_cycles(2);
        mid_cycle();
        pd = 1'b0;
        wake_cycle = cycle;
        start_stats();
    endtask

    task automatic report_frames();
        $display("  frames %0d, ovf frames %0d, last count %0d, pulses %0d to %0d a window",
                 frames, ovf_frames, last_count, count_min, count_max);
    endtask

    task automatic report_gap();
        $display("  first valid %0d cycles after the %s", first_gap, first_gap_after);
    endtask

    task automatic finish_case();
        if (failures == case_failures) $display("  pass");
        else $display("  FAIL, %0d checks", failures - case_failures);
    endtask

    task automatic measure_period(input int n);
        realtime first;
        @(posedge pulse) first = $realtime;
        repeat (n) @(posedge pulse);
        $display("  period %.3f ns over %0d pulses", ($realtime - first) / n, n);
    endtask

    initial begin
        string     parameters;
        realtime   periods [3];
        logic [3:0] codes [3];
        bit        seen;
        int        n;

        $timeformat(-9, 1, " ns", 12);
        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE");
        channel.load(parameters);
        if (channel.dead_points != 1) $fatal(1, "%s: the currents need one flat dead time", parameters);
        set_devices();

        // Hold reset from time zero
        $display("case reset held from time zero at 10 MHz, frame 200");
        case_failures = failures;
        wait_cycles(6);
        #(clk_period * 0.37);
        rst_n = 1'b1;
        start_stats();
        wait_frames(3);
        report_gap();
        report_frames();
        finish_case();

        // Run periods just over a clk period
        periods = '{100.1, 101.0, 102.5};
        codes = '{4'd8, 4'd1, 4'd7};
        foreach (periods[i]) begin
            start($sformatf("period %.1f ns at 10 MHz, frame 200, code %0d", periods[i], codes[i]),
                  100.0, 200, codes[i]);
            if (codes[i] == 8) iref = current_for(periods[i]);
            else i_device[codes[i]] = current_for(periods[i]);
            wait_frames(1);
            measure_period(200);
            wait_frames(11);
            report_gap();
            report_frames();
            if (ovf_frames != 0) fail("ovf at a period just over a clk period");
            finish_case();
        end

        // Short a device mid-frame
        start("device 2 shorted mid-frame at 10 MHz, frame 200", 100.0, 200, 4'd2);
        wait_frames(2);
        wait_cycles(90);
        #(clk_period * 0.37);
        ovf_allowed = 1'b1;
        i_device[2] = 1e-3;
        #10.0;
        if (pulse !== 1'b1) fail("the model's pulse is not held high");
        for (n = 0; n < 20 && ovf !== 1'b1; n++) @(posedge clk);
        if (ovf !== 1'b1) fail("no ovf 20 cycles into a stuck pulse");
        else $display("  ovf seen %0d edges into a stuck pulse", n);
        if (n > 8) fail("ovf took over 8 cycles");
        start_stats();
        wait_frames(3);
        if (ovf_frames != 3) fail($sformatf("ovf in %0d of 3 stuck frames", ovf_frames));
        wait_cycles(50);
        i_device[2] = current_for(230.0);
        wait_frames(1);
        ovf_allowed = 1'b0;
        wait_frames(1);
        if (ovf !== 1'b0) fail("ovf still set in a clean frame");
        else $display("  ovf cleared by the first whole clean frame");
        finish_case();

        // Select a shorted device
        start("device 6 shorted, selected at 10 MHz, frame 200", 100.0, 200, 4'd2);
        i_device[6] = 1e-3;
        wait_frames(2);
        ovf_allowed = 1'b1;
        wait_cycles(80);
        sel_code = 4'd6;
        wait_selected(9'b0_0100_0000);
        for (n = 0; n < 20 && ovf !== 1'b1; n++) @(posedge clk);
        if (ovf !== 1'b1) fail("no ovf 20 cycles after selecting a shorted device");
        else $display("  ovf seen %0d edges after the shorted device is selected", n);
        start_stats();
        wait_frames(2);
        if (ovf_frames != 2) fail($sformatf("ovf in %0d of 2 frames of the shorted device", ovf_frames));
        mid_cycle();
        rst_n = 1'b0;
        wait_cycles(3);
        if (ovf !== 1'b0 || {sel_ref, sel} != 0) fail("ovf or selection held through reset");
        mid_cycle();
        rst_n = 1'b1;
        wait_selected(9'b0_0100_0000);
        wait_frames(1);
        sel_code = 4'd2;
        wait_selected(9'b0_0000_0100);
        start_stats();
        wait_frames(1);
        if (ovf !== 1'b0) fail("ovf still set in the first frame of a good device");
        else $display("  ovf clear in the first frame of a good device after the blank");
        ovf_allowed = 1'b0;
        wait_frames(1);
        finish_case();

        // Open device
        start("device 4 open at 10 MHz, frame 200", 100.0, 200, 4'd4);
        i_device[4] = 0.0;
        wait_frames(3);
        report_frames();
        if (frames != 3 || last_count != 0) fail("an open device does not read 0 in every frame");
        finish_case();

        // Assert reset mid-frame with pd low
        start("reset mid-frame with pd low at 10 MHz, frame 200", 100.0, 200, 4'd5);
        wait_frames(2);
        wait_cycles(70);
        #(clk_period * 0.37);
        rst_n = 1'b0;
        wait_cycles(3);
        if ({sel_ref, sel} != 0 || count != 0 || valid !== 1'b0 || ovf !== 1'b0)
            fail("outputs not cleared by reset");
        else $display("  outputs at their reset values 3 cycles into reset");
        #(clk_period * 0.37);
        rst_n = 1'b1;
        start_stats();
        wait_frames(2);
        report_gap();
        report_frames();
        finish_case();

        // Raise pd mid-frame
        start("pd rising mid-frame at 10 MHz, frame 200", 100.0, 200, 4'd8);
        wait_frames(3);
        wait_cycles(120);
        #(clk_period * 0.37);
        start_stats();
        pd = 1'b1;
        wait_cycles(400);
        if (frames != 0) fail($sformatf("%0d valid strobes while pd is high", frames));
        else $display("  no valid in 400 cycles of pd");
        #(clk_period * 0.37);
        pd = 1'b0;
        wait_frames(2);
        report_gap();
        report_frames();
        finish_case();

        // Pulse pd between two edges
        start("pd pulse of 20 ns between two edges at 10 MHz, frame 200", 100.0, 200, 4'd8);
        wait_frames(3);
        wait_cycles(100);
        #(clk_period * 0.4);
        start_stats();
        pd = 1'b1;
        #20.0;
        pd = 1'b0;
        wait_frames(2);
        report_gap();
        report_frames();
        finish_case();

        // Raise pd mid-frame with a device selected
        start("pd rising mid-frame with device 3 selected at 10 MHz, frame 200", 100.0, 200, 4'd3);
        wait_frames(2);
        wait_cycles(60);
        #(clk_period * 0.37);
        pd = 1'b1;
        wait_cycles(40);
        #(clk_period * 0.37);
        pd = 1'b0;
        start_stats();
        wait_frames(2);
        report_gap();
        report_frames();
        finish_case();

        // Pulse pd between two edges with a device selected
        start("pd pulse of 20 ns with device 6 selected at 10 MHz, frame 200", 100.0, 200, 4'd6);
        wait_frames(2);
        wait_cycles(100);
        #(clk_period * 0.4);
        start_stats();
        pd = 1'b1;
        #20.0;
        pd = 1'b0;
        wait_frames(2);
        report_gap();
        report_frames();
        finish_case();

        // Hold a code for one clk edge around the frame end
        // The code is sampled at the edge two before the frame end for the
        // frame end to see it; the offsets cover three edges either side.
        start("one-cycle code transients around the frame end at 10 MHz, frame 200", 100.0, 200, 4'd1);
        wait_selected(9'b0_0000_0010);
        wait_frames(1);
        for (int offset = -3; offset <= 2; offset++) begin
            wait_cycles(196 + offset);
            #(clk_period * 0.37);
            sel_code = 4'd4;
            @(posedge clk);
            #(clk_period * 0.37);
            sel_code = 4'd1;
            wait_valid(seen);
            wait_cycles(2);
            if ({sel_ref, sel} != 9'b0_0000_0010)
                fail($sformatf("selection %b after a one-cycle code 4 at offset %0d", {sel_ref, sel}, offset));
            wait_valid(seen);
        end
        $display("  device 1 kept through one-cycle codes at offsets -3 to 2");
        report_frames();
        finish_case();

        // Change the selection mid-frame
        start("selection change mid-frame at 10 MHz, frame 200", 100.0, 200, 4'd8);
        wait_frames(3);
        wait_cycles(80);
        #(clk_period * 0.37);
        sel_code = 4'd3;
        wait_valid(seen);
        #1;
        if ({sel_ref, sel} != 9'b0_0000_1000) fail("device 3 not selected at the frame boundary");
        else $display("  device 3 selected at the frame boundary");
        start_stats();
        wait_frames(2);
        report_gap();
        report_frames();
        finish_case();

        // Change the selection inside the blank
        start("selection change inside the blank at 10 MHz, frame 200", 100.0, 200, 4'd8);
        wait_cycles(500);
        sel_code = 4'd5;
        wait_cycles(10);
        if ({sel_ref, sel} != 9'b1_0000_0000) fail("selection moved inside the blank");
        wait_selected(9'b0_0010_0000);
        $display("  device 5 selected at the blank end, %0d cycles after pd falling", cycle - wake_cycle);
        start_stats();
        wait_frames(2);
        report_gap();
        report_frames();
        finish_case();

        // Select nothing with code 12
        start("code 12 selects nothing at 10 MHz, frame 200", 100.0, 200, 4'd12);
        wait_frames(2);
        if ({sel_ref, sel} != 0) fail("a path selected by code 12");
        report_frames();
        finish_case();

        // Run one-cycle frames with frame_cycles at 0
        start("frame_cycles 0 at 10 MHz", 100.0, 0, 4'd7);
        wait_frames(40);
        report_gap();
        report_frames();
        if (frames < 40) fail($sformatf("%0d valid strobes in 40 frames of one cycle", frames));
        finish_case();

        // Run 30 MHz pulses on a 1 MHz clk
        start("30 MHz pulses at 1 MHz clk, frame 200", 1000.0, 200, 4'd8);
        iref = current_for(1000.0 / 30.0);
        wait_frames(3);
        report_gap();
        report_frames();
        finish_case();

        // Run 30 MHz pulses on a 20 MHz clk
        start("30 MHz pulses at 20 MHz clk, frame 2000", 50.0, 2000, 4'd8);
        iref = current_for(1000.0 / 30.0);
        i_device[0] = current_for(1000.0 / 28.0);
        wait_frames(2);
        report_gap();
        wait_cycles(700);
        sel_code = 4'd0;
        wait_selected(9'b0_0000_0001);
        start_stats();
        wait_frames(2);
        report_gap();
        report_frames();
        finish_case();

        // Saturate the count, then read a clean frame
        start("saturation with 30 MHz pulses at 1 MHz clk, frame 2300", 1000.0, 2300, 4'd8);
        iref = 0.0;
        ovf_allowed = 1'b1;
        wait_selected(9'b1_0000_0000);
        wait_cycles(2300 - 30);
        iref = current_for(1000.0 / 30.0);
        wait_valid(seen);
        $display("  count %0d, ovf %b", count, ovf);
        if (count != 16'hffff || ovf !== 1'b1) fail("count not saturated with ovf");
        ovf_allowed = 1'b0;
        iref = current_for(100.0);
        wait_valid(seen);
        $display("  next frame count %0d, ovf %b", count, ovf);
        if (ovf !== 1'b0) fail("ovf still set in a clean frame");
        finish_case();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

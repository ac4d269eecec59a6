// leccount model frames

`timescale 1ns / 1ps

module leccount_model_frames;

    localparam real CLOCK_NS = 100.0;
    localparam int  FRAME = 2000;
    localparam real FRAME_S = FRAME * CLOCK_NS * 1e-9;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pd = 1'b1;
    logic [3:0]  sel_code = 4'd8;
    logic [19:0] frame_cycles = 20'(FRAME);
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

    always #(CLOCK_NS / 2.0) clk = !clk;

    int record;

    task automatic wait_valid();
        do @(posedge clk); while (!valid);
    endtask

    task automatic wait_selected(input int device);
        do @(posedge clk); while (device < 8 ? !sel[device] : !sel_ref);
    endtask

    // Take the count of the next whole frame on the present selection
    task automatic next_count(output int counted);
        wait_valid();
        wait_valid();
        if (ovf) $fatal(1, "ovf set in a frame of %0d counts", count);
        counted = count;
    endtask

    task automatic write_point(input string role, input real current, input int counted);
        if (counted == 0 && role == "ref") $fatal(1, "no count at the reference %g A", current);
        if (counted == 0) begin
            $display("zero_count %.6e", current);
            return;
        end
        $fdisplay(record, "%s %.6e %.9e", role, current, FRAME_S / counted);
        $display("%s at %.4g A: %0d counts, period %.6g s", role, current, counted, FRAME_S / counted);
    endtask

    initial begin
        string parameters;
        string periods;
        int    counted;
        real   current;
        real   first_edge;
        real   last_edge;
        string compare;
        int    compared;

        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE");
        if (!$value$plusargs("periods=%s", periods)) $fatal(1, "no +periods=FILE");
        if (!$value$plusargs("compare=%s", compare)) $fatal(1, "no +compare=FILE");
        channel.load(parameters);
        record = $fopen(periods, "w");
        $fdisplay(record, "# role current_a period_s");

        // Wake with the reference selected
        rst_n = 1'b0;
        foreach (i_device[i]) i_device[i] = 1e-7 * (20.0 ** (i / 7.0));
        iref = 2e-7;
        #(3 * CLOCK_NS) rst_n = 1'b1;
        #(3 * CLOCK_NS) pd = 1'b0;

        // Calibrate at 200 nA and 2 uA
        next_count(counted);
        write_point("ref", iref, counted);
        iref = 2e-6;
        next_count(counted);
        write_point("ref", iref, counted);

        // Read each device
        for (int i = 0; i < 8; i++) begin
            sel_code = 4'(i);
            wait_selected(i);
            next_count(counted);
            write_point("point", i_device[i], counted);
        end

        // Time 100 reset periods at each compared current
        sel_code = 4'd8;
        wait_selected(8);
        compared = $fopen(compare, "r");
        if (compared == 0) $fatal(1, "cannot open %s", compare);
        while ($fscanf(compared, "%f", current) == 1) begin
            iref = current;
            repeat (3) @(posedge pulse);
            first_edge = $realtime;
            repeat (100) @(posedge pulse);
            last_edge = $realtime;
            $display("model_period %.6e %.9e", current, (last_edge - first_edge) * 1e-9 / 100.0);
        end
        $fclose(compared);

        $fclose(record);
        $finish;
    end

endmodule

// leccount conversion controller

`timescale 1ns / 1ps

module leccount_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [3:0]  sel_code,
    input  logic [19:0] frame_cycles,
    input  logic        pulse,
    output logic [7:0]  sel,
    output logic        sel_ref,
    output logic [15:0] count,
    output logic        valid,
    output logic        ovf
);

    localparam int unsigned BLANK_CYCLES = 1024;

    typedef enum logic [1:0] {
        OFF   = 2'd0,
        BLANK = 2'd1,
        FRAME = 2'd2
    } state_t;

    // Synchronize the reset release
    // rst_n still clears every flip-flop at once, but its release reaches
    // them on a clk edge. The pulse counter takes this reset too, so that it
    // is cleared while rst_n is held low even if no pulse edge comes.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= '0;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    assign reset_n = reset_sync[1];

    // Catch pd
    // Set asynchronously and cleared on the first clk edge with pd low, so
    // that a pd pulse between two edges still discards the frame it cut.
    logic pd_set;
    logic pd_held;

    assign pd_set = pd || !reset_n;

    always_ff @(posedge clk or posedge pd_set) begin
        if (pd_set) begin
            pd_held <= 1'b1;
        end else begin
            pd_held <= 1'b0;
        end
    end

    // Count resets in Gray code
    logic [11:0] pulse_binary;
    logic [11:0] pulse_gray;
    logic [11:0] pulse_binary_next;

    assign pulse_binary_next = pulse_binary + 12'd1;

    always_ff @(posedge pulse or negedge reset_n) begin
        if (!reset_n) begin
            pulse_binary <= '0;
            pulse_gray   <= '0;
        end else begin
            pulse_binary <= pulse_binary_next;
            pulse_gray   <= pulse_binary_next ^ (pulse_binary_next >> 1);
        end
    end

    // Synchronize into clk
    // Pass the pulse level and the caught pd through as many stages as the
    // Gray count, so that the stuck check and the frame discard see a level
    // and a count taken at the same clk edge.
    logic [11:0] gray_capture;
    logic [11:0] gray_sync;
    logic [1:0]  pulse_level_sync;
    logic [1:0]  pd_sync;
    logic [3:0]  code_capture;
    logic [3:0]  code_sync;
    logic [3:0]  code_last;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gray_capture     <= '0;
            gray_sync        <= '0;
            pulse_level_sync <= '0;
            pd_sync          <= 2'b11;
            code_capture     <= 4'hf;
            code_sync        <= 4'hf;
            code_last        <= 4'hf;
        end else begin
            gray_capture     <= pulse_gray;
            gray_sync        <= gray_capture;
            pulse_level_sync <= {pulse_level_sync[0], pulse};
            pd_sync          <= {pd_sync[0], pd_held};
            code_capture     <= sel_code;
            code_sync        <= code_capture;
            code_last        <= code_sync;
        end
    end

    // Convert Gray to binary
    logic [11:0] count_now;

    always_comb begin
        for (int i = 0; i < 12; i++) begin
            count_now[i] = ^(gray_sync >> i);
        end
    end

    // Take the step since the last edge
    logic [11:0] count_last;
    logic [11:0] count_step;

    assign count_step = count_now - count_last;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count_last <= '0;
        end else begin
            count_last <= count_now;
        end
    end

    // Decode the requested selection
    logic [8:0] select_request;
    logic       request_stable;

    always_comb begin
        select_request = '0;
        if (code_sync <= 4'd8) begin
            select_request[code_sync] = 1'b1;
        end
    end

    assign request_stable = (code_sync == code_last);

    // Detect a stuck reset
    // Require three high samples, because pulses just over a clk period apart
    // can be sampled high one edge before their count is visible.
    logic [1:0]       pulse_high_history;
    logic [1:0][11:0] count_history;
    logic             stuck;

    assign stuck = pulse_level_sync[1] && (&pulse_high_history)
                && (count_now == count_history[1]);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pulse_high_history <= '0;
            count_history      <= '0;
        end else begin
            pulse_high_history <= {pulse_high_history[0], pulse_level_sync[1]};
            count_history[0]   <= count_now;
            count_history[1]   <= count_history[0];
        end
    end

    // Find the frame and blank ends
    logic [19:0] frame_last;
    logic [19:0] timer;
    logic        frame_end;
    logic        blank_end;

    assign frame_last = (frame_cycles == 20'd0) ? 20'd0 : frame_cycles - 20'd1;
    assign frame_end  = (timer >= frame_last);
    assign blank_end  = frame_end && (timer >= 20'(BLANK_CYCLES - 1));

    // Accumulate with saturation
    logic [15:0] accumulator;
    logic [16:0] sum_wide;
    logic [15:0] sum;
    logic        saturated;

    assign sum_wide  = {1'b0, accumulator} + {5'd0, count_step};
    assign saturated = (sum_wide >= 17'h0ffff);
    assign sum       = saturated ? 16'hffff : sum_wide[15:0];

    // Sequence frames
    state_t      state;
    logic [8:0]  select;
    logic        frame_fault;
    logic        valid_frame;
    logic        fault_now;

    assign fault_now = saturated || stuck;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= OFF;
            timer       <= '0;
            accumulator <= '0;
            select      <= '0;
            frame_fault <= 1'b0;
            count       <= '0;
            valid_frame <= 1'b0;
            ovf         <= 1'b0;
        end else begin
            valid_frame <= 1'b0;

            if (pd_sync[1]) begin
                state       <= OFF;
                timer       <= '0;
                accumulator <= '0;
                frame_fault <= 1'b0;
                select      <= '0;
            end else begin
                if (fault_now) begin
                    ovf <= 1'b1;
                end

                case (state)
                    OFF: begin
                        select <= select_request;
                        state  <= BLANK;
                    end

                    BLANK: begin
                        accumulator <= '0;
                        frame_fault <= 1'b0;
                        timer       <= timer + 20'd1;
                        if (blank_end) begin
                            timer <= '0;
                            if (request_stable && select_request != select) begin
                                select <= select_request;
                            end else begin
                                state <= FRAME;
                            end
                        end
                    end

                    FRAME: begin
                        accumulator <= sum;
                        frame_fault <= frame_fault || fault_now;
                        timer       <= timer + 20'd1;
                        if (frame_end) begin
                            timer       <= '0;
                            accumulator <= '0;
                            frame_fault <= 1'b0;
                            count       <= sum;
                            valid_frame <= 1'b1;
                            ovf         <= frame_fault || fault_now;
                            if (request_stable && select_request != select) begin
                                select <= select_request;
                                state  <= BLANK;
                            end
                        end
                    end

                    default: begin
                        state <= OFF;
                    end
                endcase
            end
        end
    end

    // Drive the outputs
    // Gate with the raw pd, so that no device stays selected and no strobe
    // is given during the synchronizer's two cycles after pd rises.
    assign sel     = pd ? 8'd0 : select[7:0];
    assign sel_ref = pd ? 1'b0 : select[8];
    assign valid   = valid_frame && !pd;

endmodule

// leccount channel model

`timescale 1ns / 1ps

module leccount_channel (
    input  logic       pd,
    input  logic [7:0] sel,
    input  logic       sel_ref,
    input  real        i_device0,
    input  real        i_device1,
    input  real        i_device2,
    input  real        i_device3,
    input  real        i_device4,
    input  real        i_device5,
    input  real        i_device6,
    input  real        i_device7,
    input  real        iref,
    output logic       pulse,
    output real        v_drain,
    output real        x
);

    localparam real VD = 0.5;
    localparam int  POINTS = 8;

    // Parameters, typical until loaded
    real vdda          = 1.8;
    real charge        = 105.7e-15;
    real capacitance   = 110e-15;
    real leakage       = 1e-12;
    real wake          = 7e-6;
    real settle_ref    = 25e-6;
    real pulse_width   = 3e-9;
    real stuck_current = 100e-6;

    real dead_rate [0:POINTS-1];
    real dead_time [0:POINTS-1];
    int  dead_points = 1;

    real error_current [0:POINTS-1];
    real error_volts   [0:POINTS-1];
    int  error_points  = 1;

    initial begin
        dead_rate[0]     = 1.0e6;
        dead_time[0]     = 4.3e-9;
        error_current[0] = 1e-6;
        error_volts[0]   = 0.0;
    end

    // Read "name value" lines, two values for the tables
    task automatic load(input string path);
        int    file;
        int    found;
        string key;
        string rest;
        real   first;
        real   second;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model parameters %s: cannot open", path);
        dead_points  = 0;
        error_points = 0;

        while ($fscanf(file, "%s", key) == 1) begin
            if (key.substr(0, 0) == "#") begin
                found = $fgets(rest, file);
            end else if (key == "dead_time" || key == "drain_error") begin
                if ($fscanf(file, "%f %f", first, second) != 2)
                    $fatal(1, "model parameters %s: %s needs two numbers", path, key);
                if (key == "dead_time") begin
                    if (dead_points == POINTS) $fatal(1, "model parameters %s: over %0d dead times", path, POINTS);
                    dead_rate[dead_points] = first * 1e6;
                    dead_time[dead_points] = second * 1e-9;
                    dead_points++;
                end else begin
                    if (error_points == POINTS) $fatal(1, "model parameters %s: over %0d drain errors", path, POINTS);
                    error_current[error_points] = first;
                    error_volts[error_points]   = second * 1e-3;
                    error_points++;
                end
            end else begin
                if ($fscanf(file, "%f", first) != 1)
                    $fatal(1, "model parameters %s: %s needs a number", path, key);
                if (key == "vdda_v") vdda = first;
                else if (key == "charge_fc") charge = first * 1e-15;
                else if (key == "capacitance_ff") capacitance = first * 1e-15;
                else if (key == "leakage_pa") leakage = first * 1e-12;
                else if (key == "wake_us") wake = first * 1e-6;
                else if (key == "settle_ref_us") settle_ref = first * 1e-6;
                else if (key == "pulse_ns") pulse_width = first * 1e-9;
                else if (key == "stuck_ua") stuck_current = first * 1e-6;
                else $fatal(1, "model parameters %s: unknown name %s", path, key);
            end
        end
        $fclose(file);

        if (dead_points == 0 || error_points == 0)
            $fatal(1, "model parameters %s: no dead time or no drain error", path);
        for (int i = 0; i < dead_points; i++)
            if (dead_time[i] <= 0.0 || dead_rate[i] <= 0.0)
                $fatal(1, "model parameters %s: dead times and rates must be positive", path);
        for (int i = 1; i < dead_points; i++)
            if (dead_rate[i] <= dead_rate[i-1])
                $fatal(1, "model parameters %s: dead times not in rising rate", path);
        for (int i = 1; i < error_points; i++)
            if (error_current[i] <= error_current[i-1])
                $fatal(1, "model parameters %s: drain errors not in rising current", path);
    endtask

    // Interpolate between two points in the log of the abscissa
    function automatic real between(input real at, input real x0, input real x1,
                                    input real y0, input real y1);
        return y0 + (y1 - y0) * $ln(at / x0) / $ln(x1 / x0);
    endfunction

    // Dead time against the ramp rate of x, held flat outside the table
    function automatic real dead(input real current);
        real rate = current / capacitance;
        if (rate <= dead_rate[0]) return dead_time[0];
        for (int i = 1; i < dead_points; i++)
            if (rate <= dead_rate[i])
                return between(rate, dead_rate[i-1], dead_rate[i], dead_time[i-1], dead_time[i]);
        return dead_time[dead_points-1];
    endfunction

    // Drain error against the current, held flat outside the table
    function automatic real drain_error(input real current);
        if (current <= error_current[0]) return error_volts[0];
        for (int i = 1; i < error_points; i++)
            if (current <= error_current[i])
                return between(current, error_current[i-1], error_current[i],
                               error_volts[i-1], error_volts[i]);
        return error_volts[error_points-1];
    endfunction

    // Selected current, one-hot selects in parallel
    function automatic real selected();
        real sum = 0.0;
        if (sel[0]) sum += i_device0;
        if (sel[1]) sum += i_device1;
        if (sel[2]) sum += i_device2;
        if (sel[3]) sum += i_device3;
        if (sel[4]) sum += i_device4;
        if (sel[5]) sum += i_device5;
        if (sel[6]) sum += i_device6;
        if (sel[7]) sum += i_device7;
        if (sel_ref) sum += iref;
        return sum;
    endfunction

    // Settling of the selected path
    // The drain starts from vssa, where it was parked, and settles as one pole whose
    // time constant brings it within 5 mV of 0.5 V at the measured settling time.
    real path_start = 0.0;

    always @(pd, sel, sel_ref) path_start = $realtime * 1e-9;

    // Take the device path's time while sel_ref is unknown, because a real
    // choice on an unknown condition gives zero and the ramp would carry NaN.
    function automatic real time_constant();
        return ((sel_ref === 1'b1) ? settle_ref : wake) / $ln(VD / 5e-3);
    endfunction

    function automatic real approach(input real t);
        return $exp(-(t - path_start) / time_constant());
    endfunction

    // Charge drawn from x between two times, exact for the settling exponential
    function automatic real drawn(input real from, input real to);
        real tau = time_constant();
        return selected() * ((to - from) - tau * (approach(from) - approach(to)))
             + leakage * (to - from);
    endfunction

    function automatic real current_at(input real t);
        return selected() * (1.0 - approach(t)) + leakage;
    endfunction

    // Drain voltage
    always @(pd, sel, sel_ref, i_device0, i_device1, i_device2, i_device3, i_device4,
             i_device5, i_device6, i_device7, iref, x) begin
        if (pd || (sel == 8'd0 && !sel_ref))
            v_drain = 0.0;
        else
            v_drain = VD + drain_error(selected())
                    - VD * approach($realtime * 1e-9);
    end

    // Ramp, detect and reset
    // x falls by the current over the capacitance and the pulse fires once the
    // charge per count is drawn. x is then held for the dead time, which follows
    // the ramp rate at the crossing. Above the stuck current the stack cannot
    // restore x, so the pulse stays high as with a shorted device.
    localparam real SETTLE_STEP = 0.02;
    localparam real RESOLUTION = 1e-12;

    real  drawn_charge = 0.0;
    logic held_high = 1'b0;
    event fire;
    real  step_start;
    real step;
    real remaining;
    real now;

    initial begin
        pulse = 1'b0;
        x = vdda;
    end

    always begin : ramp
        if (pd) begin
            drawn_charge = 0.0;
            held_high = 1'b0;
            pulse = 1'b0;
            x = vdda;
            @(negedge pd);
        end else if (current_at($realtime * 1e-9) >= stuck_current) begin
            pulse = 1'b1;
            held_high = 1'b1;
            x = vdda - charge / capacitance;
            @(pd, sel, sel_ref, i_device0, i_device1, i_device2, i_device3, i_device4,
              i_device5, i_device6, i_device7, iref);
            drawn_charge = 0.0;
        end else begin
            if (held_high) begin
                pulse = 1'b0;
                held_high = 1'b0;
                x = vdda;
            end
            step_start = $realtime * 1e-9;
            remaining = charge - drawn_charge;
            step = (current_at(step_start) > 0.0) ? remaining / current_at(step_start) : 1.0;
            if (step_start - path_start < 7.0 * time_constant())
                step = (step < SETTLE_STEP * time_constant()) ? step : SETTLE_STEP * time_constant();

            fork
                #(step * 1e9);
                @(pd, sel, sel_ref, i_device0, i_device1, i_device2, i_device3, i_device4,
                  i_device5, i_device6, i_device7, iref);
            join_any
            disable fork;

            now = $realtime * 1e-9;
            drawn_charge += drawn(step_start, now);
            x = vdda - drawn_charge / capacitance;

            // Fire within one time step of the crossing, because a shorter delay rounds to zero
            if (!pd && charge - drawn_charge <= current_at(now) * RESOLUTION) begin
                -> fire;
                fork
                    #(dead(current_at(now)) * 1e9);
                    @(posedge pd);
                join_any
                disable fork;
                drawn_charge = 0.0;
                x = vdda;
            end
        end
    end

    // Drive the pulse
    always @(fire) begin
        pulse = 1'b1;
        #(pulse_width * 1e9);
        if (!held_high) pulse = 1'b0;
    end

endmodule

// Channel model driven through the update register. It gives the 32-state tables of
// one channel and the pattern of the four-element array over steering angle, prints
// the figures as "name = value" and writes the tables into the folder +out=DIR.
`timescale 1ns / 1ps

module channel_report;
    import phase_rotator_pkg::*;

    localparam real STEER_LIMIT_DEG = 60.0;
    localparam real STEER_STEP_DEG  = 1.0;
    localparam int  PATTERN_POINTS  = 3601;
    localparam int  PATTERN_PRINTED = 10;
    localparam real NULL_FLOOR      = 1.0e-5;

    // Register
    logic                   clk = 1'b0;
    logic                   rst_n = 1'b0;
    logic                   wr_en = 1'b0;
    logic [1:0]             wr_elem = '0;
    logic [4:0]             wr_code = '0;
    logic                   strobe = 1'b0;
    logic [12*ELEMENTS-1:0] steer_i, steer_q;

    phase_update #(.ELEMENTS(ELEMENTS)) register (.*);

    always #5 clk = ~clk;

    // Channels
    logic element_valid  [0:ELEMENTS-1];
    real  element_phase  [0:ELEMENTS-1];
    real  element_switch [0:ELEMENTS-1];
    real  element_level  [0:ELEMENTS-1];

    for (genvar element = 0; element < ELEMENTS; element++) begin : g_channel
        logic valid;
        real  phase_deg, switch_phase_deg, amplitude;

        channel_model channel (
            .steer_i(steer_i[12*element +: 12]),
            .steer_q(steer_q[12*element +: 12]),
            .valid,
            .negative_i(), .magnitude_i(), .negative_q(), .magnitude_q(),
            .phase_deg, .switch_phase_deg, .amplitude
        );

        always @(valid, phase_deg, switch_phase_deg, amplitude) begin
            element_valid[element] = valid;
            element_phase[element] = phase_deg;
            element_switch[element] = switch_phase_deg;
            element_level[element] = amplitude;
        end
    end

    // Writes on the falling edge, then one strobe for all elements
    int codes [0:ELEMENTS-1];

    task automatic apply();
        for (int element = 0; element < ELEMENTS; element++) begin
            wr_en = 1'b1;
            wr_elem = 2'(element);
            wr_code = 5'(codes[element]);
            @(negedge clk);
        end
        wr_en = 1'b0;
        strobe = 1'b1;
        @(negedge clk);
        strobe = 1'b0;
        @(negedge clk);
        for (int element = 0; element < ELEMENTS; element++)
            if (!element_valid[element]) $fatal(1, "channel_report: element %0d steering is not one-hot", element);
    endtask

    // RMS of the error against 11.25 deg a code, less its circular mean
    real phase [0:STATES-1];
    real switch_phase [0:STATES-1];
    real residual [0:STATES-1];
    real switch_residual [0:STATES-1];

    function automatic real rms_error(input bit switching);
        real error [0:STATES-1];
        real sum_cos, sum_sin, mean, sum_square;
        sum_cos = 0.0;
        sum_sin = 0.0;
        for (int code = 0; code < STATES; code++) begin
            error[code] = wrap_deg((switching ? switch_phase[code] : phase[code]) - STEP_DEG * code);
            sum_cos += $cos(radians(error[code]));
            sum_sin += $sin(radians(error[code]));
        end
        mean = degrees($atan2(sum_sin, sum_cos));
        sum_square = 0.0;
        for (int code = 0; code < STATES; code++) begin
            if (switching) switch_residual[code] = wrap_deg(error[code] - mean);
            else residual[code] = wrap_deg(error[code] - mean);
            sum_square += wrap_deg(error[code] - mean) ** 2;
        end
        return $sqrt(sum_square / STATES);
    endfunction

    // Array factor of four elements half a wavelength apart, at angle theta
    real element_phases [0:ELEMENTS-1];
    real element_levels [0:ELEMENTS-1];

    function automatic real array_factor(input real theta_deg);
        real sum_re, sum_im, angle;
        sum_re = 0.0;
        sum_im = 0.0;
        for (int element = 0; element < ELEMENTS; element++) begin
            angle = radians(element_phases[element]) + PI * element * $sin(radians(theta_deg));
            sum_re += element_levels[element] * $cos(angle);
            sum_im += element_levels[element] * $sin(angle);
        end
        return $sqrt(sum_re * sum_re + sum_im * sum_im);
    endfunction

    string folder;
    int    table_file, pattern_file, steering_file;
    real   level_db [0:STATES-1];

    initial begin
        real phase_rms, switch_rms, mean_db, amplitude_rms, worst_ratio;
        real steer, progressive, factor, peak, null_level, peak_theta, theta;

        if (!$value$plusargs("out=%s", folder)) folder = ".";
        table_file = $fopen({folder, "/model_table.csv"}, "w");
        pattern_file = $fopen({folder, "/array_pattern.csv"}, "w");
        steering_file = $fopen({folder, "/array_steering.csv"}, "w");
        if (table_file == 0 || pattern_file == 0 || steering_file == 0)
            $fatal(1, "channel_report: cannot write into %s", folder);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // 32 states of one channel
        for (int code = 0; code < STATES; code++) begin
            for (int element = 0; element < ELEMENTS; element++) codes[element] = code;
            apply();
            phase[code] = element_phase[0];
            switch_phase[code] = element_switch[0];
            level_db[code] = 20.0 * $log10(element_level[0]);
        end

        phase_rms = rms_error(1'b0);
        switch_rms = rms_error(1'b1);
        mean_db = 0.0;
        for (int code = 0; code < STATES; code++) mean_db += level_db[code] / STATES;
        amplitude_rms = 0.0;
        for (int code = 0; code < STATES; code++) amplitude_rms += (level_db[code] - mean_db) ** 2 / STATES;
        amplitude_rms = $sqrt(amplitude_rms);

        $fdisplay(table_file, "code,phase_deg,error_deg,switch_phase_deg,switch_error_deg,level_db");
        for (int code = 0; code < STATES; code++)
            $fdisplay(table_file, "%0d,%.4f,%.4f,%.4f,%.4f,%.4f", code, phase[code], residual[code],
                      switch_phase[code], switch_residual[code], level_db[code] - mean_db);

        // Array steered from -60 to 60 deg. Element n needs -180 n sin(steer) deg,
        // rounded to the nearest code, and radiates with the phase the mixer acts on.
        worst_ratio = 1.0e9;
        $fdisplay(steering_file, "steer_deg,peak_deg,peak_to_null_db");
        $fdisplay(pattern_file, "steer_deg,theta_deg,level_db");
        for (steer = -STEER_LIMIT_DEG; steer <= STEER_LIMIT_DEG + 1e-9; steer += STEER_STEP_DEG) begin
            for (int element = 0; element < ELEMENTS; element++) begin
                progressive = wrap_deg(-180.0 * element * $sin(radians(steer)));
                codes[element] = ($rtoi($floor(progressive / STEP_DEG + 0.5)) + STATES) % STATES;
            end
            apply();
            for (int element = 0; element < ELEMENTS; element++) begin
                element_phases[element] = element_switch[element];
                element_levels[element] = element_level[element];
            end

            peak = 0.0;
            null_level = 1.0e9;
            peak_theta = 0.0;
            for (int point = 0; point < PATTERN_POINTS; point++) begin
                theta = -90.0 + 180.0 * point / (PATTERN_POINTS - 1);
                factor = array_factor(theta);
                if (factor > peak) begin
                    peak = factor;
                    peak_theta = theta;
                end
                if (factor < null_level) null_level = factor;
            end
            // Equal codes on every element give exact nulls, so the ratio stops at 100 dB
            if (null_level < NULL_FLOOR * peak) null_level = NULL_FLOOR * peak;
            worst_ratio = 20.0 * $log10(peak / null_level) < worst_ratio ? 20.0 * $log10(peak / null_level) : worst_ratio;
            $fdisplay(steering_file, "%.1f,%.2f,%.3f", steer, peak_theta, 20.0 * $log10(peak / null_level));

            if ($rtoi($floor(steer + 0.5)) % 15 == 0)
                for (int point = 0; point < PATTERN_POINTS; point += PATTERN_PRINTED) begin
                    theta = -90.0 + 180.0 * point / (PATTERN_POINTS - 1);
                    factor = array_factor(theta);
                    $fdisplay(pattern_file, "%.1f,%.2f,%.3f", steer, theta, 20.0 * $log10(factor / peak + 1.0e-12));
                end
        end

        $fclose(table_file);
        $fclose(pattern_file);
        $fclose(steering_file);

        $display("phase_rms_deg = %.4f", phase_rms);
        $display("switch_phase_rms_deg = %.4f", switch_rms);
        $display("amplitude_rms_db = %.4f", amplitude_rms);
        $display("peak_to_null_db = %.3f", worst_ratio);
        $finish;
    end

endmodule

// Real-number model of one phase rotator channel. The steering bits pick a complex
// weight for each axis. The two weights add at the interpolator output, the Q one
// turned by the input chain's I/Q imbalance, on top of what the channel gives with
// every group dumped. The harmonics 3f and 5f go through the same sum. The driver's
// pole filters it and its limiter squares it up: the limiter output gives the phase
// and swing, and its zero crossings the phase that a switching mixer acts on.
// Without a parameter file (+params=FILE) the channel is ideal.
`timescale 1ns / 1ps

module channel_model
    import phase_rotator_pkg::*;
(
    input  logic [11:0] steer_i,
    input  logic [11:0] steer_q,
    output logic        valid,
    output logic        negative_i,
    output logic [3:0]  magnitude_i,
    output logic        negative_q,
    output logic [3:0]  magnitude_q,
    output real         phase_deg,
    output real         switch_phase_deg,
    output real         amplitude
);

    localparam int SAMPLES = 512;

    // Parameters of one corner and band
    real f_lo_ghz;
    real iq_ratio_db;
    real iq_error_deg;
    real pole_ghz;
    real limit_amplitude;
    real knee;
    real weight_re [0:1][0:1][0:FULL_SCALE][0:ORDERS-1];
    real weight_im [0:1][0:1][0:FULL_SCALE][0:ORDERS-1];
    bit  measured  [0:1][0:1][0:FULL_SCALE];
    real zero_re   [0:ORDERS-1];
    real zero_im   [0:ORDERS-1];
    bit  loaded = 1'b0;

    // Ideal channel: weight m/15 of the axis's sign, Q at 90 deg, no pole, no limit
    task automatic make_ideal();
        f_lo_ghz = 1.3;
        iq_ratio_db = 0.0;
        iq_error_deg = 0.0;
        pole_ghz = 0.0;
        limit_amplitude = 0.0;
        knee = 1.0;
        for (int order = 0; order < ORDERS; order++) begin
            zero_re[order] = 0.0;
            zero_im[order] = 0.0;
        end
        for (int axis = 0; axis < 2; axis++)
            for (int sign = 0; sign < 2; sign++)
                for (int level = 0; level <= FULL_SCALE; level++) begin
                    measured[axis][sign][level] = 1'b1;
                    for (int order = 0; order < ORDERS; order++) begin
                        weight_re[axis][sign][level][order] = order == 0 ? (sign ? -1.0 : 1.0) * level / FULL_SCALE : 0.0;
                        weight_im[axis][sign][level][order] = 0.0;
                    end
                end
    endtask

    // Parameter file, one "name value" or "weight axis sign level order re im" a line
    task automatic load(input string path);
        int    file, count, axis, sign, level, order;
        string name;
        real   re, im, value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "channel_model: cannot read %s", path);
        for (axis = 0; axis < 2; axis++)
            for (sign = 0; sign < 2; sign++)
                for (level = 0; level <= FULL_SCALE; level++) measured[axis][sign][level] = 1'b0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s", name);
            if (count != 1) break;
            // Icarus cannot case on a string
            if (name == "weight") begin
                count = $fscanf(file, "%d %d %d %d %f %f\n", axis, sign, level, order, re, im);
                if (count != 6) $fatal(1, "channel_model: bad weight line in %s", path);
                weight_re[axis][sign][level][order] = re;
                weight_im[axis][sign][level][order] = im;
                measured[axis][sign][level] = 1'b1;
            end else if (name == "zero") begin
                count = $fscanf(file, "%d %f %f\n", order, re, im);
                if (count != 3) $fatal(1, "channel_model: bad zero line in %s", path);
                zero_re[order] = re;
                zero_im[order] = im;
            end else begin
                count = $fscanf(file, "%f\n", value);
                if (count != 1) $fatal(1, "channel_model: no value for %s in %s", name, path);
                if (name == "f_lo_ghz") f_lo_ghz = value;
                else if (name == "iq_ratio_db") iq_ratio_db = value;
                else if (name == "iq_error_deg") iq_error_deg = value;
                else if (name == "pole_ghz") pole_ghz = value;
                else if (name == "limit_amplitude") limit_amplitude = value;
                else if (name == "knee") knee = value;
                else $fatal(1, "channel_model: unknown parameter %s in %s", name, path);
            end
        end
        $fclose(file);
        loaded = ~loaded;
    endtask

    initial begin
        string path;
        make_ideal();
        if ($value$plusargs("params=%s", path)) load(path);
    end

    // Steering decode: every group one-hot to t_p, t_n or dump, one sign an axis
    function automatic logic [5:0] decode(input logic [11:0] steer);
        logic       one_hot, positive, negative;
        logic [3:0] level;
        one_hot = 1'b1;
        positive = 1'b0;
        negative = 1'b0;
        for (int group = 0; group < GROUPS; group++) begin
            one_hot &= steer[3*group] + steer[3*group + 1] + steer[3*group + 2] == 2'd1;
            positive |= steer[3*group];
            negative |= steer[3*group + 1];
            level[group] = steer[3*group] | steer[3*group + 1];
        end
        return {one_hot && !(positive && negative), negative, level};
    endfunction

    // Output harmonics y_k = zero_k + d_I,k + |g_Q| (g_Q/|g_Q|)^k d_Q,k, k = 1, 3, 5
    real y_re [0:ORDERS-1];
    real y_im [0:ORDERS-1];

    task automatic sum_axes();
        real gain_q, angle_q, g_re, g_im, d_re, d_im;
        gain_q = 10.0 ** (iq_ratio_db / 20.0);
        angle_q = radians(90.0 + iq_error_deg);
        for (int order = 0; order < ORDERS; order++) begin
            g_re = gain_q * $cos(order_of(order) * angle_q);
            g_im = gain_q * $sin(order_of(order) * angle_q);
            d_re = weight_re[1][negative_q][magnitude_q][order];
            d_im = weight_im[1][negative_q][magnitude_q][order];
            y_re[order] = zero_re[order] + weight_re[0][negative_i][magnitude_i][order] + g_re * d_re - g_im * d_im;
            y_im[order] = zero_im[order] + weight_im[0][negative_i][magnitude_i][order] + g_re * d_im + g_im * d_re;
        end
    endtask

    // Limiter: a tanh(z / knee), or z with no limit
    function automatic real limited(input real level);
        if (limit_amplitude <= 0.0) return level;
        return limit_amplitude * $tanh(level / knee);
    endfunction

    // One period of the driver. The gain stage's pole filters the sum (z), and the
    // limiter gives the output whose fundamental is the channel's phase and swing.
    // A switching mixer acts on sign(z), which is constant between crossings, so
    // its Fourier integral is a sum over the segments.
    task automatic drive();
        real h_re [0:ORDERS-1];
        real h_im [0:ORDERS-1];
        real ratio, denominator, theta, z, z_last, theta_last, crossing, output_level;
        real f_re, f_im, s_re, s_im, segment_start;
        int  sign_now;
        for (int order = 0; order < ORDERS; order++) begin
            ratio = pole_ghz > 0.0 ? order_of(order) * f_lo_ghz / pole_ghz : 0.0;
            denominator = 1.0 + ratio * ratio;
            h_re[order] = (y_re[order] + y_im[order] * ratio) / denominator;
            h_im[order] = (y_im[order] - y_re[order] * ratio) / denominator;
        end

        f_re = 0.0;
        f_im = 0.0;
        s_re = 0.0;
        s_im = 0.0;
        segment_start = 0.0;
        z_last = 0.0;
        theta_last = 0.0;
        sign_now = 0;
        for (int sample = 0; sample <= SAMPLES; sample++) begin
            theta = 2.0 * PI * sample / SAMPLES;
            z = 0.0;
            for (int order = 0; order < ORDERS; order++)
                z += h_re[order] * $cos(order_of(order) * theta) - h_im[order] * $sin(order_of(order) * theta);

            // fundamental of the limiter output
            if (sample < SAMPLES) begin
                output_level = limited(z);
                f_re += output_level * $cos(theta);
                f_im -= output_level * $sin(theta);
            end

            // integral of sign(z) e^(-j theta) up to each crossing
            if (sample == 0) begin
                sign_now = z >= 0.0 ? 1 : -1;
            end else if ((z >= 0.0 ? 1 : -1) != sign_now) begin
                crossing = theta_last + (theta - theta_last) * z_last / (z_last - z);
                s_re += sign_now * ($sin(crossing) - $sin(segment_start));
                s_im += sign_now * ($cos(crossing) - $cos(segment_start));
                segment_start = crossing;
                sign_now = -sign_now;
            end
            z_last = z;
            theta_last = theta;
        end
        s_re += sign_now * ($sin(2.0 * PI) - $sin(segment_start));
        s_im += sign_now * ($cos(2.0 * PI) - $cos(segment_start));

        phase_deg = degrees($atan2(f_im, f_re));
        amplitude = 2.0 * $sqrt(f_re * f_re + f_im * f_im) / SAMPLES;
        switch_phase_deg = degrees($atan2(s_im, s_re));
    endtask

    always @(steer_i, steer_q, loaded) begin : evaluate
        logic valid_i, valid_q;
        {valid_i, negative_i, magnitude_i} = decode(steer_i);
        {valid_q, negative_q, magnitude_q} = decode(steer_q);
        valid = valid_i && valid_q;
        if (valid && !(measured[0][negative_i][magnitude_i] && measured[1][negative_q][magnitude_q]))
            $fatal(1, "channel_model: no weight for I %0d%s, Q %0d%s", magnitude_i, negative_i ? "-" : "+",
                   magnitude_q, negative_q ? "-" : "+");
        sum_axes();
        drive();
    end

endmodule

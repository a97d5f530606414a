// Constants and helpers shared by the channel model, its report and the register testbench
package phase_rotator_pkg;

    localparam int  ELEMENTS   = 4;
    localparam int  STATES     = 32;
    localparam real STEP_DEG   = 11.25;
    localparam int  FULL_SCALE = 15;
    localparam int  GROUPS     = 4;
    localparam int  ORDERS     = 3;
    localparam real PI         = 3.14159265358979323846;

    function automatic real radians(input real angle_deg);
        return angle_deg * PI / 180.0;
    endfunction

    function automatic real degrees(input real angle_rad);
        return angle_rad * 180.0 / PI;
    endfunction

    function automatic real magnitude_of(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Angle folded into [-180, 180)
    function automatic real wrap_deg(input real angle_deg);
        real folded;
        folded = angle_deg - 360.0 * $floor(angle_deg / 360.0);
        return folded >= 180.0 ? folded - 360.0 : folded;
    endfunction

    // Harmonic order of index 0, 1, 2
    function automatic int order_of(input int index);
        return 2 * index + 1;
    endfunction

    // Weights that a code asks for, {negative_i, magnitude_i, negative_q, magnitude_q}:
    // the nearest of 0 to 15 to 15 |cos| and 15 |sin| of the code's angle. A zero
    // magnitude has no sign.
    function automatic logic [9:0] code_weights(input int code);
        real angle, cosine, sine;
        logic [3:0] magnitude_i, magnitude_q;
        angle = radians(STEP_DEG * (code % STATES));
        cosine = $cos(angle);
        sine = $sin(angle);
        magnitude_i = 4'($rtoi(FULL_SCALE * magnitude_of(cosine) + 0.5));
        magnitude_q = 4'($rtoi(FULL_SCALE * magnitude_of(sine) + 0.5));
        return {magnitude_i != 0 && cosine < 0.0, magnitude_i, magnitude_q != 0 && sine < 0.0, magnitude_q};
    endfunction

endpackage

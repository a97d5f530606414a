// Update register of the phase rotator channels, one 5-bit code per element.
// Writes land in a pending register, and the first clock edge that samples
// strobe high after a low sample copies every pending code to the active
// registers at once. A reset clears the pending codes at once and brings the
// steering to code 0 on the second clock edge after it asserts, so the clock
// must run during reset. Each code is decoded into one-hot steering bits (to
// t_p, t_n or dump for every DAC bit group) ahead of the active flip-flops, so
// the outputs come straight from flip-flops and a group's current never passes
// through the opposite sign on its way to the new destination.

module phase_update #(
    parameter int ELEMENTS = 4
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    wr_en,
    input  logic [1:0]              wr_elem,
    input  logic [4:0]              wr_code,
    input  logic                    strobe,
    output logic [12*ELEMENTS-1:0]  steer_i,
    output logic [12*ELEMENTS-1:0]  steer_q
);

    // Magnitude of cos and sin within a quadrant, round(15 |.|), step 11.25 deg
    function automatic logic [7:0] quadrant_magnitudes(input logic [2:0] step);
        case (step)
            3'd0:    return {4'd15, 4'd0};
            3'd1:    return {4'd15, 4'd3};
            3'd2:    return {4'd14, 4'd6};
            3'd3:    return {4'd12, 4'd8};
            3'd4:    return {4'd11, 4'd11};
            3'd5:    return {4'd8,  4'd12};
            3'd6:    return {4'd6,  4'd14};
            default: return {4'd3,  4'd15};
        endcase
    endfunction

    // One-hot destinations of the four groups: bit 3g is t_p, 3g+1 t_n, 3g+2 dump
    function automatic logic [11:0] steering(input logic negative, input logic [3:0] magnitude);
        logic [11:0] bits;
        for (int group = 0; group < 4; group++) begin
            bits[3*group]     = magnitude[group] & ~negative;
            bits[3*group + 1] = magnitude[group] & negative;
            bits[3*group + 2] = ~magnitude[group];
        end
        return bits;
    endfunction

    // Steering bits of one code, {I, Q}
    function automatic logic [23:0] decode(input logic [4:0] code);
        logic [3:0] cosine, sine;
        logic [3:0] magnitude_i, magnitude_q;
        logic       negative_i, negative_q;
        {cosine, sine} = quadrant_magnitudes(code[2:0]);
        case (code[4:3])
            2'd0: {negative_i, magnitude_i, negative_q, magnitude_q} = {1'b0, cosine, 1'b0, sine};
            2'd1: {negative_i, magnitude_i, negative_q, magnitude_q} = {1'b1, sine,   1'b0, cosine};
            2'd2: {negative_i, magnitude_i, negative_q, magnitude_q} = {1'b1, cosine, 1'b1, sine};
            default: {negative_i, magnitude_i, negative_q, magnitude_q} = {1'b0, sine, 1'b1, cosine};
        endcase
        return {steering(negative_i, magnitude_i), steering(negative_q, magnitude_q)};
    endfunction

    localparam logic [23:0] RESET_STEERING = decode(5'd0);

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Pending codes
    logic [ELEMENTS-1:0][4:0] pending;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pending <= '0;
        end else if (wr_en && int'(wr_elem) < ELEMENTS) begin
            pending[wr_elem] <= wr_code;
        end
    end

    // Strobe edge. The last sample resets high so that a strobe already high
    // at release waits for a low sample before it applies anything.
    logic strobe_last;
    logic apply;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) strobe_last <= 1'b1;
        else          strobe_last <= strobe;
    end

    assign apply = strobe & ~strobe_last;

    // Reset of the steering, sampled on the clock. The synchronised reset
    // asserts at any time, so the active flip-flops take it through this
    // register rather than straight into their load.
    logic steer_reset;

    always_ff @(posedge clk) steer_reset <= !reset_n;

    // Active steering flip-flops. They take the reset as a load of the code-0
    // steering, like any update, so that every one is the same plain flip-flop
    // cell with one clock-to-output delay. Set-type cells for the bits that are
    // high at code 0 left the routed register about 0.35 ns after the others at
    // the slow corner.
    for (genvar element = 0; element < ELEMENTS; element++) begin : g_element
        always_ff @(posedge clk) begin
            if (steer_reset) begin
                {steer_i[12*element +: 12], steer_q[12*element +: 12]} <= RESET_STEERING;
            end else if (apply) begin
                {steer_i[12*element +: 12], steer_q[12*element +: 12]} <= decode(pending[element]);
            end
        end
    end

endmodule

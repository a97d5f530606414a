// Code sequence of the settle bench, run by ngspice's d_cosim around phase_update
`timescale 1ns / 1ps

module settle_sequence (
    input  logic [0:0]  from_spice,
    output logic [24:0] to_spice
);

    // Element 0's updates land on rising clock edges 4, 7, 10, 13, 16, 19
    // and 22, counted from 0 (45 to 225 ns in the deck). The last, 2 to 3,
    // is a major carry of Q (6 to 8), where every group of Q moves.
    localparam int UPDATES = 7;
    localparam int FIRST_UPDATE = 4;
    localparam logic [5*UPDATES-1:0] CODES = {5'd3, 5'd2, 5'd9, 5'd31, 5'd7, 5'd9, 5'd16};

    // Steering bits that are high at code 0
    localparam logic [11:0] RESET_I = 12'b001001001001;
    localparam logic [11:0] RESET_Q = 12'b100100100100;

    logic        clk;
    logic        rst_n;
    logic        wr_en;
    logic [4:0]  wr_code;
    logic        strobe;
    logic [47:0] steer_i, steer_q;
    logic [5:0]  cycle = '0;  // rising edges so far
    logic        armed = 1'b0;

    assign clk = from_spice[0];

    phase_update dut (
        .clk, .rst_n, .wr_en, .wr_elem(2'd0), .wr_code, .strobe, .steer_i, .steer_q
    );

    // Reset asserts 10 ps into the run, once every process waits on its
    // events, and releases at the first clock edge.
    initial #0.01 armed = 1'b1;

    always_ff @(posedge clk) begin
        if (cycle != '1) cycle <= cycle + 1'b1;
    end

    assign rst_n = !armed || cycle != 0;

    // Each write is sampled one edge ahead of its strobe
    always_comb begin
        wr_en = 1'b0;
        wr_code = '0;
        strobe = 1'b0;
        for (int update = 0; update < UPDATES; update++) begin
            if (int'(cycle) == FIRST_UPDATE + 3 * update - 1) begin
                wr_en = 1'b1;
                wr_code = CODES[5*update +: 5];
            end
            if (int'(cycle) == FIRST_UPDATE + 3 * update) strobe = 1'b1;
        end
    end

    // d_cosim holds every output low through the operating point, before
    // Icarus runs. The bits that are high at code 0 leave here inverted, and
    // the deck inverts them back, so that the operating point sees code 0.
    // The outputs also stay low until the second clock edge, because the
    // steering flip-flops load code 0 only on the second edge under reset.
    // The deck lists the nets from the top bit down.
    assign to_spice = cycle < 2 ? '0 : {strobe, steer_q[11:0] ^ RESET_Q, steer_i[11:0] ^ RESET_I};

endmodule

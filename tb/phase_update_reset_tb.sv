// Reset test of phase_update: counts the steering outputs that are x or z after reset
`timescale 1ns / 1ps

module phase_update_reset_tb;

    localparam int ELEMENTS = 4;
    localparam int BITS = 24 * ELEMENTS;

    // Two registers on one clock and reset: UNKNOWN gets x data, KNOWN zeros
    localparam int UNKNOWN = 0;
    localparam int KNOWN = 1;

    function automatic string inputs(int copy);
        return copy == UNKNOWN ? "unknown data" : "known data";
    endfunction

    logic                  clk = 1'b0;
    logic                  rst_n;
    logic                  wr_en [2];
    logic [1:0]            wr_elem [2];
    logic [4:0]            wr_code [2];
    logic                  strobe [2];
    logic [BITS-1:0]       steering [2];

    always #5 clk = ~clk;

    for (genvar copy = 0; copy < 2; copy++) begin : g_copy
        logic [12*ELEMENTS-1:0] steer_i, steer_q;

        phase_update #(.ELEMENTS(ELEMENTS)) dut (
            .clk, .rst_n, .wr_en(wr_en[copy]), .wr_elem(wr_elem[copy]), .wr_code(wr_code[copy]),
            .strobe(strobe[copy]), .steer_i, .steer_q
        );

        assign steering[copy] = {steer_q, steer_i};
    end

    // Output bits seen x or z in the present scenario
    logic [BITS-1:0] unknown [2];
    int              samples;
    int              unknown_outputs = 0;

    // $isunknown of Icarus 13 gives 1 for a known bit of an array word, so
    // each word is copied and its bits compared with x and z.
    task automatic sample();
        for (int copy = 0; copy < 2; copy++) begin
            logic [BITS-1:0] word;
            word = steering[copy];
            for (int index = 0; index < BITS; index++)
                if (word[index] === 1'bx || word[index] === 1'bz) unknown[copy][index] = 1'b1;
        end
        samples++;
    endtask

    task automatic begin_scenario();
        for (int copy = 0; copy < 2; copy++) unknown[copy] = '0;
        samples = 0;
    endtask

    task automatic end_scenario(string name);
        for (int copy = 0; copy < 2; copy++) begin
            $display("scenario %s, %s: %0d of %0d output bits unknown in %0d samples", name, inputs(copy),
                     $countones(unknown[copy]), BITS, samples);
            if (unknown[copy] != '0)
                $display("FAIL %s, %s: unknown bits of steer_q, steer_i %b", name, inputs(copy), unknown[copy]);
            unknown_outputs += $countones(unknown[copy]);
        end
    endtask

    // Inputs change on falling edges, away from the sampling edge
    task automatic cycles(int count);
        repeat (count) @(negedge clk);
    endtask

    // Reset for three edges, sampled from the second of them, when the
    // steering has loaded code 0, and at one to six edges after release, then
    // one strobe of the pending codes, which the reset cleared.
    // Every input of UNKNOWN but the clock and reset is x during reset, and
    // wr_elem and wr_code stay x after it. wr_en and strobe must be known
    // once the register runs, and an x on them would prove nothing here
    // anyway, because Icarus takes an if on x as false.
    task automatic reset_and_sample();
        rst_n = 1'b0;
        {wr_en[UNKNOWN], strobe[UNKNOWN], wr_elem[UNKNOWN], wr_code[UNKNOWN]} = 'x;
        {wr_en[KNOWN], strobe[KNOWN], wr_elem[KNOWN], wr_code[KNOWN]} = '0;
        cycles(2);
        sample();
        cycles(1);
        sample();

        rst_n = 1'b1;
        wr_en = '{1'b0, 1'b0};
        strobe = '{1'b0, 1'b0};
        repeat (6) begin
            cycles(1);
            sample();
        end

        strobe = '{1'b1, 1'b1};
        cycles(1);
        strobe = '{1'b0, 1'b0};
        repeat (3) begin
            cycles(1);
            sample();
        end
    endtask

    initial begin
        @(negedge clk);
        begin_scenario();
        reset_and_sample();
        end_scenario("power-up");

        // codes applied on both, then reset in use
        for (int element = 0; element < ELEMENTS; element++) begin
            wr_en = '{1'b1, 1'b1};
            wr_elem = '{2'(element), 2'(element)};
            wr_code = '{5'(7 * element + 5), 5'(7 * element + 5)};
            cycles(1);
        end
        wr_en = '{1'b0, 1'b0};
        strobe = '{1'b1, 1'b1};
        cycles(1);
        strobe = '{1'b0, 1'b0};
        cycles(2);
        begin_scenario();
        reset_and_sample();
        end_scenario("reset in use");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

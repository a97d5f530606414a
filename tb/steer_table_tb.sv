// Prints element 0's steering bits for every code, for scripts/steer_table.py
`timescale 1ns / 1ps

module steer_table_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        wr_en = 1'b0;
    logic [1:0]  wr_elem = '0;
    logic [4:0]  wr_code = '0;
    logic        strobe = 1'b0;
    logic [47:0] steer_i, steer_q;

    phase_update dut (.*);

    always #5 clk = ~clk;

    // Inputs change on the falling edge, half a period away from sampling
    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        $display("reset i %b q %b", steer_i[11:0], steer_q[11:0]);

        for (int code = 0; code < 32; code++) begin
            wr_en = 1'b1;
            wr_elem = 2'd0;
            wr_code = 5'(code);
            @(negedge clk);
            wr_en = 1'b0;
            strobe = 1'b1;
            @(negedge clk);
            strobe = 1'b0;
            @(negedge clk);
            $display("code %0d i %b q %b", code, steer_i[11:0], steer_q[11:0]);
        end

        $display("done");
        $finish;
    end

endmodule

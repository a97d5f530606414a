// Self-checking bench of phase_update, each element decoded by its own channel model
`timescale 1ns / 1ps

module phase_update_tb;
    import phase_rotator_pkg::*;

    localparam int FIRST_SEED = 1;
    localparam int SECOND_SEED = 2;
    localparam int RANDOM_CYCLES = 3000;
    localparam int REPORTED = 10;
    localparam int BITS = 24 * ELEMENTS;

    // rst_n is released through a two-flop synchroniser in the register, so
    // the first two edges after its release still hold the register in reset.
    localparam int RELEASE_EDGES = 2;

    logic                  clk = 1'b0;
    logic                  rst_n = 1'b1;
    logic                  wr_en = 1'b0;
    logic [1:0]            wr_elem = '0;
    logic [4:0]            wr_code = '0;
    logic                  strobe = 1'b0;
    logic [12*ELEMENTS-1:0] steer_i, steer_q;

    phase_update #(.ELEMENTS(ELEMENTS)) dut (.*);

    always #5 clk = ~clk;

    // Channel models
    logic [ELEMENTS-1:0]      valid;
    logic [ELEMENTS-1:0]      negative_i, negative_q;
    logic [ELEMENTS-1:0][3:0] magnitude_i, magnitude_q;
    real                      phase_deg [ELEMENTS];

    for (genvar element = 0; element < ELEMENTS; element++) begin : g_channel
        real phase, switch_phase, amplitude;

        channel_model channel (
            .steer_i(steer_i[12*element +: 12]),
            .steer_q(steer_q[12*element +: 12]),
            .valid(valid[element]),
            .negative_i(negative_i[element]),
            .magnitude_i(magnitude_i[element]),
            .negative_q(negative_q[element]),
            .magnitude_q(magnitude_q[element]),
            .phase_deg(phase),
            .switch_phase_deg(switch_phase),
            .amplitude(amplitude)
        );

        always @(phase) phase_deg[element] = phase;
    end

    // Change time and count of every steering bit, element e's I bits at
    // 24e and its Q bits at 24e + 12
    logic [BITS-1:0] steering;
    realtime         change_time [BITS];
    int              change_count [BITS];
    int              seen_count [BITS];

    for (genvar element = 0; element < ELEMENTS; element++) begin : g_steering
        assign steering[24*element +: 24] = {steer_q[12*element +: 12], steer_i[12*element +: 12]};
    end

    for (genvar index = 0; index < BITS; index++) begin : g_watch
        initial change_count[index] = 0;

        always @(steering[index]) begin
            change_time[index] = $realtime;
            change_count[index]++;
        end
    end

    // Reference of the register: pending and applied codes
    logic [4:0] pending [ELEMENTS];
    logic [4:0] active [ELEMENTS];
    bit         strobe_was_low;
    int         release_edges;
    bit         steer_reset = 1'b0;

    // Pending codes clear at once. The steering loads code 0 from the second
    // edge after the assertion to the third edge after the release.
    task automatic reference_reset();
        for (int element = 0; element < ELEMENTS; element++) pending[element] = '0;
        strobe_was_low = 1'b0;
        release_edges = 0;
    endtask

    // Checks, each with its count of runs and failures
    typedef enum int {
        VALID, ONE_HOT, RESET, APPLY, WRITE_ONLY, HELD_STROBE, IDLE, PHASE, TIMING, COVERAGE, CHECKS
    } check_t;

    const string check_name [CHECKS] = '{
        "valid", "one_hot", "reset", "apply", "write_only", "held_strobe", "idle", "phase", "timing", "coverage"
    };

    int runs [CHECKS];
    int failed [CHECKS];
    int failures = 0;
    bit covered [ELEMENTS][STATES];

    function automatic void tally(check_t check, bit pass, string message);
        runs[check]++;
        if (pass) return;
        failed[check]++;
        failures++;
        if (failures <= REPORTED) $display("FAIL %s at %0.1f ns: %s", check_name[check], $realtime, message);
    endfunction

    // Applies the edge that the inputs are sampled on, and names the check
    // that the state after it belongs to
    task automatic reference_edge(output check_t state, output bit applied);
        bit steer_reset_before;
        applied = 1'b0;
        state = RESET;
        steer_reset_before = steer_reset;
        steer_reset = !rst_n || release_edges < RELEASE_EDGES;
        if (steer_reset_before)
            for (int element = 0; element < ELEMENTS; element++) begin
                applied |= active[element] !== '0;
                active[element] = '0;
            end
        if (!rst_n || release_edges < RELEASE_EDGES) begin
            if (rst_n) release_edges++;
            return;
        end
        if (strobe && strobe_was_low) begin
            for (int element = 0; element < ELEMENTS; element++) active[element] = pending[element];
            applied = 1'b1;
        end
        if (wr_en) pending[wr_elem] = wr_code;
        strobe_was_low = !strobe;
        if (applied) state = APPLY;
        else if (strobe) state = HELD_STROBE;
        else if (wr_en) state = WRITE_ONLY;
        else state = IDLE;
    endtask

    function automatic string axis_text(logic negative, logic [3:0] magnitude);
        if (^{negative, magnitude} === 1'bx) return "x";
        if (magnitude == 0) return "0";
        return $sformatf("%s%0d", negative ? "-" : "+", magnitude);
    endfunction

    function automatic string bit_name(int index);
        return $sformatf("steer_%s[%0d]", index % 24 < 12 ? "i" : "q", 12 * (index / 24) + index % 12);
    endfunction

    // Compares every element with the reference. Steering bits may change
    // only at moment, once, and only if change is set.
    task automatic check_outputs(check_t state, realtime moment, bit change);
        for (int element = 0; element < ELEMENTS; element++) begin
            logic [9:0]  wanted;
            logic [11:0] axes [2];
            logic        one_hot, match;
            bit          moved_right;
            string       problem;
            real         error_deg;

            // Steering is undefined from power-up to the second edge under reset
            if (^active[element] === 1'bx) begin
                for (int index = 24 * element; index < 24 * (element + 1); index++) seen_count[index] = change_count[index];
                continue;
            end

            tally(VALID, valid[element] === 1'b1, $sformatf("element %0d decodes as invalid", element));

            // own one-hot check, one sign an axis
            axes[0] = steer_i[12*element +: 12];
            axes[1] = steer_q[12*element +: 12];
            one_hot = 1'b1;
            for (int axis = 0; axis < 2; axis++) begin
                logic positive, negative;
                positive = 1'b0;
                negative = 1'b0;
                for (int group = 0; group < GROUPS; group++) begin
                    logic [2:0] destination;
                    destination = axes[axis][3*group +: 3];
                    one_hot &= destination === 3'b001 || destination === 3'b010 || destination === 3'b100;
                    positive |= destination[0] === 1'b1;
                    negative |= destination[1] === 1'b1;
                end
                one_hot &= !(positive && negative);
            end
            tally(ONE_HOT, one_hot, $sformatf("element %0d steering i %b q %b", element, axes[0], axes[1]));

            // weights and signs of the reference code
            wanted = code_weights(active[element]);
            match = magnitude_i[element] === wanted[8:5] && magnitude_q[element] === wanted[3:0]
                    && (wanted[8:5] == 0 || negative_i[element] === wanted[9])
                    && (wanted[3:0] == 0 || negative_q[element] === wanted[4]);
            tally(state, match, $sformatf("element %0d should be at code %0d (I %s, Q %s), decodes as I %s, Q %s",
                                          element, active[element], axis_text(wanted[9], wanted[8:5]),
                                          axis_text(wanted[4], wanted[3:0]),
                                          axis_text(negative_i[element], magnitude_i[element]),
                                          axis_text(negative_q[element], magnitude_q[element])));
            if (state == APPLY && match) covered[element][active[element]] = 1'b1;

            if (valid[element] === 1'b1) begin
                error_deg = wrap_deg(phase_deg[element] - STEP_DEG * active[element]);
                tally(PHASE, magnitude_of(error_deg) <= STEP_DEG / 2.0,
                      $sformatf("element %0d at code %0d has phase %0.2f deg", element, active[element], phase_deg[element]));
            end

            // every bit that moved since the last check did so once, at moment
            moved_right = 1'b1;
            problem = "";
            for (int index = 24 * element; index < 24 * (element + 1); index++) begin
                int changes;
                changes = change_count[index] - seen_count[index];
                if (changes != 0 && !(change && changes == 1 && change_time[index] == moment)) begin
                    if (moved_right)
                        problem = $sformatf("element %0d, %s changed %0d time(s), the last at %0.3f ns", element,
                                            bit_name(index), changes, change_time[index]);
                    moved_right = 1'b0;
                end
                seen_count[index] = change_count[index];
            end
            if (!moved_right && change) problem = {problem, $sformatf(", only once at %0.3f ns allowed", moment)};
            else if (!moved_right) problem = {problem, ", none allowed"};
            tally(TIMING, moved_right, problem);
        end
    endtask

    // Reset assertion alone moves no steering bit
    task automatic check_unchanged();
        for (int element = 0; element < ELEMENTS; element++) begin
            bit    still;
            string problem;
            still = 1'b1;
            for (int index = 24 * element; index < 24 * (element + 1); index++) begin
                if (change_count[index] != seen_count[index] && still)
                    problem = $sformatf("element %0d, %s changed at reset assertion, %0.3f ns", element,
                                        bit_name(index), change_time[index]);
                still &= change_count[index] == seen_count[index];
                seen_count[index] = change_count[index];
            end
            tally(TIMING, still, problem);
        end
    endtask

    // One clock cycle from a falling edge: new inputs, the rising edge, and
    // checks just after it and at the next falling edge
    task automatic cycle(bit reset, bit enable, int element, int code, bit strobe_level);
        check_t  state;
        bit      applied;
        realtime edge_time;

        wr_en = enable;
        wr_elem = 2'(element);
        wr_code = 5'(code);
        strobe = strobe_level;
        if (reset && rst_n) begin
            rst_n = 1'b0;
            reference_reset();
            #1 check_unchanged();
        end else begin
            rst_n = !reset;
        end

        @(posedge clk);
        edge_time = $realtime;
        reference_edge(state, applied);
        #1 check_outputs(state, edge_time, applied);
        @(negedge clk);
        check_outputs(state, 0.0, 1'b0);
    endtask

    task automatic idle(int cycles);
        repeat (cycles) cycle(1'b0, 1'b0, 0, 0, 1'b0);
    endtask

    task automatic write(int element, int code, bit strobe_level = 1'b0);
        cycle(1'b0, 1'b1, element, code, strobe_level);
    endtask

    task automatic pulse_strobe();
        cycle(1'b0, 1'b0, 0, 0, 1'b1);
        cycle(1'b0, 1'b0, 0, 0, 1'b0);
    endtask

    // Random writes, strobes and resets
    int seed;

    function automatic int draw(int range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic random_sequence(int sequence_seed, int cycles);
        bit reset, strobe_level;
        seed = sequence_seed;
        reset = 1'b0;
        strobe_level = 1'b0;
        repeat (cycles) begin
            reset = reset ? draw(2) == 0 : draw(50) == 0;
            strobe_level = strobe_level ? draw(2) == 0 : draw(3) == 0;
            cycle(reset, draw(2) == 0, draw(ELEMENTS), draw(STATES), strobe_level);
        end
    endtask

    function automatic int round_code(int round, int element);
        return (round + 9 * element) % STATES;
    endfunction

    initial begin
        @(negedge clk);

        // strobe high through reset and its release applies nothing until
        // it has been sampled low
        repeat (3) cycle(1'b1, 1'b1, 1, 17, 1'b1);
        for (int element = 0; element < ELEMENTS; element++) write(element, 5 * (element + 1), 1'b1);
        for (int element = 0; element < ELEMENTS; element++) write(element, 6 * (element + 1), 1'b1);
        idle(1);
        pulse_strobe();
        idle(2);

        // every code on every element, all four moving on each strobe; odd
        // rounds hold the strobe and write during it
        for (int round = 0; round < STATES; round++) begin
            for (int offset = 0; offset < ELEMENTS; offset++) begin
                int element;
                element = (offset + round) % ELEMENTS;
                write(element, round_code(round, element));
                if (round % 3 == 0) idle(1);
            end
            idle(1);
            if (round % 2 == 0) begin
                pulse_strobe();
            end else begin
                cycle(1'b0, 1'b0, 0, 0, 1'b1);
                write(round % ELEMENTS, round_code(round + 16, round % ELEMENTS), 1'b1);
                cycle(1'b0, 1'b0, 0, 0, 1'b1);
                idle(1);
            end
            idle(2);
        end

        // writes alone, then a write on the strobe edge itself
        for (int element = 0; element < ELEMENTS; element++) write(element, 31 - element);
        idle(4);
        pulse_strobe();
        write(2, 7, 1'b1);
        idle(2);
        pulse_strobe();
        idle(2);

        // reset in use clears the pending codes
        for (int element = 0; element < ELEMENTS; element++) write(element, 3 + element);
        repeat (2) cycle(1'b1, 1'b0, 0, 0, 1'b0);
        idle(3);
        pulse_strobe();
        idle(2);

        repeat (2) cycle(1'b1, 1'b0, 0, 0, 1'b0);
        random_sequence(FIRST_SEED, RANDOM_CYCLES);
        repeat (2) cycle(1'b1, 1'b0, 0, 0, 1'b0);
        random_sequence(SECOND_SEED, RANDOM_CYCLES);

        for (int element = 0; element < ELEMENTS; element++)
            for (int code = 0; code < STATES; code++)
                tally(COVERAGE, covered[element][code], $sformatf("element %0d never checked after applying code %0d", element, code));

        $display("seeds %0d and %0d, %0d random cycles each", FIRST_SEED, SECOND_SEED, RANDOM_CYCLES);
        for (int check = 0; check < COVERAGE; check++)
            $display("check %s: %0d of %0d failed", check_name[check], failed[check], runs[check]);
        $display("check coverage: %0d of %0d element codes never applied", failed[COVERAGE], runs[COVERAGE]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

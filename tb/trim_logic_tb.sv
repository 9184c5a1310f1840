// ---------------------------------------------------------------------------
// trim_logic_tb.sv    self-checking testbench of trim_search
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_logic_tb;

    localparam real CLOCK_NS      = 10.0;
    localparam int  SETTLE_CYCLES = 128;
    localparam int  DECISIONS     = 15;
    localparam int  STEP_CYCLES   = SETTLE_CYCLES + DECISIONS + 1;
    localparam int  LIMIT_CYCLES  = 5 * STEP_CYCLES + 20;
    localparam int  LSB_UV        = 2000;
    localparam int  NOISE_UV      = 500;
    localparam int  RANDOM_RUNS   = 32;
    localparam int  SEED          = 7411;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       uv0, uv1, uv2, uv3;
    logic [3:0] trim0, trim1, trim2, trim3;
    logic       vref_shift;
    logic       done;

    int failures;
    int worst_error;
    int shift_edges;
    int seed;
    int offsets[4];

    // -----------------------------------------------------------------------
    // Design and comparators
    // -----------------------------------------------------------------------
    trim_search #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .DECISIONS    (DECISIONS)
    ) dut (
        .CLK       (clk),
        .RST_N     (rst_n),
        .START     (start),
        .UV0       (uv0),
        .UV1       (uv1),
        .UV2       (uv2),
        .UV3       (uv3),
        .TRIM0     (trim0),
        .TRIM1     (trim1),
        .TRIM2     (trim2),
        .TRIM3     (trim3),
        .VREF_SHIFT(vref_shift),
        .DONE      (done)
    );

    comparator_model comparators (
        .TRIM0     (trim0),
        .TRIM1     (trim1),
        .TRIM2     (trim2),
        .TRIM3     (trim3),
        .VREF_SHIFT(vref_shift),
        .UV0       (uv0),
        .UV1       (uv1),
        .UV2       (uv2),
        .UV3       (uv3)
    );

    // The tester clock is offset from the comparator phases, so UV is
    // sampled between its changes as well as near them.
    initial begin
        clk = 1'b0;
        #3.7;
        forever #(CLOCK_NS / 2) clk = ~clk;
    end

    always @(posedge vref_shift) shift_edges++;

    // -----------------------------------------------------------------------
    // Reference search
    // -----------------------------------------------------------------------
    function automatic int distance_uv(input int offset_uv, input int code);
        int distance;
        distance = offset_uv - (code - 8) * LSB_UV;
        return distance < 0 ? -distance : distance;
    endfunction

    function automatic int best_distance_uv(input int offset_uv);
        int best;
        best = distance_uv(offset_uv, 0);
        for (int code = 1; code < 16; code++) begin
            if (distance_uv(offset_uv, code) < best) best = distance_uv(offset_uv, code);
        end
        return best;
    endfunction

    // Codes from the nearest code that is as good as the best.
    function automatic int code_error(input int offset_uv, input int code);
        int best;
        int error;
        best  = best_distance_uv(offset_uv);
        error = 16;
        for (int candidate = 0; candidate < 16; candidate++) begin
            if (distance_uv(offset_uv, candidate) == best) begin
                if ((code > candidate ? code - candidate : candidate - code) < error) begin
                    error = code > candidate ? code - candidate : candidate - code;
                end
            end
        end
        return error;
    endfunction

    function automatic logic [3:0] result(input int comparator);
        case (comparator)
            0:       return trim0;
            1:       return trim1;
            2:       return trim2;
            default: return trim3;
        endcase
    endfunction

    // -----------------------------------------------------------------------
    // One search
    // -----------------------------------------------------------------------
    // With noise, the search may end on the neighbour of the best code only
    // where the two lie within three sigma of the same distance.
    task automatic search(input int noise_uv, input string label);
        int         cycles;
        int         error;
        logic [3:0] codes[4];

        comparators.set_offsets(offsets[0], offsets[1], offsets[2], offsets[3]);
        comparators.set_noise(noise_uv);
        shift_edges = 0;

        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        if (done !== 1'b0) begin
            $display("FAIL %s: DONE still high after START", label);
            failures++;
        end

        cycles = 0;
        while (done !== 1'b1 && cycles < LIMIT_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        if (done !== 1'b1) begin
            $display("FAIL %s: no DONE within %0d cycles", label, LIMIT_CYCLES);
            failures++;
            worst_error = 16;
            return;
        end

        if (shift_edges != 1 || vref_shift !== 1'b0) begin
            $display("FAIL %s: VREF_SHIFT rose %0d times and reads %b at DONE", label, shift_edges, vref_shift);
            failures++;
        end

        for (int i = 0; i < 4; i++) begin
            codes[i] = result(i);
            if ((^codes[i]) === 1'bx) begin
                $display("FAIL %s: comparator %0d ends on an unknown code", label, i);
                failures++;
                worst_error = 16;
                continue;
            end
            error = code_error(offsets[i], codes[i]);
            if (error > worst_error) worst_error = error;
            if (error > 1 || (error > 0
                && distance_uv(offsets[i], codes[i]) - best_distance_uv(offsets[i]) > 3 * noise_uv)) begin
                $display("FAIL %s: comparator %0d offset %0d uV ends on code %0d, %0d codes from the best",
                         label, i, offsets[i], codes[i], error);
                failures++;
            end else if (error > 0) begin
                $display("note %s: comparator %0d offset %0d uV ends on code %0d, %0d uV further than the best code",
                         label, i, offsets[i], codes[i],
                         distance_uv(offsets[i], codes[i]) - best_distance_uv(offsets[i]));
            end
        end

        // result held until the next START
        repeat (20) @(negedge clk);
        for (int i = 0; i < 4; i++) begin
            if (result(i) !== codes[i] || done !== 1'b1) begin
                $display("FAIL %s: comparator %0d result not held after DONE", label, i);
                failures++;
            end
        end
    endtask

    // -----------------------------------------------------------------------
    // Runs
    // -----------------------------------------------------------------------
    // Offsets in uV at code 8, referred to the rail. The fixed sets reach
    // codes 0 and 15, lie beyond the range, and sit near the half-LSB points
    // where the neighbour comparison decides.
    int fixed[6][4] = '{
        '{-16000, 14000,      0,   2000},
        '{-16900, 14900,  -1000,   1000},
        '{-25000, 25000, -40000,  40000},
        '{  1100,   900,  -1100,   -900},
        '{  3100,  -2900,  7000, -15100},
        '{ 13100, -13100,   500,   -500}
    };

    initial begin
        failures    = 0;
        worst_error = 0;
        seed        = SEED;
        start       = 1'b0;
        rst_n       = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        for (int run = 0; run < 6; run++) begin
            for (int i = 0; i < 4; i++) offsets[i] = fixed[run][i];
            search(0, $sformatf("fixed set %0d", run));
            search(NOISE_UV, $sformatf("fixed set %0d with noise", run));
        end

        for (int run = 0; run < RANDOM_RUNS; run++) begin
            for (int i = 0; i < 4; i++) offsets[i] = $dist_uniform(seed, -20000, 18000);
            search(run % 4 == 0 ? 0 : NOISE_UV, $sformatf("random set %0d", run));
        end

        $display("%0d searches of four comparators", 12 + RANDOM_RUNS);
        $display("failures = %0d", failures);
        $display("code_error_lsb = %0d", worst_error);
        $finish;
    end

endmodule

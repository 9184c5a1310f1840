// ---------------------------------------------------------------------------
// trim_reset_tb.sv    known outputs of trim_search after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_reset_tb;

    localparam real CLOCK_NS = 10.0;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic [3:0] uv;
    logic [3:0] trim0, trim1, trim2, trim3;
    logic       vref_shift;
    logic       done;

    int unknown;
    int wrong;

    trim_search dut (
        .CLK       (clk),
        .RST_N     (rst_n),
        .START     (start),
        .UV0       (uv[0]),
        .UV1       (uv[1]),
        .UV2       (uv[2]),
        .UV3       (uv[3]),
        .TRIM0     (trim0),
        .TRIM1     (trim1),
        .TRIM2     (trim2),
        .TRIM3     (trim3),
        .VREF_SHIFT(vref_shift),
        .DONE      (done)
    );

    initial begin
        clk = 1'b0;
        forever #(CLOCK_NS / 2) clk = ~clk;
    end

    // -----------------------------------------------------------------------
    // Output checks
    // -----------------------------------------------------------------------
    // Every output bit that reads X or Z counts once at each check, and a
    // known output off its reset value is reported apart.
    task automatic check(input string label);
        logic [17:0] outputs;
        outputs = {trim3, trim2, trim1, trim0, vref_shift, done};
        for (int i = 0; i < 18; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown++;
            end
        end
        if (outputs !== 18'b0) begin
            $display("%s: outputs read %b", label, outputs);
        end
        if ((^outputs) !== 1'bx && outputs !== 18'b0) begin
            wrong++;
        end
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    // Inputs start unknown. UV stays unknown while the block is idle, since
    // the comparators may not be running before the tester starts a search.
    initial begin
        unknown = 0;
        wrong   = 0;
        start   = 1'bx;
        uv      = 4'bxxxx;
        rst_n   = 1'bx;

        #12 rst_n = 1'b0;
        #1 check("asynchronous reset");
        start = 1'b0;
        repeat (3) @(negedge clk);
        check("reset held");

        rst_n = 1'b1;
        repeat (20) @(negedge clk);
        check("idle after reset, UV unknown");

        // reset in the middle of a search
        uv = 4'b1010;
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (300) @(negedge clk);
        rst_n = 1'b0;
        #1 check("reset during a search");
        @(negedge clk) rst_n = 1'b1;
        uv = 4'bxxxx;
        repeat (20) @(negedge clk);
        check("idle after the second reset");

        if (wrong > 0) begin
            $display("%0d checks found known outputs off their reset values", wrong);
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

// ---------------------------------------------------------------------------
// trim_tester.sv    tester's drive of trim_search for the cosim
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_tester #(
    parameter int  SETTLE_CYCLES = 128,
    parameter int  DECISIONS     = 15,
    parameter real CLOCK_NS      = 10.0,
    parameter int  START_CYCLE   = 2
) (
    input  logic       UV0,
    input  logic       UV1,
    input  logic       UV2,
    input  logic       UV3,
    output logic [3:0] TRIM0,
    output logic [3:0] TRIM1,
    output logic [3:0] TRIM2,
    output logic [3:0] TRIM3,
    output logic       VREF_SHIFT,
    output logic       DONE
);

    logic clk;
    logic rst_n;
    logic start;

    trim_search #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .DECISIONS    (DECISIONS)
    ) search (
        .CLK       (clk),
        .RST_N     (rst_n),
        .START     (start),
        .UV0       (UV0),
        .UV1       (UV1),
        .UV2       (UV2),
        .UV3       (UV3),
        .TRIM0     (TRIM0),
        .TRIM1     (TRIM1),
        .TRIM2     (TRIM2),
        .TRIM3     (TRIM3),
        .VREF_SHIFT(VREF_SHIFT),
        .DONE      (DONE)
    );

    // tester clock, first rising edge at half a period
    initial begin
        clk = 1'b0;
        forever #(CLOCK_NS / 2) clk = ~clk;
    end

    // reset, then one START pulse on the falling edges
    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        repeat (START_CYCLE) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    end

endmodule

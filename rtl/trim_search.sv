// ---------------------------------------------------------------------------
// trim_search.sv    tester's trim search of the four comparators
// ---------------------------------------------------------------------------
module trim_search #(
    parameter int SETTLE_CYCLES = 128,
    parameter int DECISIONS     = 15
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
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

    localparam int MAJORITY     = DECISIONS / 2 + 1;
    localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);
    localparam int COUNT_WIDTH  = $clog2(DECISIONS + 1);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        SAMPLE,
        DECIDE,
        FINISHED
    } state_t;

    state_t                  state;
    logic [1:0]              bit_index;
    logic                    neighbour;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic [COUNT_WIDTH-1:0]  sample_count;
    logic [3:0]              code      [4];
    logic [COUNT_WIDTH-1:0]  flag_count[4];
    logic                    start_last;

    // -----------------------------------------------------------------------
    // UV synchroniser
    // -----------------------------------------------------------------------
    // UV comes from the 500 MHz comparator clock. Two flops resolve a sample
    // taken on its edge, and the settling time covers their two cycles of
    // delay, so no decision is counted from before the last change.
    logic [3:0] uv_meta;
    logic [3:0] uv_sync;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            uv_meta <= '0;
            uv_sync <= '0;
        end else begin
            uv_meta <= {UV3, UV2, UV1, UV0};
            uv_sync <= uv_meta;
        end
    end

    // -----------------------------------------------------------------------
    // Search sequence
    // -----------------------------------------------------------------------
    // A search starts on a rising edge of START, so a START held high does
    // not run it again. The codes stand from DONE until the next search.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state        <= IDLE;
            start_last   <= 1'b0;
            bit_index    <= '0;
            neighbour    <= 1'b0;
            settle_count <= '0;
            sample_count <= '0;
            for (int i = 0; i < 4; i++) begin
                code[i]       <= '0;
                flag_count[i] <= '0;
            end
        end else begin
            start_last <= START;

            case (state)
                IDLE, FINISHED: begin
                    if (START && !start_last) begin
                        state        <= SETTLE;
                        bit_index    <= 2'd3;
                        neighbour    <= 1'b0;
                        settle_count <= '0;
                        for (int i = 0; i < 4; i++) begin
                            code[i] <= 4'b1000;
                        end
                    end
                end

                SETTLE: begin
                    settle_count <= settle_count + 1'b1;
                    if (settle_count == SETTLE_WIDTH'(SETTLE_CYCLES - 1)) begin
                        state        <= SAMPLE;
                        sample_count <= '0;
                        for (int i = 0; i < 4; i++) begin
                            flag_count[i] <= '0;
                        end
                    end
                end

                SAMPLE: begin
                    sample_count <= sample_count + 1'b1;
                    for (int i = 0; i < 4; i++) begin
                        flag_count[i] <= flag_count[i] + COUNT_WIDTH'(uv_sync[i]);
                    end
                    if (sample_count == COUNT_WIDTH'(DECISIONS - 1)) begin
                        state <= DECIDE;
                    end
                end

                DECIDE: begin
                    settle_count <= '0;
                    if (neighbour) begin
                        // Still flagging half an LSB less favourable puts
                        // the code more than half an LSB above the
                        // condition, so the next code up is nearer.
                        for (int i = 0; i < 4; i++) begin
                            if (flag_count[i] >= COUNT_WIDTH'(MAJORITY) && code[i] != 4'd15) begin
                                code[i] <= code[i] + 1'b1;
                            end
                        end
                        neighbour <= 1'b0;
                        state     <= FINISHED;
                    end else begin
                        for (int i = 0; i < 4; i++) begin
                            if (flag_count[i] < COUNT_WIDTH'(MAJORITY)) begin
                                code[i][bit_index] <= 1'b0;
                            end
                            if (bit_index != 2'd0) begin
                                code[i][bit_index - 1'b1] <= 1'b1;
                            end
                        end
                        if (bit_index == 2'd0) begin
                            neighbour <= 1'b1;
                        end else begin
                            bit_index <= bit_index - 1'b1;
                        end
                        state <= SETTLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // -----------------------------------------------------------------------
    // Outputs
    // -----------------------------------------------------------------------
    assign TRIM0      = code[0];
    assign TRIM1      = code[1];
    assign TRIM2      = code[2];
    assign TRIM3      = code[3];
    assign VREF_SHIFT = neighbour;
    assign DONE       = (state == FINISHED);

endmodule

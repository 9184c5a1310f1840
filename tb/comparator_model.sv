// ---------------------------------------------------------------------------
// comparator_model.sv    four trimmed comparators at the trim condition
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module comparator_model #(
    parameter int SEED = 20261
) (
    input  logic [3:0] TRIM0,
    input  logic [3:0] TRIM1,
    input  logic [3:0] TRIM2,
    input  logic [3:0] TRIM3,
    input  logic       VREF_SHIFT,
    output logic       UV0,
    output logic       UV1,
    output logic       UV2,
    output logic       UV3
);

    // Trip points are in uV referred to the rail, relative to the nominal
    // trip point (20 mV below the settled rail), at code 8. A higher code
    // trips 2 mV deeper.
    localparam int  LSB_UV      = 2000;
    localparam int  SHIFT_UV    = LSB_UV / 2;
    localparam real REF_TAU_NS  = 120.0;
    localparam real PHASE_NS    = 0.5;

    int  offset_uv [4];
    int  noise_uv;
    int  seed;
    real shift_uv;
    real shift_step;

    logic [3:0] uv;

    assign UV0 = uv[0];
    assign UV1 = uv[1];
    assign UV2 = uv[2];
    assign UV3 = uv[3];

    initial begin
        seed       = SEED;
        noise_uv   = 0;
        shift_uv   = 0.0;
        shift_step = 1.0 - $exp(-PHASE_NS / REF_TAU_NS);
        uv         = '0;
        for (int i = 0; i < 4; i++) begin
            offset_uv[i] = 0;
        end
    end

    // -----------------------------------------------------------------------
    // Settings from the bench
    // -----------------------------------------------------------------------
    task automatic set_offsets(input int first, input int second, input int third, input int fourth);
        offset_uv[0] = first;
        offset_uv[1] = second;
        offset_uv[2] = third;
        offset_uv[3] = fourth;
    endtask

    task automatic set_noise(input int sigma_uv);
        noise_uv = sigma_uv;
    endtask

    // -----------------------------------------------------------------------
    // Decisions
    // -----------------------------------------------------------------------
    // A comparator flags while its trip point stands above the condition.
    // VREF_SHIFT moves the condition half an LSB shallower through the REF
    // filter, which the tester's settling time must wait out.
    function automatic logic [3:0] code_of(input int comparator);
        case (comparator)
            0:       return TRIM0;
            1:       return TRIM1;
            2:       return TRIM2;
            default: return TRIM3;
        endcase
    endfunction

    function automatic logic decide(input int comparator);
        int  code;
        int  noise;
        real margin;
        code  = code_of(comparator);
        noise = (noise_uv > 0) ? $dist_normal(seed, 0, noise_uv) : 0;
        margin = offset_uv[comparator] - (code - 8) * LSB_UV + noise - shift_uv;
        return margin > 0.0;
    endfunction

    // Four phases 0.5 ns apart, each comparator latching once in 2 ns.
    initial begin
        #0.2;
        forever begin
            for (int i = 0; i < 4; i++) begin
                #0.5;
                shift_uv = shift_uv + ((VREF_SHIFT === 1'b1 ? SHIFT_UV : 0) - shift_uv) * shift_step;
                if ((^code_of(i)) === 1'bx) begin
                    uv[i] <= #0.1 1'bx;
                end else begin
                    uv[i] <= #0.1 decide(i);
                end
            end
        end
    end

endmodule

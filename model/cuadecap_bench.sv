// ---------------------------------------------------------------------------
// cuadecap_bench.sv    package, die decap and load steps around the model
// ---------------------------------------------------------------------------
`timescale 1ps / 1fs

module cuadecap_bench;

    // -----------------------------------------------------------------------
    // Bench of the specification
    // -----------------------------------------------------------------------
    localparam real L_RAIL       = 2e-9;     // each package rail
    localparam real R_RAIL       = 0.1;
    localparam real OTHER_UNITS  = 3600;     // other on-die decap, 1 pF units
    localparam real ACTIVE_UNITS = 280;
    localparam real PASSIVE_UNITS = 400;
    localparam real HIGH_UNITS   = 1000;     // VDDH decap of the benches
    localparam real LOAD         = 0.1;
    localparam real EDGE         = 1e-9;
    localparam real STEP         = 5e-12;

    // scenarios
    localparam int STEP_LOAD = 0, TRAIN = 1, RELEASE = 2, RESONANCE = 3, RECOVERY = 4;

    // -----------------------------------------------------------------------
    // Run settings
    // -----------------------------------------------------------------------
    real    vdd, vddh, step_offset, window, record_step, cap_unit, pin_delay;
    real    start;
    string  scenario, params, table_path;
    int     kind;                           // scenario as a number, see below
    integer table_file;

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.2;
        if (!$value$plusargs("vddh=%f", vddh)) vddh = 3.3;
        if (!$value$plusargs("step_offset_ps=%f", step_offset)) step_offset = 0.0;
        if (!$value$plusargs("scenario=%s", scenario)) scenario = "step";
        if (!$value$plusargs("record_ps=%f", record_step)) record_step = 10.0;
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "cuadecap_bench: give the output table as +table=FILE");
        if (!$value$plusargs("cuadecap_params=%s", params))
            $fatal(1, "cuadecap_bench: give the parameter file as +cuadecap_params=FILE");
        step_offset *= 1e-12;
        record_step *= 1e-12;
        if (scenario == "step") kind = STEP_LOAD;
        else if (scenario == "train") kind = TRAIN;
        else if (scenario == "release") kind = RELEASE;
        else if (scenario == "resonance") kind = RESONANCE;
        else if (scenario == "recovery") kind = RECOVERY;
        else $fatal(1, "cuadecap_bench: no scenario %s", scenario);
        read_bench(params);
        run();
    end

    // die decap unit and input buffer, from the same parameter file
    task automatic read_bench(input string path);
        integer file, status, count, seen;
        string name, rest;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cuadecap_bench: no parameter file %s", path);
        seen = 0;
        forever begin
            status = $fscanf(file, "%s", name);
            if (status != 1) break;
            if (name[0] == "#") begin
                status = $fgets(rest, file);
                continue;
            end
            status = $fscanf(file, "%d", count);
            for (int i = 0; i < count; i++) begin
                status = $fscanf(file, "%f", value);
                if (name == "cap_unit" && count == 1) begin cap_unit = value; seen++; end
                if (name == "pin_delay" && count == 1) begin pin_delay = value; seen++; end
            end
        end
        $fclose(file);
        if (seen != 2) $fatal(1, "cuadecap_bench: %s lacks cap_unit or pin_delay", path);
    endtask

    // -----------------------------------------------------------------------
    // Load current
    // -----------------------------------------------------------------------
    // step: one 100 mA step. train: ten steps 200 ns apart, each held for
    // 100 ns. release: 100 mA settled, then released. resonance: a square
    // wave of 100 mA at the package resonance of the passive network.
    // recovery: one step, watched for 2 us.
    function automatic real ramp(input real t, input real at);
        if (t <= at) return 0.0;
        if (t >= at + EDGE) return 1.0;
        return (t - at) / EDGE;
    endfunction

    function automatic real load_current(input real t);
        real total, period;
        total = 0.0;
        if (kind == STEP_LOAD || kind == RECOVERY) begin
            total = ramp(t, start);
        end else if (kind == RELEASE) begin
            total = 1.0 - ramp(t, start);
        end else if (kind == TRAIN) begin
            for (int k = 0; k < 10; k++)
                total += ramp(t, start + k * 200e-9) - ramp(t, start + k * 200e-9 + 100e-9);
        end else begin
            period = 2.0 * 3.14159265358979 * $sqrt(2.0 * L_RAIL * (OTHER_UNITS + PASSIVE_UNITS) * cap_unit);
            for (int k = 0; k < 10; k++)
                total += ramp(t, start + k * period) - ramp(t, start + (k + 0.5) * period);
        end
        return LOAD * total;
    endfunction

    // -----------------------------------------------------------------------
    // Macro
    // -----------------------------------------------------------------------
    real  vdd_die, vss_die, vddh_die, i_vdd, i_vddh;
    logic clk = 0, en = 1, trim_mode = 0;
    logic uv0, uv1, uv2, uv3, ov;

    cuadecap_model #(.STEP(STEP)) macro (
        .VDD(vdd_die), .VSS(vss_die), .VDDH(vddh_die), .I_VDD(i_vdd), .I_VDDH(i_vddh),
        .CLK(clk), .EN(en), .TRIM_MODE(trim_mode), .VREF_TRIM(0.0),
        .TRIM0_0(1'b0), .TRIM0_1(1'b0), .TRIM0_2(1'b0), .TRIM0_3(1'b1),
        .TRIM1_0(1'b0), .TRIM1_1(1'b0), .TRIM1_2(1'b0), .TRIM1_3(1'b1),
        .TRIM2_0(1'b0), .TRIM2_1(1'b0), .TRIM2_2(1'b0), .TRIM2_3(1'b1),
        .TRIM3_0(1'b0), .TRIM3_1(1'b0), .TRIM3_2(1'b0), .TRIM3_3(1'b1),
        .UV0(uv0), .UV1(uv1), .UV2(uv2), .UV3(uv3), .OV(ov));

    // 2 GHz clock through the die's input buffer, first rising edge at
    // 0.25 ns as in the transistor benches
    initial begin
        #1;
        #((0.25e-9 + pin_delay) * 1e12 - 1);
        forever begin
            clk = 1;
            #250;
            clk = 0;
            #250;
        end
    end

    // -----------------------------------------------------------------------
    // Networks
    // -----------------------------------------------------------------------
    // Active: VDD, VDDH and the shared VSS return each through 2 nH and
    // 0.1 ohm. The VSS pad node has no capacitance, so its voltage follows
    // from the two loops: 3 VSS = VDD board - VDD die + VDDH board - VDDH die,
    // each die value taken against VSS.
    // Passive: one loop of twice the rail with the passive decap.
    real i_rail, i_high, core, high_side;      // active
    real i_passive, passive;                    // passive
    real c_active, c_high, c_passive;
    real now, load, next_record;

    task automatic settle(input real current);
        i_rail = current;
        i_high = 0.0;
        core = vdd - 2.0 * R_RAIL * current;
        high_side = vddh - R_RAIL * current;
        vss_die = R_RAIL * current;
        vdd_die = vss_die + core;
        vddh_die = vss_die + high_side;
        i_passive = current;
        passive = core;
    endtask

    task automatic run();
        c_active = (OTHER_UNITS + ACTIVE_UNITS) * cap_unit;
        c_high = HIGH_UNITS * cap_unit;
        c_passive = (OTHER_UNITS + PASSIVE_UNITS) * cap_unit;
        if (kind == STEP_LOAD || kind == RELEASE) window = 30e-9;
        else if (kind == RESONANCE) window = 400e-9;
        else window = 2000e-9;
        start = 4e-9 + step_offset;
        settle(kind == RELEASE ? LOAD : 0.0);
        table_file = $fopen(table_path, "w");
        if (table_file == 0) $fatal(1, "cuadecap_bench: cannot write %s", table_path);
        $fwrite(table_file, "time active passive step gn0 gn1 gn2 gn3 ov vddh ct0 ct1 ct2 ct3 ph0 ph1 ph2 ph3\n");
        macro.start_armed();
        next_record = 0.0;
        forever begin
            #(STEP * 1e12);
            now = $realtime * 1e-12;
            load = load_current(now);
            advance();
            if (now >= next_record) begin
                record();
                next_record += record_step;
            end
            if (now >= start + window) begin
                $fclose(table_file);
                $finish;
            end
        end
    endtask

    // one time step, semi-implicit: currents from the present voltages,
    // then the voltages from the new currents
    task automatic advance();
        real pad;
        pad = (vdd - core + vddh - high_side) / 3.0;
        i_rail += STEP * (vdd - R_RAIL * i_rail - pad - core) / L_RAIL;
        i_high += STEP * (vddh - R_RAIL * i_high - pad - high_side) / L_RAIL;
        core += STEP * (i_rail - load - i_vdd) / c_active;
        high_side += STEP * (i_high - i_vddh) / c_high;
        vss_die = (vdd - core + vddh - high_side) / 3.0;
        vdd_die = vss_die + core;
        vddh_die = vss_die + high_side;

        i_passive += STEP * (vdd - 2.0 * R_RAIL * i_passive - passive) / (2.0 * L_RAIL);
        passive += STEP * (i_passive - load) / c_passive;
    endtask

    // the droop bench's table: rails, load as a share of the step, and the
    // macro's gates, top plates and phases against VSS
    task automatic record();
        $fwrite(table_file, "%.6e %.7e %.7e %.4f", now, core, passive, load / LOAD);
        for (int k = 0; k < 4; k++) $fwrite(table_file, " %.5e", macro.gate[k]);
        $fwrite(table_file, " %.5e %.6e", ov ? core : 0.0, high_side);
        for (int k = 0; k < 4; k++) $fwrite(table_file, " %.6e", macro.top[k]);
        for (int k = 0; k < 4; k++) $fwrite(table_file, " %.4e", macro.phase[k] ? core : 0.0);
        $fwrite(table_file, "\n");
    endtask

endmodule

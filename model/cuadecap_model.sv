// ---------------------------------------------------------------------------
// cuadecap_model.sv    real-number model of the active decoupling macro
// ---------------------------------------------------------------------------
`timescale 1ps / 1fs

module cuadecap_model #(
    parameter real STEP = 1e-12
) (
    input  real  VDD,
    input  real  VSS,
    input  real  VDDH,
    output real  I_VDD,
    output real  I_VDDH,
    input  logic CLK,
    input  logic EN,
    input  logic TRIM_MODE,
    input  real  VREF_TRIM,
    input  logic TRIM0_0, TRIM0_1, TRIM0_2, TRIM0_3,
    input  logic TRIM1_0, TRIM1_1, TRIM1_2, TRIM1_3,
    input  logic TRIM2_0, TRIM2_1, TRIM2_2, TRIM2_3,
    input  logic TRIM3_0, TRIM3_1, TRIM3_2, TRIM3_3,
    output logic UV0, UV1, UV2, UV3,
    output logic OV
);

    // -----------------------------------------------------------------------
    // Parameters from the block simulations
    // -----------------------------------------------------------------------
    // phase generator
    real phase_delay;          // CLK at VDD/2 to PH at VDD/2, nominal rail
    real phase_delay_low;      // the same with the rail 0.1 V lower
    real phase_rail;           // rail of phase_delay
    real clock_loss;           // last CLK edge to disarm

    // divider
    real uv_ratio;             // FAST_UV over the rail, settled
    real ref_ratio;            // REF over the rail, settled
    real ov_ratio;             // FAST_OV over the rail, settled
    real lead_gain;            // FAST_UV lead, volts per volt/second of rail
    real lead_tau;
    real ref_direct;           // share of a rail change on REF at once
    real filter_tau;

    // comparators
    real preamp_tau;
    real threshold [4];        // FAST_UV - REF at the trip, code 8
    real trim_step;            // threshold change a code, at the inputs
    real overdrive0 [], overdrive1 [], overdrive2 [], overdrive3 [];
    real decision_rail;        // rail of the decision tables
    real decision_rail_slope;  // decision slowing a volt of rail lost
    real decision0 [], decision1 [], decision2 [], decision3 [];
    real clamp_threshold;      // FAST_OV - REF at the trip

    // level shifter and gate driver
    real gn_rise;              // switch gate ramp, VSS to VDDH
    real gn_fall;
    real release_delay;        // sampling edge to GN at VDDH/2, falling
    real recharge_lag;         // GN below VDD + 0.5 V to GP on
    real clamp_delay;          // sampling edge to clamp gate on

    // slice
    real slice_cap;
    real slice_gate [];        // switch current table axes, against VSS
    real slice_top [];
    real slice_rail [];
    real slice_current [];     // [rail][gate][top]
    real recharge_drop [];     // recharge current against VDDH - CT
    real recharge_current [];

    // clamp
    real clamp_rail [];
    real clamp_current [];

    // -----------------------------------------------------------------------
    // Parameter file
    // -----------------------------------------------------------------------
    // One name a record, then a count and that many numbers. Lines that
    // start with # are comments.
    task automatic read_list(input integer file, output real values []);
        integer count, status;
        real value;
        status = $fscanf(file, "%d", count);
        if (status != 1 || count < 1)
            $fatal(1, "cuadecap_model: a record of the parameter file has no count");
        values = new[count];
        for (int i = 0; i < count; i++) begin
            status = $fscanf(file, "%f", value);
            if (status != 1)
                $fatal(1, "cuadecap_model: a record of the parameter file is short");
            values[i] = value;
        end
    endtask

    function automatic real scalar(input real values [], input string name);
        if (values.size() != 1)
            $fatal(1, "cuadecap_model: %s holds %0d numbers, not one", name, values.size());
        return values[0];
    endfunction

    task automatic load(input string path);
        integer file, status;
        string name, rest;
        real values [];
        int seen;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cuadecap_model: no parameter file %s", path);
        seen = 0;
        forever begin
            status = $fscanf(file, "%s", name);
            if (status != 1) break;
            if (name[0] == "#") begin
                status = $fgets(rest, file);
                continue;
            end
            read_list(file, values);
            seen++;
            if (name == "phase_delay")       phase_delay = scalar(values, name);
            else if (name == "phase_delay_low")   phase_delay_low = scalar(values, name);
            else if (name == "phase_rail")        phase_rail = scalar(values, name);
            else if (name == "clock_loss")        clock_loss = scalar(values, name);
            else if (name == "uv_ratio")          uv_ratio = scalar(values, name);
            else if (name == "ref_ratio")         ref_ratio = scalar(values, name);
            else if (name == "ov_ratio")          ov_ratio = scalar(values, name);
            else if (name == "lead_gain")         lead_gain = scalar(values, name);
            else if (name == "lead_tau")          lead_tau = scalar(values, name);
            else if (name == "ref_direct")        ref_direct = scalar(values, name);
            else if (name == "filter_tau")        filter_tau = scalar(values, name);
            else if (name == "preamp_tau")        preamp_tau = scalar(values, name);
            else if (name == "threshold0")        threshold[0] = scalar(values, name);
            else if (name == "threshold1")        threshold[1] = scalar(values, name);
            else if (name == "threshold2")        threshold[2] = scalar(values, name);
            else if (name == "threshold3")        threshold[3] = scalar(values, name);
            else if (name == "trim_step")         trim_step = scalar(values, name);
            else if (name == "overdrive0")        overdrive0 = values;
            else if (name == "overdrive1")        overdrive1 = values;
            else if (name == "overdrive2")        overdrive2 = values;
            else if (name == "overdrive3")        overdrive3 = values;
            else if (name == "decision0")         decision0 = values;
            else if (name == "decision1")         decision1 = values;
            else if (name == "decision2")         decision2 = values;
            else if (name == "decision3")         decision3 = values;
            else if (name == "decision_rail")     decision_rail = scalar(values, name);
            else if (name == "decision_rail_slope") decision_rail_slope = scalar(values, name);
            else if (name == "clamp_threshold")   clamp_threshold = scalar(values, name);
            else if (name == "gn_rise")           gn_rise = scalar(values, name);
            else if (name == "gn_fall")           gn_fall = scalar(values, name);
            else if (name == "release_delay")     release_delay = scalar(values, name);
            else if (name == "recharge_lag")      recharge_lag = scalar(values, name);
            else if (name == "clamp_delay")       clamp_delay = scalar(values, name);
            else if (name == "slice_cap")         slice_cap = scalar(values, name);
            else if (name == "slice_gate")        slice_gate = values;
            else if (name == "slice_top")         slice_top = values;
            else if (name == "slice_rail")        slice_rail = values;
            else if (name == "slice_current")     slice_current = values;
            else if (name == "recharge_drop")     recharge_drop = values;
            else if (name == "recharge_current")  recharge_current = values;
            else if (name == "clamp_rail")        clamp_rail = values;
            else if (name == "clamp_current")     clamp_current = values;
            else seen--;
        end
        $fclose(file);
        if (seen != 42)
            $fatal(1, "cuadecap_model: %s gives %0d of the 42 macro parameters", path, seen);
        if (slice_current.size() != slice_gate.size() * slice_top.size() * slice_rail.size())
            $fatal(1, "cuadecap_model: the slice table does not match its axes");
        if (decision0.size() != overdrive0.size() || decision1.size() != overdrive1.size()
            || decision2.size() != overdrive2.size() || decision3.size() != overdrive3.size()
            || overdrive0.size() < 2)
            $fatal(1, "cuadecap_model: a decision table does not match its overdrives");
        if (recharge_current.size() != recharge_drop.size() || clamp_current.size() != clamp_rail.size())
            $fatal(1, "cuadecap_model: a current table does not match its axis");
    endtask

    // -----------------------------------------------------------------------
    // Tables
    // -----------------------------------------------------------------------
    // Position of x on a rising axis as the index of its interval plus the
    // fraction of the way across it, clamped to the ends.
    function automatic real position(input real axis [], input real x);
        int low, high, middle;
        low = 0;
        high = axis.size() - 1;
        if (x <= axis[0]) return 0.0;
        if (x >= axis[high]) return high;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (axis[middle] <= x) low = middle;
            else high = middle;
        end
        return low + (x - axis[low]) / (axis[low + 1] - axis[low]);
    endfunction

    // interval index of a position, the last interval for the far end
    function automatic int segment(input real at, input int size);
        int i;
        i = $rtoi($floor(at));
        return i > size - 2 ? size - 2 : i;
    endfunction

    function automatic real lookup(input real axis [], input real values [], input real x);
        real at;
        int i;
        at = position(axis, x);
        i = segment(at, axis.size());
        return values[i] + (at - i) * (values[i + 1] - values[i]);
    endfunction

    // switch current from CT into VDD, trilinear in rail, gate and top plate
    // The slice table's axes are uniform, so a point's cell is found by
    // division. Below gate_off the switch carries under 1 nA anywhere in
    // the table, so the lookup is skipped while the gate is low.
    real gate_first, gate_step, top_first, top_step, rail_first, rail_step, gate_off;

    function automatic real uniform_step(input real axis [], input string name);
        real step;
        step = (axis[axis.size() - 1] - axis[0]) / (axis.size() - 1);
        foreach (axis[i])
            if (i > 0 && (axis[i] - axis[i - 1] - step > 1e-6 * step || axis[i] - axis[i - 1] - step < -1e-6 * step))
                $fatal(1, "cuadecap_model: the axis %s is not uniform", name);
        return step;
    endfunction

    task automatic prepare_slice();
        real largest;
        gate_first = slice_gate[0];
        gate_step = uniform_step(slice_gate, "slice_gate");
        top_first = slice_top[0];
        top_step = uniform_step(slice_top, "slice_top");
        rail_first = slice_rail[0];
        rail_step = uniform_step(slice_rail, "slice_rail");
        gate_off = gate_first;
        for (int g = 0; g < slice_gate.size(); g++) begin
            largest = 0.0;
            for (int r = 0; r < slice_rail.size(); r++)
                for (int t = 0; t < slice_top.size(); t++)
                    if (slice_current[(r * slice_gate.size() + g) * slice_top.size() + t] > largest)
                        largest = slice_current[(r * slice_gate.size() + g) * slice_top.size() + t];
            if (largest > 1e-9) break;
            gate_off = slice_gate[g];
        end
    endtask

    function automatic real grid(input real x, input real first, input real step, input int size);
        real at;
        at = (x - first) / step;
        if (at < 0.0) return 0.0;
        if (at > size - 1) return size - 1;
        return at;
    endfunction

    function automatic real switch_current(input real rail, input real gate, input real top);
        real at_rail, at_gate, at_top, fr, fg, ft, sum;
        int r, g, t, count_gate, count_top;
        if (gate <= gate_off) return 0.0;
        count_gate = slice_gate.size();
        count_top = slice_top.size();
        at_rail = grid(rail, rail_first, rail_step, slice_rail.size());
        at_gate = grid(gate, gate_first, gate_step, count_gate);
        at_top = grid(top, top_first, top_step, count_top);
        r = segment(at_rail, slice_rail.size());
        g = segment(at_gate, count_gate);
        t = segment(at_top, count_top);
        fr = at_rail - r;
        fg = at_gate - g;
        ft = at_top - t;
        sum = 0.0;
        for (int dr = 0; dr < 2; dr++)
            for (int dg = 0; dg < 2; dg++)
                for (int dt = 0; dt < 2; dt++)
                    sum += (dr != 0 ? fr : 1.0 - fr) * (dg != 0 ? fg : 1.0 - fg) * (dt != 0 ? ft : 1.0 - ft)
                         * slice_current[((r + dr) * count_gate + g + dg) * count_top + t + dt];
        return sum;
    endfunction

    // Decision delay against overdrive, linear in the logarithm of the
    // overdrive as a latch regenerates, carried on below the smallest
    // overdrive of the table along the slope of the whole table, and held
    // above the largest.
    function automatic real decision_delay(input real overdrive [], input real delays [], input real excess);
        real logs [];
        real floor_excess, slope;
        int last;
        logs = new[overdrive.size()];
        foreach (overdrive[i]) logs[i] = $ln(overdrive[i]);
        floor_excess = excess > 1e-6 ? excess : 1e-6;
        last = overdrive.size() - 1;
        if (floor_excess < overdrive[0]) begin
            slope = (delays[last] - delays[0]) / (logs[last] - logs[0]);
            return delays[0] + slope * ($ln(floor_excess) - logs[0]);
        end
        return lookup(logs, delays, $ln(floor_excess));
    endfunction

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------
    real rail, high;           // VDD and VDDH against VSS
    real rail_last;
    real lead, filtered, reference, fast_uv, fast_ov;
    real preamp_uv, preamp_ov;
    real top [4];              // slice top plates against VSS
    real gate [4];             // switch gates against VSS
    real gate_target [4];      // 1 rising or high, 0 falling or low
    real gate_start [4];       // time the present gate ramp starts
    real recharge_from [4];    // time the recharge gate may open
    real switch_now [4], recharge_now [4];
    real clamp_on_at, clamp_off_at;
    logic clamp_gate;
    logic [3:0] state;         // phase counter
    real        due [4];       // steps waiting for their phase delay
    logic [3:0] queued [4];
    int         head, tail;
    logic [3:0] count;         // phase flop outputs
    logic [3:0] phase;
    logic [3:0] over;
    logic armed, clock_ok, done;
    real last_clock;
    logic loaded = 0;
    logic trace;               // +cuadecap_trace prints every decision

    // -----------------------------------------------------------------------
    // Start
    // -----------------------------------------------------------------------
    initial begin : start
        string path;
        if (!$value$plusargs("cuadecap_params=%s", path))
            $fatal(1, "cuadecap_model: give the parameter file as +cuadecap_params=FILE");
        load(path);
        prepare_slice();
        trace = $test$plusargs("cuadecap_trace");
        state = 4'b0000;
        count = 4'b0000;
        head = 0;
        tail = 0;
        over = 4'b0000;
        clamp_gate = 0;
        clamp_on_at = -1.0;
        clamp_off_at = -1.0;
        done = 0;
        clock_ok = 0;
        last_clock = -1.0;
        {UV3, UV2, UV1, UV0} = 4'b0000;
        OV = 0;
        I_VDD = 0.0;
        I_VDDH = 0.0;
        loaded = 1;
    end

    // continuous state from the rails as they stand at the first step
    logic settled = 0;

    task automatic settle();
        rail = VDD - VSS;
        high = VDDH - VSS;
        rail_last = rail;
        lead = 0.0;
        filtered = ref_ratio * rail;
        reference = filtered;
        fast_uv = uv_ratio * rail;
        fast_ov = ov_ratio * rail;
        preamp_uv = fast_uv - reference;
        preamp_ov = fast_ov - reference;
        for (int k = 0; k < 4; k++) begin
            top[k] = high;
            gate[k] = 0.0;
            gate_target[k] = 0.0;
            gate_start[k] = -1.0;
            recharge_from[k] = -1.0;
        end
        settled = 1;
    endtask

    // Armed start: the state that the transistor benches set with .ic, the
    // counter at PH2 and PH3 high, settling done and the clock present.
    task automatic start_armed();
        wait (loaded);
        state = 4'b1100;
        count = 4'b1100;
        done = 1;
        clock_ok = 1;
        last_clock = $realtime * 1e-12;
    endtask

    // -----------------------------------------------------------------------
    // Phase generator
    // -----------------------------------------------------------------------
    // Stages 0 and 1 form a two-bit Johnson counter on the rising CLK edges,
    // stages 2 and 3 delay stage 1, and each flop's output leaves a phase
    // delay after the edge, which grows as the rail droops. The phases are
    // held low while the macro is neither armed nor in trim mode.
    function automatic real clock_delay();
        return phase_delay + (phase_rail - rail) / 0.1 * (phase_delay_low - phase_delay);
    endfunction

    logic counting, hold;
    assign counting = (EN || TRIM_MODE) && clock_ok;
    assign hold = !(armed || TRIM_MODE);
    assign phase = hold ? 4'b0000 : count;

    // The counter steps at the edge and its outputs follow a phase delay
    // later, which can exceed a CLK cycle at the slow corner. Each step
    // waits in a short queue until its delay has passed, and the continuous
    // part below moves it to the flop outputs.

    always @(posedge CLK) begin : phases
        last_clock = $realtime * 1e-12;
        clock_ok = 1;
        if (counting) begin
            state = {state[2], state[1], state[0], ~state[1]};
            due[tail] = last_clock + clock_delay();
            queued[tail] = state;
            tail = (tail + 1) % 4;
        end
    end

    // clock-loss detector
    always #(STEP * 1e12 * 100) begin
        if (clock_ok && last_clock >= 0.0 && $realtime * 1e-12 - last_clock > clock_loss) begin
            clock_ok = 0;
            state = 4'b0000;
            count = 4'b0000;
            head = tail;
        end
    end

    // Arming. The macro's settling counter waits 72 cycles of stage 0 after
    // EN; the model arms on the first one, and the start-up time is a
    // figure of the transistor start-up bench.
    always @(posedge count[0]) begin
        if (EN && !TRIM_MODE && clock_ok) done = 1;
    end

    always_comb begin
        armed = done && EN && !TRIM_MODE && clock_ok;
    end

    always @(negedge armed) begin
        if (!EN || TRIM_MODE || !clock_ok) done = 0;
    end

    // -----------------------------------------------------------------------
    // Comparators
    // -----------------------------------------------------------------------
    function automatic int code(input int k);
        case (k)
            0: return int'({TRIM0_3, TRIM0_2, TRIM0_1, TRIM0_0});
            1: return int'({TRIM1_3, TRIM1_2, TRIM1_1, TRIM1_0});
            2: return int'({TRIM2_3, TRIM2_2, TRIM2_1, TRIM2_0});
            default: return int'({TRIM3_3, TRIM3_2, TRIM3_1, TRIM3_0});
        endcase
    endfunction

    // decision delay at the overdrive and the rail of the moment
    function automatic real delay_of(input int k, input real excess);
        return decision_delay_of(k, excess) + decision_rail_slope * (decision_rail - rail);
    endfunction

    function automatic real decision_delay_of(input int k, input real excess);
        case (k)
            0: return decision_delay(overdrive0, decision0, excess);
            1: return decision_delay(overdrive1, decision1, excess);
            2: return decision_delay(overdrive2, decision2, excess);
            default: return decision_delay(overdrive3, decision3, excess);
        endcase
    endfunction

    // A higher code trips deeper, so it lowers the threshold at the inputs.
    task automatic sample(input int k);
        real now, trip, excess;
        logic flag;
        // Phases that stand high at an armed start come from no sampling
        // edge: their comparators start precharged.
        if (!settled) return;
        now = $realtime * 1e-12;
        trip = threshold[k] - (code(k) - 8) * trim_step;
        excess = trip - preamp_uv;
        flag = excess > 0.0;
        case (k)
            0: UV0 = flag;
            1: UV1 = flag;
            2: UV2 = flag;
            3: UV3 = flag;
        endcase
        over[k] = preamp_ov > clamp_threshold;
        if (trace)
            $display("decision %0d at %.4f ns: overdrive %.3f mV, input %.3f mV, rail %.4f V, %s",
                     k, now * 1e9, excess * 1e3, (fast_uv - reference) * 1e3, rail,
                     flag ? "undershoot" : "quiet");

        // The level shifter holds its state between decisions, so only a
        // change of decision moves the switch gate.
        if (armed && flag && gate_target[k] == 0.0) begin
            gate_target[k] = 1.0;
            gate_start[k] = now + delay_of(k, excess) - 0.5 * gn_rise;
        end else if (gate_target[k] == 1.0 && (!flag || !armed)) begin
            gate_target[k] = 0.0;
            gate_start[k] = now + release_delay - 0.5 * gn_fall;
        end

        // the clamp gate follows the OR of the four decisions, a clamp
        // delay after the edge that changes it
        if (armed && over != 4'b0000) begin
            clamp_off_at = -1.0;
            if (!clamp_gate && clamp_on_at < 0.0) clamp_on_at = now + clamp_delay;
        end else begin
            clamp_on_at = -1.0;
            if (clamp_gate && clamp_off_at < 0.0) clamp_off_at = now + clamp_delay;
        end
    endtask

    always @(posedge phase[0]) sample(0);
    always @(posedge phase[1]) sample(1);
    always @(posedge phase[2]) sample(2);
    always @(posedge phase[3]) sample(3);

    // disarmed: latches cleared, switches open, clamp off
    always @(negedge armed) begin
        {UV3, UV2, UV1, UV0} = 4'b0000;
        over = 4'b0000;
        clamp_gate = 0;
        clamp_on_at = -1.0;
        clamp_off_at = -1.0;
        for (int k = 0; k < 4; k++)
            if (gate_target[k] == 1.0) begin
                gate_target[k] = 0.0;
                gate_start[k] = $realtime * 1e-12;
            end
    end

    // -----------------------------------------------------------------------
    // Continuous part
    // -----------------------------------------------------------------------
    always #(STEP * 1e12) begin : analog
        real now, slope, drive, total, recharge_total, clamp;
        if (loaded && !settled) settle();
        if (settled) begin
            now = $realtime * 1e-12;
            while (head != tail && now >= due[head]) begin
                count = queued[head];
                head = (head + 1) % 4;
            end
            rail = VDD - VSS;
            high = VDDH - VSS;
            slope = (rail - rail_last) / STEP;
            rail_last = rail;

            // divider taps, lead and reference filter
            // While disarmed and out of trim mode the filter resistor is
            // bypassed, so REF follows its tap.
            lead += STEP * (lead_gain * slope - lead) / lead_tau;
            fast_uv = uv_ratio * rail + lead;
            fast_ov = ov_ratio * rail;
            if (TRIM_MODE) begin
                filtered = VREF_TRIM - VSS;
                reference = filtered;
            end else if (!armed) begin
                filtered = ref_ratio * rail;
                reference = filtered;
            end else begin
                filtered += STEP * (ref_ratio * rail - filtered) / filter_tau;
                reference = ref_direct * ref_ratio * rail + (1.0 - ref_direct) * filtered;
            end

            // preamplifiers, one output time constant
            preamp_uv += STEP * (fast_uv - reference - preamp_uv) / preamp_tau;
            preamp_ov += STEP * (fast_ov - reference - preamp_ov) / preamp_tau;

            // switch gates, straight ramps between VSS and VDDH
            total = 0.0;
            recharge_total = 0.0;
            for (int k = 0; k < 4; k++) begin
                if (gate_start[k] >= 0.0 && now >= gate_start[k]) begin
                    if (gate_target[k] == 1.0)
                        gate[k] = gate[k] + high * STEP / gn_rise;
                    else
                        gate[k] = gate[k] - high * STEP / gn_fall;
                end
                if (gate[k] > high) gate[k] = high;
                if (gate[k] < 0.0) gate[k] = 0.0;

                // GP opens once GN has fallen past VDD + 0.5 V, and closes
                // as soon as the gate starts to rise.
                if (gate_target[k] == 0.0 && gate[k] < rail + 0.5 && recharge_from[k] < 0.0)
                    recharge_from[k] = now + recharge_lag;
                if (gate_target[k] == 1.0 && gate_start[k] >= 0.0 && now >= gate_start[k])
                    recharge_from[k] = -1.0;

                switch_now[k] = switch_current(rail, gate[k], top[k]);
                recharge_now[k] = (recharge_from[k] >= 0.0 && now >= recharge_from[k])
                    ? lookup(recharge_drop, recharge_current, high - top[k]) : 0.0;
                top[k] += STEP * (recharge_now[k] - switch_now[k]) / slice_cap;
                total += switch_now[k];
                recharge_total += recharge_now[k];
            end

            // clamp
            if (clamp_on_at >= 0.0 && now >= clamp_on_at) begin
                clamp_gate = 1;
                clamp_on_at = -1.0;
            end
            if (clamp_off_at >= 0.0 && now >= clamp_off_at) begin
                clamp_gate = 0;
                clamp_off_at = -1.0;
            end
            OV = clamp_gate;
            clamp = clamp_gate ? lookup(clamp_rail, clamp_current, rail) : 0.0;

            I_VDD = clamp - total;
            I_VDDH = recharge_total;
        end
    end

endmodule

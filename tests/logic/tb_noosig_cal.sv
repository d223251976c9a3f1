// Self-checking testbench of noosig_cal around a sign model of the rectifier and the comparator

module tb_noosig_cal;

    // Schedule in clock edges after reset release
    localparam int RectTrial  = 64;
    localparam int CompTrial  = 32;
    localparam int Blank      = 128;
    localparam int RectStart  = 3;
    localparam int CompStart  = RectStart + 6 * RectTrial;
    localparam int BlankStart = CompStart + 6 * CompTrial;
    localparam int ReadyEdge  = BlankStart + Blank;
    localparam int RunEdges   = ReadyEdge + 40;

    // Sign disturbances within each trial
    localparam int Settled    = 0;
    localparam int SettleLate = 1;
    localparam int LateGlitch = 2;

    localparam real ThresholdMv = 38.2;

    logic       clk = 1'b0;
    logic       clk_run = 1'b1;
    logic       rst_n = 1'b1;
    logic       rect_sign;
    logic       comp_sign;
    logic [5:0] rect_code;
    logic       rect_half;
    logic       rect_cal;
    logic [5:0] comp_code;
    logic       comp_half;
    logic       comp_cal;
    logic       los;
    logic       ready;
    logic       cal_fault;

    noosig_cal dut (.*);

    always #500 if (clk_run) clk = ~clk;

    int edges;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) edges <= 0;
        else edges <= edges + 1;

    // Block model
    real rect_offset;
    real comp_offset;
    real rect_step;
    real comp_step;
    real level_mv;
    int  rect_mode;
    int  comp_mode;

    function automatic real dac_mv(logic [5:0] code, logic half, real step);
        return (real'(code) - 31.5) * step - (half ? step / 2.0 : 0.0);
    endfunction

    // The model's sign is inverted early in the trial (slow settling) or in its last two cycles.
    // With two synchroniser flops the decision must use the sign three cycles before the trial's end.
    function automatic logic disturbed(int mode, int now, int first, int length);
        int cycle;
        if (now < first || now >= first + 6 * length) return 1'b0;
        cycle = (now - first) % length;
        case (mode)
            SettleLate: return cycle < length - 3;
            LateGlitch: return cycle >= length - 2;
            default:    return 1'b0;
        endcase
    endfunction

    function automatic logic idle_noise(int now);
        logic [31:0] hash;
        hash = now * 32'h9e3779b1;
        return hash[17] ^ hash[29];
    endfunction

    real rect_input;
    real comp_input;

    always @* begin
        rect_input = rect_offset + dac_mv(rect_code, rect_half, rect_step);
        comp_input = comp_offset + dac_mv(comp_code, comp_half, comp_step);
        if (!comp_cal) comp_input = comp_input + level_mv - ThresholdMv;
    end

    assign rect_sign = rect_cal ? (rect_input > 0.0) ^ disturbed(rect_mode, edges, RectStart, RectTrial)
                                : idle_noise(edges);
    assign comp_sign = (comp_input > 0.0) ^ (comp_cal && disturbed(comp_mode, edges, CompStart, CompTrial));

    // Reference search
    logic [5:0] rect_trial [6];
    logic [5:0] comp_trial [6];
    logic [5:0] rect_final;
    logic [5:0] comp_final;

    function automatic logic [5:0] search(real offset, real step, int trial);
        logic [5:0] code = 6'd0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            code[bit_index] = 1'b1;
            if (5 - bit_index == trial) return code;
            if (offset + dac_mv(code, 1'b1, step) > 0.0) code[bit_index] = 1'b0;
        end
        return code;
    endfunction

    // Failure log, one line for each check that fails in a case
    int    failures = 0;
    string case_name;
    bit    reported [string];

    task automatic fail(string check, string detail);
        if (reported.exists(check)) return;
        reported[check] = 1'b1;
        failures++;
        $display("FAIL %s, %s: %s", case_name, check, detail);
    endtask

    task automatic expect_bit(string check, logic got, logic want);
        if (got !== want)
            fail(check, $sformatf("%b after edge %0d, expected %b", got, edges, want));
    endtask

    task automatic expect_code(string check, logic [5:0] got, logic [5:0] want);
        if (got !== want)
            fail(check, $sformatf("%0d after edge %0d, expected %0d", got, edges, want));
    endtask

    function automatic logic at_end(logic [5:0] code);
        return code == 6'd0 || code == 6'd63;
    endfunction

    task automatic check_reset_values(string check);
        expect_code({check, " rect_code"}, rect_code, 6'd32);
        expect_code({check, " comp_code"}, comp_code, 6'd32);
        expect_bit({check, " rect_half"}, rect_half, 1'b0);
        expect_bit({check, " rect_cal"}, rect_cal, 1'b0);
        expect_bit({check, " comp_half"}, comp_half, 1'b0);
        expect_bit({check, " comp_cal"}, comp_cal, 1'b0);
        expect_bit({check, " ready"}, ready, 1'b0);
        expect_bit({check, " cal_fault"}, cal_fault, 1'b0);
        expect_bit({check, " los"}, los, 1'b1);
    endtask

    // Expected outputs after each edge
    task automatic check_schedule();
        logic       in_rect;
        logic       in_comp;
        logic       want_ready;
        logic       want_fault;
        logic [5:0] want_rect;
        logic [5:0] want_comp;

        in_rect    = edges >= RectStart && edges < CompStart;
        in_comp    = edges >= CompStart && edges < BlankStart;
        want_ready = edges >= ReadyEdge;

        if (edges < RectStart) want_rect = 6'd32;
        else if (in_rect) want_rect = rect_trial[(edges - RectStart) / RectTrial];
        else want_rect = rect_final;

        if (edges < CompStart) want_comp = 6'd32;
        else if (in_comp) want_comp = comp_trial[(edges - CompStart) / CompTrial];
        else want_comp = comp_final;

        expect_bit("rect_cal", rect_cal, in_rect);
        expect_bit("rect_half", rect_half, in_rect);
        expect_code("rect_code", rect_code, want_rect);
        expect_bit("comp_cal", comp_cal, in_comp);
        expect_bit("comp_half", comp_half, in_comp);
        expect_code("comp_code", comp_code, want_comp);
        expect_bit("ready", ready, want_ready);
        want_fault = (edges >= CompStart && at_end(rect_final))
                  || (edges >= BlankStart && at_end(comp_final));
        expect_bit("cal_fault", cal_fault, want_fault);
        expect_bit("los", los, !(want_ready && !want_fault && comp_input > 0.0));
    endtask

    // Final code against the offset alone
    task automatic check_residual(string block, real offset, real step, logic [5:0] code);
        real residual;
        residual = offset + dac_mv(code, 1'b0, step);
        if (offset > 32.0 * step) begin
            if (code != 6'd0)
                fail({block, " range"}, $sformatf("offset %.3f mV beyond range, code %0d, expected 0", offset, code));
        end else if (offset <= -32.0 * step) begin
            if (code != 6'd63)
                fail({block, " range"}, $sformatf("offset %.3f mV beyond range, code %0d, expected 63", offset, code));
        end else if (residual > step / 2.0 + 1e-9 || residual < -step / 2.0 - 1e-9) begin
            fail({block, " residual"}, $sformatf("code %0d leaves %.4f mV, step %.3f mV", code, residual, step));
        end
    endtask

    // LOS follows the comparator with the clock stopped
    real los_steps [6] = '{3.0, -3.0, 0.3, -0.3, 8.0, -8.0};

    task automatic check_los_unclocked();
        real  residual;
        int   frozen;
        logic faulted;

        @(negedge clk);
        clk_run = 1'b0;
        #600;
        frozen = edges;
        residual = comp_offset + dac_mv(comp_code, comp_half, comp_step);
        faulted = at_end(rect_final) || at_end(comp_final);

        foreach (los_steps[i]) begin
            level_mv = ThresholdMv - residual + los_steps[i];
            #10;
            expect_bit("unclocked los model", los, faulted || !(los_steps[i] > 0.0));
            expect_bit("unclocked los comp_sign", los, faulted || !comp_sign);
            #2000;
        end

        if (edges != frozen) fail("clock stop", "edges counted while the clock was stopped");
        clk_run = 1'b1;
    endtask

    // Release of RST_N after the last falling edge of the reset, in ns. The synchroniser must
    // give the same schedule when the release lands just before or just after a rising edge.
    real release_delay = 200.0;

    // One calibration from reset. A nonzero abort_at returns at that edge with the logic
    // still running, so that the next case resets it in the middle of the sequence.
    task automatic run_case(string name, real rect_mv, real comp_mv, real rect_lsb, real comp_lsb,
                            int rect_disturb, int comp_disturb, bit short_reset, int abort_at);
        int rect_rise;
        int rect_fall;
        int comp_rise;
        int comp_fall;
        int ready_rise;
        logic last_rect_cal;
        logic last_comp_cal;
        logic last_ready;

        case_name = name;
        reported.delete();

        rect_offset = rect_mv;
        comp_offset = comp_mv;
        rect_step   = rect_lsb;
        comp_step   = comp_lsb;
        rect_mode   = rect_disturb;
        comp_mode   = comp_disturb;
        level_mv    = ThresholdMv + 5.0;

        for (int trial = 0; trial < 6; trial++) begin
            rect_trial[trial] = search(rect_mv, rect_lsb, trial);
            comp_trial[trial] = search(comp_mv, comp_lsb, trial);
        end
        rect_final = search(rect_mv, rect_lsb, 6);
        comp_final = search(comp_mv, comp_lsb, 6);

        // reset between clock edges
        @(negedge clk);
        #100;
        rst_n = 1'b0;
        #1;
        check_reset_values("reset");
        if (short_reset) begin
            #199;
        end else begin
            repeat (3) @(negedge clk);
            check_reset_values("reset held");
            #(release_delay);
        end
        rst_n = 1'b1;

        rect_rise = -1;
        rect_fall = -1;
        comp_rise = -1;
        comp_fall = -1;
        ready_rise = -1;
        last_rect_cal = rect_cal;
        last_comp_cal = comp_cal;
        last_ready = ready;

        // clocked run
        while (edges < RunEdges) begin
            @(negedge clk);
            check_schedule();

            if (rect_cal && !last_rect_cal) rect_rise = edges;
            if (!rect_cal && last_rect_cal) rect_fall = edges;
            if (comp_cal && !last_comp_cal) comp_rise = edges;
            if (!comp_cal && last_comp_cal) comp_fall = edges;
            if (ready && !last_ready) ready_rise = edges;
            last_rect_cal = rect_cal;
            last_comp_cal = comp_cal;
            last_ready = ready;

            if (edges % 37 == 0) level_mv = 2.0 * ThresholdMv - level_mv;
            if (abort_at != 0 && edges >= abort_at) return;
        end

        // timing as observed
        if (rect_rise != RectStart || rect_fall - rect_rise != 6 * RectTrial)
            fail("rect_cal timing", $sformatf("high from edge %0d to %0d", rect_rise, rect_fall));
        if (comp_rise != rect_fall || comp_fall - comp_rise != 6 * CompTrial)
            fail("comp_cal timing", $sformatf("high from edge %0d to %0d", comp_rise, comp_fall));
        if (ready_rise - comp_fall != Blank)
            fail("ready timing", $sformatf("rose %0d edges after the comparator search", ready_rise - comp_fall));

        check_residual("rect", rect_mv, rect_lsb, rect_code);
        check_residual("comp", comp_mv, comp_lsb, comp_code);
        expect_bit("final cal_fault", cal_fault, at_end(rect_code) || at_end(comp_code));

        check_los_unclocked();
    endtask

    // Fixed-seed random numbers
    logic [31:0] seed = 32'd12345;

    function automatic real uniform(real low, real high);
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return low + (high - low) * real'(seed[23:0]) / 16777216.0;
    endfunction

    real steps [3] = '{0.42, 0.5, 0.62};
    real pairs [6][2] = '{'{9.3, -4.7}, '{-4.7, 9.3}, '{0.2, 12.1}, '{12.1, 0.2},
                          '{-11.6, -2.05}, '{-2.05, -11.6}};
    real beyond [6][2] = '{'{20.0, -3.0}, '{-3.0, 20.0}, '{-20.0, 4.0}, '{4.0, -20.0},
                           '{25.0, -25.0}, '{-40.0, 40.0}};

    initial begin
        real rect_mv;
        real comp_mv;
        real rect_lsb;
        real comp_lsb;
        int  rect_disturb;
        int  comp_disturb;

        // offset grid, the two blocks in opposite directions
        foreach (steps[s])
            for (int offset = -15; offset <= 15; offset++)
                run_case($sformatf("grid rect %0d mV comp %.2f mV step %.2f mV", offset, 0.23 - 0.9 * offset, steps[s]),
                         real'(offset), 0.23 - 0.9 * real'(offset), steps[s], steps[s], Settled, Settled, 1'b0, 0);

        // unequal offsets in both orders, also with unequal steps
        foreach (pairs[p]) begin
            foreach (steps[s])
                run_case($sformatf("pair %.2f / %.2f mV step %.2f mV", pairs[p][0], pairs[p][1], steps[s]),
                         pairs[p][0], pairs[p][1], steps[s], steps[s], Settled, Settled, 1'b0, 0);
            run_case($sformatf("pair %.2f / %.2f mV steps 0.42 / 0.62 mV", pairs[p][0], pairs[p][1]),
                     pairs[p][0], pairs[p][1], 0.42, 0.62, Settled, Settled, 1'b0, 0);
            run_case($sformatf("pair %.2f / %.2f mV steps 0.62 / 0.42 mV", pairs[p][0], pairs[p][1]),
                     pairs[p][0], pairs[p][1], 0.62, 0.42, Settled, Settled, 1'b0, 0);
        end

        // offsets beyond the range
        foreach (beyond[p])
            foreach (steps[s])
                run_case($sformatf("beyond %.1f / %.1f mV step %.2f mV", beyond[p][0], beyond[p][1], steps[s]),
                         beyond[p][0], beyond[p][1], steps[s], steps[s], Settled, Settled, 1'b0, 0);

        // sign that settles late or glitches at the end of each trial
        foreach (pairs[p]) begin
            run_case($sformatf("settle late %.2f / %.2f mV", pairs[p][0], pairs[p][1]),
                     pairs[p][0], pairs[p][1], 0.5, 0.5, SettleLate, SettleLate, 1'b0, 0);
            run_case($sformatf("late glitch %.2f / %.2f mV", pairs[p][0], pairs[p][1]),
                     pairs[p][0], pairs[p][1], 0.5, 0.5, LateGlitch, LateGlitch, 1'b0, 0);
        end

        // reset in the middle of each phase, then a whole calibration
        run_case("abort in rect search", 6.1, -3.3, 0.5, 0.5, Settled, Settled, 1'b0, 300);
        run_case("after abort in rect search", -7.9, 2.6, 0.5, 0.5, Settled, Settled, 1'b1, 0);
        run_case("abort before last rect decision", 3.4, -8.8, 0.42, 0.62, Settled, Settled, 1'b0, CompStart - 1);
        run_case("after abort before last rect decision", -3.4, 8.8, 0.62, 0.42, Settled, Settled, 1'b0, 0);
        run_case("abort in comp search", -12.2, 11.4, 0.5, 0.5, Settled, Settled, 1'b1, 900);
        run_case("after abort in comp search", 1.1, -0.6, 0.5, 0.5, Settled, Settled, 1'b1, 0);
        run_case("abort in blanking", 20.0, 0.4, 0.5, 0.5, Settled, Settled, 1'b0, 1300);
        run_case("after abort in blanking", 0.4, -5.2, 0.5, 0.5, Settled, Settled, 1'b0, 0);
        run_case("abort at ready", -30.0, 30.0, 0.5, 0.5, Settled, Settled, 1'b1, ReadyEdge);
        run_case("after abort at ready", 2.2, 2.9, 0.55, 0.45, Settled, Settled, 1'b1, 0);

        // release of RST_N 1 ps either side of a rising edge
        release_delay = 499.999;
        run_case("release just before an edge", 5.3, -6.1, 0.5, 0.5, Settled, Settled, 1'b0, 0);
        release_delay = 500.001;
        run_case("release just after an edge", -5.3, 6.1, 0.5, 0.5, Settled, Settled, 1'b0, 0);
        release_delay = 200.0;

        // fixed-seed random cases
        for (int index = 0; index < 40; index++) begin
            rect_mv      = uniform(-14.0, 14.0);
            comp_mv      = uniform(-14.0, 14.0);
            rect_lsb     = uniform(0.42, 0.62);
            comp_lsb     = uniform(0.42, 0.62);
            rect_disturb = int'($floor(uniform(0.0, 3.0))) % 3;
            comp_disturb = int'($floor(uniform(0.0, 3.0))) % 3;
            run_case($sformatf("random %0d: %.3f / %.3f mV steps %.3f / %.3f mV modes %0d / %0d",
                               index, rect_mv, comp_mv, rect_lsb, comp_lsb, rect_disturb, comp_disturb),
                     rect_mv, comp_mv, rect_lsb, comp_lsb, rect_disturb, comp_disturb, index % 2 == 1, 0);
        end

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule

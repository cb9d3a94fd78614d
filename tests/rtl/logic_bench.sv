`timescale 1ns / 1fs

module logic_bench;

    localparam real HALF_PERIOD_NS = 3.125;
    localparam real GUARD_NS = 0.1;
    localparam int CLOCK_LIMIT = 4000;
    localparam int CAL_WAIT_LIMIT = 100;
    localparam int CAL_CLOCKS_EXPECTED = 43;
    localparam int CAL_CLOCKS_MAX = 64;
    localparam int FRAME_CLOCKS = 16;
    localparam int FAIL_LINES = 10;

    // model
    localparam real ALPHA = 0.97;
    localparam real GAIN = 0.98;
    localparam real SAMPLER_OFFSET_V = -0.35e-3;
    localparam real TRIM_STEP_V = 0.9e-3;
    localparam real BAND_V = 0.3e-3;
    localparam real DECISION_DELAY_S = 1.0e-9;

    logic clk = 1'b0;
    logic rst_n;
    logic comp_p;
    logic comp_n;
    logic model_p;
    logic model_n;
    logic sample;
    logic cal;
    logic comp_en;
    logic [8:0] hi;
    logic [8:0] lo;
    logic [5:0] trim;
    logic [9:0] data;
    logic valid;
    logic cal_done;
    logic [5:0] trim_code;

    real source_dc_v = 0.0;

    lonca_sar logic_block (
        .clk(clk),
        .rst_n(rst_n),
        .comp_p(comp_p),
        .comp_n(comp_n),
        .sample(sample),
        .cal(cal),
        .comp_en(comp_en),
        .hi(hi),
        .lo(lo),
        .trim(trim),
        .data(data),
        .valid(valid),
        .cal_done(cal_done),
        .trim_code(trim_code)
    );

    lonca_model analog (
        .clk(clk),
        .sample(sample),
        .cal(cal),
        .comp_en(comp_en),
        .hi(hi),
        .lo(lo),
        .trim(trim),
        .source_dc_v(source_dc_v),
        .source_amplitude_v(0.0),
        .source_frequency_hz(0.0),
        .source_phase_rad(0.0),
        .comp_p(model_p),
        .comp_n(model_n)
    );

    // scripted comparator, with the model's decision and clearing times
    bit scripted = 1'b0;
    byte script[$];
    int script_index = 0;
    logic script_p = 1'b0;
    logic script_n = 1'b0;

    always @(negedge clk) begin
        byte response;

        if (scripted && comp_en && cal) begin
            response = script_index < script.size() ? script[script_index] : "U";
            script_index++;
            #(DECISION_DELAY_S * 1.0e9);
            script_p = response == "P";
            script_n = response == "N";
        end
    end

    always @(posedge clk) begin
        #1.5;
        script_p = 1'b0;
        script_n = 1'b0;
    end

    assign comp_p = scripted ? script_p : model_p;
    assign comp_n = scripted ? script_n : model_n;

    // checks and their counts
    localparam int CALIBRATION_LENGTH = 0;
    localparam int CALIBRATION_TIMELINE = 1;
    localparam int TRIM_WORD = 2;
    localparam int CODES = 3;
    localparam int OVER_RANGE = 4;
    localparam int UNDECIDED = 5;
    localparam int RESET_RESTART = 6;
    localparam int CLOCK_STOP = 7;
    localparam int VALID_TIMING = 8;
    localparam int LINES = 9;
    localparam int RESET_OUTPUTS = 10;
    localparam int CHECKS = 11;

    string check_names[CHECKS] = '{
        "calibration_length", "calibration_timeline", "trim_word", "codes", "over_range", "undecided",
        "reset_restart", "clock_stop", "valid_timing", "lines", "reset_outputs"
    };
    int passed[CHECKS];
    int failed[CHECKS];
    int failures = 0;

    // stimulus checks print every result, monitors only their first failures
    task automatic report(input int check, input bit ok, input string message);
        if (ok) begin
            passed[check]++;
            $display("PASS %s: %s", check_names[check], message);
        end else begin
            failed[check]++;
            failures++;
            $display("FAIL %s: %s", check_names[check], message);
        end
    endtask

    task automatic monitor(input int check, input bit ok, input string message);
        if (ok) begin
            passed[check]++;
        end else begin
            failed[check]++;
            failures++;
            if (failed[check] <= FAIL_LINES) $display("FAIL %s: %s at %.3f ns", check_names[check], message, $realtime);
        end
    endtask

    // model parameters
    real lsb_v;

    task automatic set_model();
        real step;

        analog.set_parameter("gain", -1, GAIN);
        analog.set_parameter("offset_v", -1, SAMPLER_OFFSET_V);
        analog.set_parameter("a2", -1, 0.0);
        analog.set_parameter("a3", -1, 0.0);
        analog.set_parameter("track_delay_s", -1, 0.0);
        analog.set_parameter("track_gain", -1, 1.0);
        analog.set_parameter("ktc_v_rms", -1, 0.0);
        analog.set_parameter("dac_tau_s", -1, 1.0e-12);
        analog.set_parameter("dac_settle_s", -1, 2.0e-9);
        analog.set_parameter("comp_noise_v_rms", -1, 0.0);
        analog.set_parameter("undecided_band_v", -1, BAND_V);
        analog.set_parameter("decision_delay_s", -1, DECISION_DELAY_S);
        analog.set_parameter("unit_sigma", -1, 0.0);
        for (int k = 0; k <= 8; k++) begin
            step = k == 0 ? 0.4 * ALPHA / 256.0 : 0.4 * ALPHA / (2.0 ** (8 - k));
            analog.set_parameter("weight_hi_v", k, -step);
            analog.set_parameter("weight_lo_v", k, step);
        end
        for (int code = 0; code < 64; code++) begin
            analog.set_parameter("threshold_cal0_v", code, 0.0);
            analog.set_parameter("threshold_cal1_v", code, 0.0);
        end
        analog.start(1'b0, 1'b0, 1);

        lsb_v = 0.0;
        for (int k = 0; k <= 8; k++) lsb_v += analog.weight_lo_v[k] - analog.weight_hi_v[k];
        lsb_v /= 1022.0;
    endtask

    // the comparator's offset is rewritten in the model between calibrations, because
    // set_parameter takes each value once
    task automatic set_offset(input real offset_v);
        for (int code = 0; code < 64; code++) begin
            analog.threshold_cal0_v[code] = offset_v - TRIM_STEP_V * (code - 32);
            analog.threshold_cal1_v[code] = analog.threshold_cal0_v[code] + TRIM_STEP_V / 2.0;
        end
    endtask

    // largest code whose comparison still decides comp_n, so that the offset is not over-corrected
    function automatic int expected_trim();
        int code;

        code = 0;
        for (int trial = 0; trial < 64; trial++)
            if (analog.threshold_cal1_v[trial] >= analog.undecided_band_v) code = trial;
        return code;
    endfunction

    function automatic real residue_v(input real input_v, input int trim_word);
        real held;

        held = analog.gain * (input_v + analog.a2 * input_v ** 2 + analog.a3 * input_v ** 3) + analog.offset_v;
        return held - analog.threshold_cal0_v[trim_word];
    endfunction

    // transitions lie at whole multiples of lsb_v from -511 to +511
    function automatic int ideal_code(input real input_v, input int trim_word);
        real position;

        position = $floor(residue_v(input_v, trim_word) / lsb_v) + 512.0;
        if (position < 0.0) return 0;
        if (position > 1023.0) return 1023;
        return $rtoi(position);
    endfunction

    function automatic real transition_distance(input real input_v, input int trim_word);
        real position;
        real nearest;

        position = residue_v(input_v, trim_word) / lsb_v;
        nearest = $floor(position + 0.5);
        if (nearest < -511.0) nearest = -511.0;
        if (nearest > 511.0) nearest = 511.0;
        return position > nearest ? position - nearest : nearest - position;
    endfunction

    // input whose residue lies at a given number of LSB from the middle transition
    function automatic real input_at(input real position, input int trim_word);
        return (position * lsb_v + analog.threshold_cal0_v[trim_word] - analog.offset_v) / analog.gain;
    endfunction

    // clock, with the line samples just before and just after each rising edge
    int clocks = 0;
    real hold_low_ns = 0.0;
    real hold_high_ns = 0.0;
    bit released_at_edge;

    initial begin
        forever begin
            #(HALF_PERIOD_NS - GUARD_NS);
            check_lines("before the edge");
            #(GUARD_NS);
            released_at_edge = rst_n;
            clk = 1'b1;
            clocks++;
            if (clocks > CLOCK_LIMIT) $fatal(1, "time-out: no end within %0d clocks", CLOCK_LIMIT);
            #(GUARD_NS);
            after_edge();
            check_lines("after the edge");
            #(HALF_PERIOD_NS - GUARD_NS);
            if (hold_high_ns > 0.0) begin
                #(hold_high_ns);
                hold_high_ns = 0.0;
            end
            clk = 1'b0;
            if (hold_low_ns > 0.0) begin
                #(hold_low_ns);
                hold_low_ns = 0.0;
            end
        end
    end

    // frame position from the edges since release and since cal_done
    int edges = 0;
    int frame_edges = -1;
    int cal_clocks = 0;
    int timeline_errors = 0;

    always @(negedge rst_n) begin
        edges = 0;
        frame_edges = -1;
    end

    function automatic int position();
        return frame_edges < 0 ? -1 : frame_edges % FRAME_CLOCKS;
    endfunction

    // a line has moved from the edge that takes its decision to the frame's last edge
    function automatic logic [8:0] moved();
        logic [8:0] lines;

        lines = '0;
        if (rst_n && frame_edges >= 0)
            for (int k = 0; k < 9; k++) lines[k] = position() >= 15 - k;
        return lines;
    endfunction

    task automatic check_lines(input string instant);
        logic [8:0] expected;

        expected = moved();
        monitor(LINES, lo === (expected & ~hi), $sformatf("lo %b against moved %b and not hi %b, %s", lo, expected, hi, instant));
        monitor(LINES, (hi & ~expected) === 9'd0, $sformatf("hi %b outside moved %b, %s", hi, expected, instant));
        monitor(LINES, (hi & lo) === 9'd0, $sformatf("hi %b and lo %b both high, %s", hi, lo, instant));
        if (!rst_n) begin
            monitor(RESET_OUTPUTS, {sample, cal, comp_en, hi, lo, trim, data, valid, cal_done, trim_code} === '0,
                    $sformatf("an output is not low in reset, %s", instant));
        end
    endtask

    task automatic after_edge();
        int p;
        logic [2:0] controls;
        logic [2:0] expected;

        if (!released_at_edge) begin
            edges = 0;
            frame_edges = -1;
            return;
        end

        edges++;
        if (frame_edges >= 0) begin
            frame_edges++;
        end else if (cal_done === 1'b1) begin
            frame_edges = 0;
            cal_clocks = edges;
        end

        // calibration, by edges since release
        controls = {sample, cal, comp_en};
        if (frame_edges < 0) begin
            expected = edges <= 2 ? 3'b000 : edges <= 5 ? 3'b110 : 3'b011;
            if (controls !== expected || {hi, lo} !== '0 || valid !== 1'b0 || cal_done !== 1'b0)
                timeline_errors++;
            monitor(VALID_TIMING, valid === 1'b0, "valid high before cal_done");
            return;
        end
        if (frame_edges == 0) begin
            if (controls !== 3'b100 || trim !== trim_code) timeline_errors++;
        end

        // conversion frames
        p = position();
        expected = {p < 6, 1'b0, p >= 6};
        monitor(VALID_TIMING, controls === expected && cal_done === 1'b1,
                $sformatf("sample, cal, comp_en %b at frame cycle %0d, expected %b", controls, p, expected));
        monitor(VALID_TIMING, valid === (p == 0 && frame_edges >= FRAME_CLOCKS),
                $sformatf("valid %b at frame cycle %0d, %0d clocks after cal_done", valid, p, frame_edges));
    endtask

    // steps
    task automatic wait_clocks(input int count);
        repeat (count) @(posedge clk);
        #(2 * GUARD_NS);
    endtask

    task automatic wait_position(input int target, output bit reached);
        reached = 1'b0;
        for (int count = 0; count < 2 * FRAME_CLOCKS && !reached; count++) begin
            @(posedge clk);
            #(2 * GUARD_NS);
            reached = position() == target;
        end
    endtask

    // asserted in the low half, or in the high half when high is set
    task automatic assert_reset(input bit high);
        if (high) @(posedge clk);
        else @(negedge clk);
        #(1.3);
        rst_n = 1'b0;
        wait_clocks(3);
    endtask

    task automatic release_reset();
        @(negedge clk);
        #(1.1);
        timeline_errors = 0;
        cal_clocks = 0;
        rst_n = 1'b1;
    endtask

    int worst_cal_clocks = 0;

    // wanted below 0 takes the expected word from the model's thresholds
    task automatic finish_calibration(input string name, input int check, input int wanted);
        int count;
        int found;

        count = 0;
        while (frame_edges < 0 && count < CAL_WAIT_LIMIT) begin
            @(posedge clk);
            #(2 * GUARD_NS);
            count++;
        end
        found = frame_edges < 0 ? CAL_WAIT_LIMIT + 1 : cal_clocks;
        if (found > worst_cal_clocks) worst_cal_clocks = found;
        if (wanted < 0) wanted = expected_trim();
        $display("calibration %s: cal_clocks = %0d, trim %0d, expected %0d", name, found, trim_code, wanted);

        report(CALIBRATION_LENGTH, found == CAL_CLOCKS_EXPECTED && found <= CAL_CLOCKS_MAX,
               $sformatf("%s: cal_done at edge %0d after release, expected %0d", name, found, CAL_CLOCKS_EXPECTED));
        report(CALIBRATION_TIMELINE, timeline_errors == 0,
               $sformatf("%s: %0d edges with sample, cal, comp_en, lines or cal_done off the schedule", name, timeline_errors));
        report(check, trim_code === wanted[5:0] && trim === trim_code,
               $sformatf("%s: trim %0d (output %0d), expected %0d", name, trim_code, trim, wanted));
    endtask

    task automatic calibrate(input string name, input real offset_v, input int check);
        set_offset(offset_v);
        release_reset();
        finish_calibration(name, check, -1);
    endtask

    task automatic convert(input int check, input string name, input real input_v, input int expected);
        bit reached;

        wait_position(1, reached);
        if (!reached) begin
            report(check, 1'b0, $sformatf("%s: no frame started", name));
            return;
        end
        source_dc_v = input_v;
        wait_position(0, reached);
        if (!reached) begin
            report(check, 1'b0, $sformatf("%s: the frame did not end", name));
            return;
        end
        report(check, valid === 1'b1 && data === expected[9:0],
               $sformatf("%s: data %0d, valid %b, expected %0d", name, data, valid, expected));
    endtask

    // an input that lies close to a transition would make the case depend on rounding or the band
    task automatic convert_ideal(input int check, input string name, input real input_v);
        real distance;

        distance = transition_distance(input_v, trim_code);
        if (distance < BAND_V / lsb_v + 0.05) begin
            report(check, 1'b0, $sformatf("%s: input %.3f LSB from a transition, too close for the case", name, distance));
            return;
        end
        convert(check, name, input_v, ideal_code(input_v, trim_code));
    endtask

    task automatic convert_held(input int check, input string name, input real input_v, input int stop_position,
                                input bit high, input real stop_ns);
        bit reached;

        fork
            convert_ideal(check, name, input_v);
            begin
                wait_position(stop_position, reached);
                if (reached) begin
                    if (high) hold_high_ns = stop_ns;
                    else hold_low_ns = stop_ns;
                end
            end
        join
    endtask

    real lsb_in_v;
    bit reached;

    initial begin
        set_model();
        lsb_in_v = lsb_v / analog.gain;
        #1.0;
        rst_n = 1'b0;
        #(10 * HALF_PERIOD_NS);

        // power-up calibration and the codes of known inputs
        calibrate("offset -7.7 mV", -7.7e-3, TRIM_WORD);
        wait_position(0, reached);
        report(VALID_TIMING, reached && valid === 1'b1 && frame_edges == FRAME_CLOCKS,
               $sformatf("first valid word %0d clocks after cal_done, expected %0d", frame_edges, FRAME_CLOCKS));

        convert_ideal(CODES, "input 0 V", 0.0);
        convert_ideal(CODES, "input +1 LSB", lsb_in_v);
        convert_ideal(CODES, "input -1 LSB", -lsb_in_v);
        convert_ideal(CODES, "input +100 LSB", 100.0 * lsb_in_v);
        convert_ideal(CODES, "input -250 LSB", -250.0 * lsb_in_v);
        convert_ideal(CODES, "input +510 LSB", 510.0 * lsb_in_v);
        convert_ideal(CODES, "input -510 LSB", -510.0 * lsb_in_v);
        convert_ideal(CODES, "input +511 LSB", 511.0 * lsb_in_v);
        convert_ideal(CODES, "input -511 LSB", -511.0 * lsb_in_v);
        convert(CODES, "input at the top transition plus half an LSB", input_at(511.5, trim_code), 1023);
        convert(CODES, "input at the bottom transition minus half an LSB", input_at(-511.5, trim_code), 0);

        convert(OVER_RANGE, "input +0.9 V", 0.9, 1023);
        convert(OVER_RANGE, "input -0.9 V", -0.9, 0);
        convert(OVER_RANGE, "input +1.5 V", 1.5, 1023);
        convert(OVER_RANGE, "input -1.5 V", -1.5, 0);

        // an undecided d9 continues in the lower half, an undecided d0 drops the last bit
        convert(UNDECIDED, "d9 undecided, residue +0.1 mV", input_at(0.1e-3 / lsb_v, trim_code), 511);
        convert(UNDECIDED, "d0 undecided, residue 0.1 mV above the 612 to 613 transition",
                input_at(101.0 + 0.1e-3 / lsb_v, trim_code), 612);

        // clock held low and high for microseconds
        convert_held(CLOCK_STOP, "clock held low 3 us in d5", 37.0 * lsb_in_v, 10, 1'b0, 3000.0);
        convert_held(CLOCK_STOP, "clock held high 3 us in d2", -137.0 * lsb_in_v, 13, 1'b1, 3000.0);
        convert_held(CLOCK_STOP, "clock held low 3 us in tracking", 300.0 * lsb_in_v, 3, 1'b0, 3000.0);
        convert_held(CLOCK_STOP, "clock held high 3 us in d0", -400.0 * lsb_in_v, 15, 1'b1, 3000.0);
        convert_ideal(CLOCK_STOP, "word after the clock stops", 200.0 * lsb_in_v);

        // reset in the middle of a conversion
        wait_position(9, reached);
        assert_reset(1'b1);
        calibrate("offset +12.4 mV after reset in d5", 12.4e-3, RESET_RESTART);
        convert(RESET_RESTART, "first word after reset in a conversion", input_at(-250.5, trim_code), 261);

        // reset in the middle of a calibration, with another offset for the next one
        assert_reset(1'b0);
        set_offset(12.4e-3);
        release_reset();
        wait_clocks(20);
        assert_reset(1'b0);
        calibrate("offset -2.3 mV after reset in the search", -2.3e-3, RESET_RESTART);
        convert(RESET_RESTART, "first word after reset in a calibration", input_at(100.5, trim_code), 612);

        // offsets beyond the trim's range saturate
        assert_reset(1'b1);
        calibrate("offset +40 mV, beyond the range", 40.0e-3, TRIM_WORD);
        convert(TRIM_WORD, "first word after trim 63", input_at(0.5, trim_code), 512);
        assert_reset(1'b0);
        calibrate("offset -40 mV, beyond the range", -40.0e-3, TRIM_WORD);
        convert(TRIM_WORD, "first word after trim 0", input_at(-0.5, trim_code), 511);

        // clock held high and low during a search
        assert_reset(1'b0);
        set_offset(0.2e-3);
        release_reset();
        wait_clocks(19);
        hold_high_ns = 2000.0;
        wait_clocks(11);
        hold_low_ns = 2000.0;
        finish_calibration("offset +0.2 mV, clock held in the search", CLOCK_STOP, -1);
        convert(CLOCK_STOP, "first word after a held search", input_at(5.5, trim_code), 517);

        // threshold of trial code 40 inside the band, so its five comparisons are undecided
        assert_reset(1'b0);
        calibrate("offset +6.85 mV, code 40 undecided", 6.85e-3, UNDECIDED);
        report(UNDECIDED, analog.threshold_cal1_v[40] < BAND_V && analog.threshold_cal1_v[40] > -BAND_V,
               $sformatf("code 40 threshold %.3f mV lies inside the band", analog.threshold_cal1_v[40] * 1.0e3));

        // scripted votes: the first comparison of each bit answers the other way and must not count,
        // a tie clears the bit, and an undecided comparison is no vote
        assert_reset(1'b1);
        set_offset(0.0);
        script = '{"N", "N", "N", "U", "P", "P",
                   "P", "U", "U", "U", "U", "N",
                   "N", "U", "U", "U", "U", "U",
                   "N", "P", "P", "P", "N", "N",
                   "P", "N", "N", "N", "P", "P",
                   "P", "P", "U", "N", "U", "N"};
        script_index = 0;
        scripted = 1'b1;
        release_reset();
        finish_calibration("scripted votes", UNDECIDED, 19);
        scripted = 1'b0;
        convert(UNDECIDED, "first word after scripted votes", input_at(-3.5, trim_code), 508);
        wait_clocks(2 * FRAME_CLOCKS);

        // summary
        $display("");
        for (int check = 0; check < CHECKS; check++)
            $display("check %s: %0d passed, %0d failed", check_names[check], passed[check], failed[check]);
        $display("clocks = %0d", clocks);
        $display("failures = %0d", failures);
        $display("cal_clocks = %0d", worst_cal_clocks);
        $finish;
    end

endmodule

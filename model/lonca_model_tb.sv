`timescale 1ns / 1fs

module lonca_model_tb;

    localparam real HALF_PERIOD_NS = 3.125;
    localparam real RESET_RELEASE_NS = 101.5;
    localparam int CAL_CLOCK_LIMIT = 200;
    localparam int FRAME_CLOCKS = 16;
    localparam int MAX_WORDS = 1 << 22;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic comp_p;
    logic comp_n;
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
    real source_amplitude_v = 0.0;
    real source_frequency_hz = 0.0;
    real source_phase_rad = 0.0;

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
        .source_amplitude_v(source_amplitude_v),
        .source_frequency_hz(source_frequency_hz),
        .source_phase_rad(source_phase_rad),
        .comp_p(comp_p),
        .comp_n(comp_n)
    );

    always #(HALF_PERIOD_NS) clk = !clk;

    // parameter file
    task automatic read_parameters(input string path);
        int file;
        int fields;
        int line_number;
        int open;
        string line;
        string name;
        string base;
        string extra;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields <= 0) continue;
            if (fields != 2) $fatal(1, "%s:%0d: expected 'name value'", path, line_number);

            open = 0;
            while (open < name.len() && name[open] != "[") open++;
            if (open == name.len()) begin
                analog.set_parameter(name, -1, value);
            end else begin
                if (open == 0 || name[name.len() - 1] != "]" || open + 2 >= name.len())
                    $fatal(1, "%s:%0d: garbled name %s", path, line_number, name);
                base = name.substr(0, open - 1);
                extra = name.substr(open + 1, name.len() - 2);
                for (int i = 0; i < extra.len(); i++)
                    if (extra[i] < "0" || extra[i] > "9")
                        $fatal(1, "%s:%0d: garbled index in %s", path, line_number, name);
                analog.set_parameter(base, extra.atoi(), value);
            end
        end
        $fclose(file);
    endtask

    // dc inputs, one a conversion
    real dc_inputs[$];

    task automatic read_dc_inputs(input string path);
        int file;
        int fields;
        string line;
        string extra;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open input file %s", path);
        while ($fgets(line, file)) begin
            fields = $sscanf(line, "%f %s", value, extra);
            if (fields <= 0) continue;
            if (fields != 1 || value != value) $fatal(1, "%s: garbled line %s", path, line);
            dc_inputs.push_back(value);
        end
        $fclose(file);
        if (dc_inputs.size() == 0) $fatal(1, "%s holds no input", path);
    endtask

    // clock limit
    int clocks = 0;
    int clock_limit = CAL_CLOCK_LIMIT;

    always @(posedge clk) begin
        if (rst_n) clocks++;
        if (clocks > clock_limit) $fatal(1, "no result within %0d clocks of reset release", clock_limit);
    end

    // input at the hold instant
    real held_input_v;

    always @(negedge sample) held_input_v = analog.source_at($realtime * 1.0e-9);

    string parameter_path;
    string output_path;
    string input_path;
    int noise_on;
    int mismatch_on;
    int seed;
    int words;
    int cal_clocks;
    int output_file;
    bit dc_mode;

    initial begin
        if (!$value$plusargs("parameters=%s", parameter_path)) $fatal(1, "no +parameters=FILE");
        if (!$value$plusargs("output=%s", output_path)) $fatal(1, "no +output=FILE");
        if (!$value$plusargs("noise=%d", noise_on)) $fatal(1, "no +noise=0|1");
        if (!$value$plusargs("mismatch=%d", mismatch_on)) $fatal(1, "no +mismatch=0|1");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=N");

        read_parameters(parameter_path);
        analog.start(noise_on != 0, mismatch_on != 0, seed);

        dc_mode = $value$plusargs("dc_inputs=%s", input_path);
        if (dc_mode) begin
            read_dc_inputs(input_path);
            words = dc_inputs.size();
        end else begin
            if (!$value$plusargs("amplitude_v=%f", source_amplitude_v)) $fatal(1, "no +amplitude_v or +dc_inputs");
            if (!$value$plusargs("frequency_hz=%f", source_frequency_hz)) $fatal(1, "no +frequency_hz");
            if (!$value$plusargs("phase_rad=%f", source_phase_rad)) $fatal(1, "no +phase_rad");
            if (!$value$plusargs("words=%d", words)) $fatal(1, "no +words");
        end
        if (words < 1 || words > MAX_WORDS) $fatal(1, "%0d words asked, 1 to %0d allowed", words, MAX_WORDS);

        output_file = $fopen(output_path, "w");
        if (output_file == 0) $fatal(1, "cannot open output file %s", output_path);

        // calibration
        #(RESET_RELEASE_NS);
        rst_n = 1'b1;
        @(posedge cal_done);
        cal_clocks = clocks;
        if (^trim_code === 1'bx) $fatal(1, "trim word unknown at cal_done");
        $fdisplay(output_file, "trim %0d", trim_code);
        $fdisplay(output_file, "cal_clocks %0d", cal_clocks);

        // conversions
        clock_limit = cal_clocks + FRAME_CLOCKS * (words + 2);
        for (int word = 0; word < words; word++) begin
            if (dc_mode) source_dc_v = dc_inputs[word];
            @(negedge sample);
            @(posedge valid);
            #1;
            if (^data === 1'bx) $fatal(1, "word %0d unknown", word);
            $fdisplay(output_file, "word %0d %.12e", data, held_input_v);
        end

        $fdisplay(output_file, "end %0d", words);
        $fclose(output_file);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 62.5;
    localparam int TAPS = 22;
    localparam int LATENCY = 4;
    localparam int FULL_SCALE = 4608;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic rst_n = 1'b0;
    real vin = 0.0;

    logic [8:0] model_a, model_b;
    logic model_chop;
    logic directed = 1'b0;
    logic [8:0] directed_a = '0, directed_b = '0;
    logic directed_chop = 1'b0;
    logic [8:0] a, b;
    logic chop;
    logic signed [13:0] code;
    logic valid;

    marvix_model model (
        .clk(clk), .en(en), .vin(vin),
        .a(model_a), .b(model_b), .chop(model_chop)
    );

    assign a = directed ? directed_a : model_a;
    assign b = directed ? directed_b : model_b;
    assign chop = directed ? directed_chop : model_chop;

    marvix_decimator dut (
        .clk(clk), .rst_n(rst_n), .a(a), .b(b), .chop(chop),
        .code(code), .valid(valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // reference sinc3 weights
    int weight[TAPS];
    initial begin
        int box[8];
        int twice[15];
        foreach (box[i]) box[i] = 1;
        foreach (twice[i]) twice[i] = 0;
        foreach (weight[i]) weight[i] = 0;
        foreach (box[i]) foreach (box[j]) twice[i + j] += box[i] * box[j];
        foreach (twice[i]) foreach (box[j]) weight[i + j] += twice[i] * box[j];
    end

    // y as the decimator will capture it, taken at the falling edge
    int history[$];
    int pending_y = 0;
    int edges = 0;
    int words = 0;
    int word_errors = 0;
    int strobe_errors = 0;
    int full_scale_words = 0;
    int largest = 0;
    int smallest = 0;

    always @(negedge clk) begin
        logic [8:0] dp_word, dm_word;
        dp_word = chop ? b : a;
        dm_word = chop ? a : b;
        pending_y = $countones(dp_word) - $countones(dm_word);
    end

    always @(posedge clk)
        if (rst_n) begin
            history.push_back(pending_y);
            edges++;
        end

    function automatic int expected_code(int newest);
        int sum = 0;
        for (int j = 0; j < TAPS; j++)
            if (newest - j >= 0)
                sum += weight[j] * history[newest - j];
        return sum;
    endfunction

    // every word against the reference
    always @(negedge clk)
        if (rst_n && edges > 0) begin
            int last_edge;
            logic strobe;
            last_edge = edges - 1;
            strobe = last_edge % 8 == 7;
            if (valid !== strobe) begin
                strobe_errors++;
                if (strobe_errors <= 10)
                    $display("strobe error at edge %0d: valid %b", last_edge, valid);
            end
            if (strobe) begin
                int expected;
                expected = expected_code(last_edge - LATENCY);
                words++;
                if (expected == FULL_SCALE || expected == -FULL_SCALE)
                    full_scale_words++;
                if (expected > largest) largest = expected;
                if (expected < smallest) smallest = expected;
                if (code !== 14'(expected) || expected > 8191 || expected < -8192) begin
                    word_errors++;
                    if (word_errors <= 10)
                        $display("word %0d: code %0d, expected %0d", words - 1, code, expected);
                end
            end
        end

    // directed words, changed just after the rising edge as the modulator's are
    task automatic hold_code(int target, int clocks);
        for (int k = 0; k < clocks; k++) begin
            int dp, dm;
            logic phase;
            @(posedge clk);
            #1;
            dp = target > 0 ? target : 0;
            dm = dp - target;
            phase = (k / 16) % 2;
            directed_chop = phase;
            directed_a = phase ? ones_word(dm) : ones_word(dp);
            directed_b = phase ? ones_word(dp) : ones_word(dm);
        end
    endtask

    function automatic logic [8:0] ones_word(int count);
        return 9'((1 << count) - 1);
    endfunction

    task automatic random_words(int clocks);
        for (int k = 0; k < clocks; k++) begin
            @(posedge clk);
            #1;
            directed_a = 9'($urandom);
            directed_b = 9'($urandom);
            directed_chop = 1'($urandom);
        end
    endtask

    task automatic model_tone(real amplitude, real frequency, int clocks);
        for (int k = 0; k < clocks; k++) begin
            @(posedge clk);
            #2;
            vin = amplitude * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1.0e-9);
        end
    endtask

    task automatic model_level(real level, int clocks);
        vin = level;
        repeat (clocks) @(posedge clk);
    endtask

    initial begin
        string params;
        int seed;
        if (!$value$plusargs("params=%s", params)) begin
            $display("logic_tb: no +params=PATH");
            $fatal(1);
        end
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        void'($urandom(seed));

        repeat (4) @(posedge clk);
        en = 1'b1;
        repeat (4) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // the model at -3 dBFS and at three levels
        model_tone(0.4 * 0.7071, 20.0e3, 1600);
        model_level(0.32, 400);
        model_level(0.0, 400);
        model_level(-0.32, 400);

        // both ends of range, then swings between them
        // Each hold of 4,000 samples moves the first integrator by 36,000, so that a first
        // integrator one bit short wraps four times at different phases of the decimation and
        // breaks words, where one wrap alone can fall at a phase that leaves every word right.
        @(posedge clk);
        #1;
        directed = 1'b1;
        hold_code(9, 4000);
        hold_code(-9, 4000);
        for (int k = 0; k < 8; k++)
            hold_code(k % 2 ? 9 : -9, 4 + 8 * k);
        random_words(2000);
        hold_code(0, 64);

        @(negedge clk);
        $display("words = %0d", words);
        $display("word_errors = %0d", word_errors);
        $display("strobe_errors = %0d", strobe_errors);
        $display("full_scale_words = %0d", full_scale_words);
        $display("largest_code = %0d", largest);
        $display("smallest_code = %0d", smallest);
        $display("failures = %0d", word_errors + strobe_errors);
        $finish;
    end

endmodule

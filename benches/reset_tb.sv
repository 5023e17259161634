`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 62.5;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [8:0] a = 'x, b = 'x;
    logic chop = 1'bx;
    logic signed [13:0] code;
    logic valid;
    logic checking = 1'b0;

    marvix_decimator dut (
        .clk(clk), .rst_n(rst_n), .a(a), .b(b), .chop(chop),
        .code(code), .valid(valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    int checks = 0;
    int unknown_bits = 0;

    // every output bit, at both clock edges, once reset has been asserted
    task automatic check_outputs();
        logic [14:0] outputs;
        outputs = {valid, code};
        checks++;
        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_bits++;
                if (unknown_bits <= 10)
                    $display("unknown output bit %0d at %0t", i, $time);
            end
    endtask

    always @(posedge clk or negedge clk)
        if (checking) begin
            #1;
            check_outputs();
        end

    task automatic known_words();
        a = 9'($urandom);
        b = 9'($urandom);
        chop = 1'($urandom);
    endtask

    task automatic drive_words(int clocks);
        repeat (clocks) begin
            @(posedge clk);
            #1;
            known_words();
        end
    endtask

    initial begin
        int seed;
        seed = 7;
        void'($urandom(seed));

        // reset asserted between edges, with unknown inputs
        #10;
        rst_n = 1'b0;
        #1;
        checking = 1'b1;
        check_outputs();
        repeat (3) @(posedge clk);
        @(negedge clk);
        known_words();
        rst_n = 1'b1;
        drive_words(200);

        // again in the middle of a run, with the inputs unknown while it is held
        #13;
        rst_n = 1'b0;
        #1;
        check_outputs();
        a = 'x;
        b = 'x;
        chop = 1'bx;
        repeat (2) @(posedge clk);
        #20;
        known_words();
        rst_n = 1'b1;
        drive_words(100);

        checking = 1'b0;
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule

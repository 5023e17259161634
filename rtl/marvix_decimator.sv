module marvix_decimator #(
    parameter int WIDTH = 14
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic [8:0]              a,
    input  logic [8:0]              b,
    input  logic                    chop,
    output logic signed [WIDTH-1:0] code,
    output logic                    valid
);

    logic [8:0] a_sample, b_sample;
    logic       chop_sample;
    logic [3:0] a_count, b_count;
    logic signed [4:0] difference;
    logic signed [WIDTH-1:0] y;

    logic signed [WIDTH-1:0] integral1, integral2, integral3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic signed [WIDTH-1:0] delayed0, delayed1, delayed2;
    logic [2:0] phase;

    // input register
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            a_sample    <= '0;
            b_sample    <= '0;
            chop_sample <= 1'b0;
        end else begin
            a_sample    <= a;
            b_sample    <= b;
            chop_sample <= chop;
        end

    // y = DP - DM, with a as the DM half while chop is high
    ones_count count_a (.word(a_sample), .count(a_count));
    ones_count count_b (.word(b_sample), .count(b_count));

    always_comb begin
        difference = 5'(a_count) - 5'(b_count);
        if (chop_sample)
            difference = -difference;
        y = WIDTH'(difference);
    end

    // integrators at 16 MS/s
    // They wrap modulo 2**WIDTH, which the combs undo because the output fits in WIDTH bits.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            integral1 <= '0;
            integral2 <= '0;
            integral3 <= '0;
        end else begin
            integral1 <= integral1 + y;
            integral2 <= integral2 + integral1;
            integral3 <= integral3 + integral2;
        end

    // combs at 2 MS/s
    assign comb1 = integral3 - delayed0;
    assign comb2 = comb1 - delayed1;
    assign comb3 = comb2 - delayed2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase    <= '0;
            delayed0 <= '0;
            delayed1 <= '0;
            delayed2 <= '0;
            code     <= '0;
            valid    <= 1'b0;
        end else begin
            phase <= phase + 3'd1;
            valid <= phase == 3'd7;
            if (phase == 3'd7) begin
                delayed0 <= integral3;
                delayed1 <= comb1;
                delayed2 <= comb2;
                code     <= comb3;
            end
        end

endmodule

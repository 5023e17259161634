module ones_count (
    input  logic [8:0] word,
    output logic [3:0] count
);

    always_comb begin
        count = '0;
        for (int i = 0; i < 9; i++)
            count = count + 4'(word[i]);
    end

endmodule

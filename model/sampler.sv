module sampler;
  logic [8:0] sampled = '0;
  logic [8:0] delayed = '0;
  logic [8:0] d = '0;

  task automatic clock(input logic [8:0] ph);
    delayed = sampled;
    sampled = ph;
    d = sampled ^ delayed;
  endtask

  task automatic reset();
    sampled = '0;
    delayed = '0;
    d = '0;
  endtask
endmodule

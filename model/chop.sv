module chop;
  // divide-by-32 of the clock, so swap toggles every 16 clocks
  int count = 0;
  logic swap = 0;

  task automatic clock();
    swap = count >= 16;
    count = (count + 1) % 32;
  endtask

  function automatic logic [8:0] word_a(input logic [8:0] dp, input logic [8:0] dm);
    return swap ? dm : dp;
  endfunction

  function automatic logic [8:0] word_b(input logic [8:0] dp, input logic [8:0] dm);
    return swap ? dp : dm;
  endfunction

  task automatic reset();
    count = 0;
    swap = 0;
  endtask
endmodule

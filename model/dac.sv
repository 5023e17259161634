module dac;
  // units 0 to 8 are half A, 9 to 17 half B
  real unit [0:17];
  // each unit's own flicker current, and the relative error of every unit from vbp
  real flicker [0:17];
  real gain_error = 0.0;

  logic [8:0] sel_a = '0;
  logic [8:0] sel_b = '0;
  logic swap = 0;

  logic [8:0] next_a, next_b;
  logic next_swap;
  bit pending = 0;
  real update_at;

  // with swap low a half A unit whose bit is 1 feeds CCO_N and a half B unit whose bit is 1 feeds CCO_P
  function automatic bit to_n(input int k);
    return k < 9 ? (sel_a[k] ^ swap) : !(sel_b[k - 9] ^ swap);
  endfunction

  function automatic real current_n();
    real sum = 0.0;
    for (int k = 0; k < 18; k++)
      if (to_n(k))
        sum = sum + unit[k] + flicker[k];
    return sum * (1.0 + gain_error);
  endfunction

  function automatic real current_p();
    real sum = 0.0;
    for (int k = 0; k < 18; k++)
      if (!to_n(k))
        sum = sum + unit[k] + flicker[k];
    return sum * (1.0 + gain_error);
  endfunction

  task automatic load(input logic [8:0] a, input logic [8:0] b, input logic line_swap, input real at);
    next_a = a;
    next_b = b;
    next_swap = line_swap;
    update_at = at;
    pending = 1;
  endtask

  task automatic apply();
    sel_a = next_a;
    sel_b = next_b;
    swap = next_swap;
    pending = 0;
  endtask

  task automatic reset();
    sel_a = '0;
    sel_b = '0;
    swap = 0;
    pending = 0;
    gain_error = 0.0;
  endtask
endmodule

module pfd;
  // 1 while UP is high, -1 while DN is high
  int state = 0;

  task automatic edge_a();
    state = (state == -1) ? 0 : 1;
  endtask

  task automatic edge_b();
    state = (state == 1) ? 0 : -1;
  endtask

  function automatic bit up();
    return state == 1;
  endfunction

  function automatic bit dn();
    return state == -1;
  endfunction

  task automatic reset();
    state = 0;
  endtask
endmodule

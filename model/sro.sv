module sro;
  real fl, fh;
  real gain = 1.0;
  // ring-order crossings ph1 .. ph8, ph0, ph1 .. ph8, ph0 as fractions of a period, the last at 1
  real crossing [0:17];

  real phase;

  task automatic advance(input real dt, input bit ctl);
    phase = phase + dt * (ctl ? fl + gain * (fh - fl) : fl);
  endtask

  // stage k toggles at crossings k - 1 and k + 8 of the list (k = 0 at 8 and 17)
  function automatic bit level(input int stage);
    int first;
    first = (stage + 8) % 9;
    return ((int'($floor(phase - crossing[first])) + int'($floor(phase - crossing[first + 9]))) & 1) != 0;
  endfunction

  function automatic logic [8:0] stages();
    logic [8:0] word;
    for (int k = 0; k < 9; k++)
      word[k] = level(k);
    return word;
  endfunction

  task automatic reset();
    phase = 0.0;
  endtask
endmodule

module noise_source;
  longint unsigned state = 64'h9e3779b97f4a7c15;
  real spare;
  bit has_spare = 0;

  // splitmix64 spreads a small seed over the whole state
  task automatic seed(input longint unsigned value);
    longint unsigned z;
    z = value + 64'h9e3779b97f4a7c15;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    state = z ^ (z >> 31);
    if (state == 0)
      state = 64'h9e3779b97f4a7c15;
    has_spare = 0;
  endtask

  // xorshift64*
  function automatic real uniform();
    longint unsigned x;
    x = state;
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    state = x;
    x = x * 64'h2545f4914f6cdd1d;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller, both values used in turn
  function automatic real normal();
    real radius, angle;
    if (has_spare) begin
      has_spare = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    spare = radius * $sin(angle);
    has_spare = 1;
    return radius * $cos(angle);
  endfunction
endmodule

module noise_source #(parameter int COUNT = 1);
  // one independent stream a channel
  longint unsigned state [0:COUNT-1];
  real spare [0:COUNT-1];
  bit has_spare [0:COUNT-1];

  // splitmix64 spreads a small seed over the whole state
  task automatic seed(input longint unsigned value, input int channel = 0);
    longint unsigned z;
    z = value + 64'h9e3779b97f4a7c15;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    state[channel] = z ^ (z >> 31);
    if (state[channel] == 0)
      state[channel] = 64'h9e3779b97f4a7c15;
    has_spare[channel] = 0;
  endtask

  // xorshift64*
  function automatic real uniform(input int channel = 0);
    longint unsigned x;
    x = state[channel];
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    state[channel] = x;
    x = x * 64'h2545f4914f6cdd1d;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller, both values used in turn
  function automatic real normal(input int channel = 0);
    real radius, angle;
    if (has_spare[channel]) begin
      has_spare[channel] = 0;
      return spare[channel];
    end
    radius = $sqrt(-2.0 * $ln(uniform(channel)));
    angle = 6.283185307179586 * uniform(channel);
    spare[channel] = radius * $sin(angle);
    has_spare[channel] = 1;
    return radius * $cos(angle);
  endfunction
endmodule

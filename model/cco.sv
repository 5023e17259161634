module cco;
  // f(I) and Vtop(I) as cubics about the characterised centre current i0
  real i0, f0, f1, f2, f3, v0, v1, v2, v3;
  real resistance;
  real gain = 1.0;
  real diffusion;

  real phase, current, frequency, drift;

  function automatic real tuning(input real i);
    real d;
    d = i - i0;
    return f0 + gain * (f1 * d + f2 * d * d + f3 * d * d * d);
  endfunction

  function automatic real top_voltage(input real i);
    real d;
    d = i - i0;
    return v0 + v1 * d + v2 * d * d + v3 * d * d * d;
  endfunction

  // top node: I = Idac + (v_side - Vtop(I)) / (Rin + Rsource), by Newton from the last solution
  task automatic settle_node(input real dac_current, input real side_voltage);
    real residual, slope;
    for (int k = 0; k < 4; k++) begin
      residual = current - dac_current - (side_voltage - top_voltage(current)) / resistance;
      slope = 1.0 + (v1 + 2.0 * v2 * (current - i0) + 3.0 * v3 * (current - i0) ** 2) / resistance;
      current = current - residual / slope;
    end
    frequency = tuning(current) + drift;
    if (frequency < 1e3)
      frequency = 1e3;
  endtask

  // white frequency noise held over one clock period, so the phase walks at the ring's diffusion
  task automatic diffuse(input real normal, input real period);
    drift = normal * $sqrt(diffusion / (2.0 * period));
  endtask

  function automatic real time_to_tap();
    return ($floor(phase) + 1.0 - phase) / frequency;
  endfunction

  task automatic advance(input real dt);
    phase = phase + frequency * dt;
  endtask

  task automatic tap();
    phase = $floor(phase + 0.5);
  endtask

  task automatic reset(input real start);
    phase = start;
    current = i0;
    drift = 0.0;
    frequency = f0;
  endtask
endmodule

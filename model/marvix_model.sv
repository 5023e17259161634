module marvix_model (
  input logic clk,
  input logic en,
  input real vin,
  output logic [8:0] a,
  output logic [8:0] b,
  output logic chop
);
  cco cco_p ();
  cco cco_n ();
  pfd pfd ();
  sro sro_a ();
  sro sro_b ();
  sampler sampler_a ();
  sampler sampler_b ();
  chop chop_cell ();
  dac dac ();
  noise_source noise_p ();
  noise_source noise_n ();
  noise_source noise_input ();
  noise_source noise_bias ();
  flicker gain_flicker ();
  flicker #(.COUNT(18)) unit_flicker ();

  real period, common_v, delay, band;
  real input_sigma, gain_sigma;
  real input_error, gain_thermal_error, gain_flicker_error;
  real cco_p_factor, cco_n_factor, input_factor, gain_thermal_factor, gain_flicker_factor, unit_flicker_factor;
  real vin_last;
  bit running = 0;

  // largest CCO phase difference seen at the PFD since the last clear_peak
  real pfd_phase = 0.0;
  real pfd_phase_peak = 0.0;

  // parameter file: one name and value a line
  string names [0:255];
  real values [0:255];
  int count = 0;

  task automatic read_parameters(input string path);
    int fd, fields;
    string name;
    real number;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "marvix_model: cannot open %s", path);
    while (!$feof(fd)) begin
      fields = $fscanf(fd, "%s %f\n", name, number);
      if (fields == 2) begin
        names[count] = name;
        values[count] = number;
        count++;
      end else if (fields > 0)
        $fatal(1, "marvix_model: unreadable line in %s after %s", path, name);
    end
    $fclose(fd);
  endtask

  function automatic real parameter_value(input string wanted);
    for (int k = count - 1; k >= 0; k--)
      if (names[k] == wanted)
        return values[k];
    $fatal(1, "marvix_model: the parameter file has no %s", wanted);
    return 0.0;
  endfunction

  // a plusarg overrides the file, for the gain and delay cases
  function automatic real setting(input string wanted);
    real number;
    if ($value$plusargs({wanted, "=%f"}, number))
      return number;
    return parameter_value(wanted);
  endfunction

  // each noise term's rms scales by its plusarg, 1 unless given; its stream runs on at 0
  function automatic real noise_factor(input string wanted);
    real number;
    if (!$value$plusargs({wanted, "=%f"}, number))
      return 1.0;
    if (!(number >= 0.0))
      $fatal(1, "marvix_model: +%s must be 0 or more", wanted);
    return number;
  endfunction

  initial begin
    string path;
    int seed, equal_units;
    real mean_unit, low;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "marvix_model: no +params=PATH");
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    read_parameters(path);

    period = parameter_value("period_s");
    common_v = parameter_value("common_v");
    band = parameter_value("band_hz");
    delay = setting("delay_periods") * period;
    if (delay < 0.0 || delay >= period)
      $fatal(1, "marvix_model: the DAC delay must lie within one period");

    configure_cco_p();
    configure_cco_n();
    configure_sro_a();
    configure_sro_b();
    for (int k = 0; k < 18; k++)
      dac.unit[k] = parameter_value($sformatf("dac_unit%0d_a", k));
    if ($value$plusargs("equal_units=%d", equal_units) && equal_units != 0) begin
      mean_unit = 0.0;
      for (int k = 0; k < 18; k++)
        mean_unit = mean_unit + dac.unit[k] / 18.0;
      for (int k = 0; k < 18; k++)
        dac.unit[k] = mean_unit;
    end

    // in-band rms held for a clock, white up to fs / 2
    input_sigma = parameter_value("input_noise_vrms") * $sqrt(0.5 / (period * band));
    gain_sigma = parameter_value("gain_noise_rms") * $sqrt(0.5 / (period * band));

    // 1/f parts from the lowest pole to fs / 2: vbp's scaled by the unit's gm/Id, and each unit's own
    low = parameter_value("flicker_low_hz");
    gain_flicker.configure(parameter_value("dac_gm_id_per_v") ** 2 * parameter_value("vbp_flicker_1hz_v2_per_hz"),
        parameter_value("vbp_flicker_alpha"), low, period);
    unit_flicker.configure(parameter_value("unit_flicker_1hz_a2_per_hz"), parameter_value("unit_flicker_alpha"),
        low, period);

    cco_p_factor = noise_factor("cco_p_noise");
    cco_n_factor = noise_factor("cco_n_noise");
    input_factor = noise_factor("input_noise");
    gain_thermal_factor = noise_factor("gain_thermal_noise");
    gain_flicker_factor = noise_factor("gain_flicker_noise");
    unit_flicker_factor = noise_factor("unit_flicker_noise");

    // streams 4 seed to 4 seed + 3 as before the 1/f terms; theirs sit above 2^32, so no seed
    // gives any two terms one stream
    noise_p.seed(4 * seed);
    noise_n.seed(4 * seed + 1);
    noise_input.seed(4 * seed + 2);
    noise_bias.seed(4 * seed + 3);
    gain_flicker.seed(1, seed);
    unit_flicker.seed(2, seed);
    reset();
  end

  // Verilog has no loops over instance names, so each block is set up on its own
  task automatic configure_cco_p();
    cco_p.i0 = parameter_value("cco_p_i0_a");
    cco_p.f0 = parameter_value("cco_p_f0_hz");
    cco_p.f1 = parameter_value("cco_p_f1_hz_per_a");
    cco_p.f2 = parameter_value("cco_p_f2_hz_per_a2");
    cco_p.f3 = parameter_value("cco_p_f3_hz_per_a3");
    cco_p.v0 = parameter_value("cco_p_v0_v");
    cco_p.v1 = parameter_value("cco_p_v1_v_per_a");
    cco_p.v2 = parameter_value("cco_p_v2_v_per_a2");
    cco_p.v3 = parameter_value("cco_p_v3_v_per_a3");
    cco_p.diffusion = parameter_value("cco_p_fm_noise_hz2_per_hz");
    cco_p.resistance = parameter_value("rin_p_ohm") + parameter_value("rsource_ohm");
    cco_p.gain = setting("cco_gain");
  endtask

  task automatic configure_cco_n();
    cco_n.i0 = parameter_value("cco_n_i0_a");
    cco_n.f0 = parameter_value("cco_n_f0_hz");
    cco_n.f1 = parameter_value("cco_n_f1_hz_per_a");
    cco_n.f2 = parameter_value("cco_n_f2_hz_per_a2");
    cco_n.f3 = parameter_value("cco_n_f3_hz_per_a3");
    cco_n.v0 = parameter_value("cco_n_v0_v");
    cco_n.v1 = parameter_value("cco_n_v1_v_per_a");
    cco_n.v2 = parameter_value("cco_n_v2_v_per_a2");
    cco_n.v3 = parameter_value("cco_n_v3_v_per_a3");
    cco_n.diffusion = parameter_value("cco_n_fm_noise_hz2_per_hz");
    cco_n.resistance = parameter_value("rin_n_ohm") + parameter_value("rsource_ohm");
    cco_n.gain = setting("cco_gain");
  endtask

  task automatic configure_sro_a();
    sro_a.fl = parameter_value("sro_a_fl_hz");
    sro_a.fh = parameter_value("sro_a_fh_hz");
    sro_a.gain = setting("sro_gain");
    for (int k = 0; k < 18; k++)
      sro_a.crossing[k] = parameter_value($sformatf("sro_a_crossing%0d", k));
  endtask

  task automatic configure_sro_b();
    sro_b.fl = parameter_value("sro_b_fl_hz");
    sro_b.fh = parameter_value("sro_b_fh_hz");
    sro_b.gain = setting("sro_gain");
    for (int k = 0; k < 18; k++)
      sro_b.crossing[k] = parameter_value($sformatf("sro_b_crossing%0d", k));
  endtask

  task automatic reset();
    cco_p.reset(0.0);
    cco_n.reset(0.0);
    pfd.reset();
    sro_a.reset();
    sro_b.reset();
    sampler_a.reset();
    sampler_b.reset();
    chop_cell.reset();
    dac.reset();
    pfd_phase = 0.0;
    running = 0;
  endtask

  task automatic clear_peak();
    pfd_phase_peak = 0.0;
  endtask

  task automatic watch_phase();
    pfd_phase = cco_p.phase - cco_n.phase;
    if (pfd_phase > pfd_phase_peak)
      pfd_phase_peak = pfd_phase;
    if (-pfd_phase > pfd_phase_peak)
      pfd_phase_peak = -pfd_phase;
  endtask

  // one clock period from the last rising edge to this one, event by event: a tap of either CCO,
  // the DAC update, or a node solve every eighth of a period while vin moves
  task automatic run_period(input real v_start, input real v_end);
    real t, solve_end, dt, dt_p, dt_n, v;
    int slice;

    // every stream draws each period whatever its factor
    cco_p.diffuse(cco_p_factor * noise_p.normal(), period);
    cco_n.diffuse(cco_n_factor * noise_n.normal(), period);
    input_error = input_factor * input_sigma * noise_input.normal();
    gain_thermal_error = gain_thermal_factor * gain_sigma * noise_bias.normal();
    gain_flicker.step();
    unit_flicker.step();
    gain_flicker_error = gain_flicker_factor * gain_flicker.value[0];
    dac.gain_error = gain_thermal_error + gain_flicker_error;
    for (int k = 0; k < 18; k++)
      dac.flicker[k] = unit_flicker_factor * unit_flicker.value[k];

    t = 0.0;
    slice = 0;
    while (t < period) begin
      if (dac.pending && dac.update_at <= t)
        dac.apply();
      slice++;
      solve_end = slice * period / 8.0;
      if (dac.pending && dac.update_at > t && dac.update_at < solve_end) begin
        solve_end = dac.update_at;
        slice--;
      end
      v = v_start + (v_end - v_start) * (t + solve_end) / (2.0 * period) + input_error;
      cco_p.settle_node(dac.current_p(), common_v + v / 2.0);
      cco_n.settle_node(dac.current_n(), common_v - v / 2.0);

      while (t < solve_end) begin
        dt_p = cco_p.time_to_tap();
        dt_n = cco_n.time_to_tap();
        dt = solve_end - t;
        if (dt_p < dt)
          dt = dt_p;
        if (dt_n < dt)
          dt = dt_n;
        cco_p.advance(dt);
        cco_n.advance(dt);
        sro_a.advance(dt, pfd.up());
        sro_b.advance(dt, pfd.dn());
        t = (dt == solve_end - t) ? solve_end : t + dt;
        if (dt == dt_p) begin
          cco_p.tap();
          pfd.edge_a();
        end
        if (dt == dt_n) begin
          cco_n.tap();
          pfd.edge_b();
        end
        watch_phase();
      end
    end
  endtask

  always @(posedge clk or negedge en) begin
    if (!en) begin
      reset();
      a <= '0;
      b <= '0;
      chop <= 0;
    end else if (!running) begin
      running = 1;
      vin_last = vin;
    end else begin
      run_period(vin_last, vin);
      vin_last = vin;

      sampler_a.clock(sro_a.stages());
      sampler_b.clock(sro_b.stages());
      chop_cell.clock();
      dac.load(chop_cell.word_a(sampler_a.d, sampler_b.d), chop_cell.word_b(sampler_a.d, sampler_b.d),
          chop_cell.swap, delay);

      a <= chop_cell.word_a(sampler_a.d, sampler_b.d);
      b <= chop_cell.word_b(sampler_a.d, sampler_b.d);
      chop <= chop_cell.swap;
    end
  end
endmodule

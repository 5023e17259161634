module flicker #(parameter int COUNT = 1);
  // first-order low-pass sections, two a decade from the lowest pole to the first at or above fs / 2
  localparam int PER_DECADE = 2;
  localparam int LIMIT = 40;
  localparam real PI = 3.141592653589793;

  noise_source #(.COUNT(COUNT)) source ();

  int sections = 0;
  real pole [0:LIMIT-1];
  real drive [0:LIMIT-1];
  real spread [0:LIMIT-1];
  real state [0:COUNT-1][0:LIMIT-1];
  real value [0:COUNT-1];

  // A section x[n] = a x[n-1] + b w[n] has the one-sided density 2 T b^2 / (1 - 2 a cos(wT) + a^2),
  // a plateau of 2 T b^2 / (1 - a)^2 below its pole p. Plateaus of c K p^-alpha at poles spaced by
  // ln(10) / PER_DECADE in ln p sum to K f^-alpha between the end poles when
  // c = ln(10) / PER_DECADE * (2 / pi) sin(pi alpha / 2).
  task automatic configure(input real level, input real slope, input real low, input real period);
    real scale, frequency, plateau;
    if (!(slope > 0.0 && slope < 2.0))
      $fatal(1, "flicker: a slope of %f lies outside 0 to 2", slope);
    if (!(level >= 0.0))
      $fatal(1, "flicker: a level of %g is negative", level);
    if (!(low > 0.0 && low < 0.5 / period))
      $fatal(1, "flicker: the lowest pole %g Hz lies outside 0 to fs / 2", low);
    scale = $ln(10.0) / PER_DECADE * 2.0 / PI * $sin(PI * slope / 2.0);
    sections = 0;
    do begin
      if (sections == LIMIT)
        $fatal(1, "flicker: more than %0d sections from %g Hz", LIMIT, low);
      frequency = low * $pow(10.0, real'(sections) / PER_DECADE);
      plateau = scale * level * $pow(frequency, -slope);
      pole[sections] = $exp(-2.0 * PI * frequency * period);
      drive[sections] = (1.0 - pole[sections]) * $sqrt(plateau / (2.0 * period));
      spread[sections] = drive[sections] / $sqrt(1.0 - pole[sections] * pole[sections]);
      sections++;
    end while (frequency < 0.5 / period);
  endtask

  // stream first + k of the seed drives sequence k, which starts in its stationary state
  task automatic seed(input int first, input int number);
    for (int k = 0; k < COUNT; k++) begin
      source.seed({32'(first + k), 32'(number)}, k);
      value[k] = 0.0;
      for (int j = 0; j < sections; j++) begin
        state[k][j] = spread[j] * source.normal(k);
        value[k] = value[k] + state[k][j];
      end
    end
  endtask

  task automatic step();
    for (int k = 0; k < COUNT; k++) begin
      value[k] = 0.0;
      for (int j = 0; j < sections; j++) begin
        state[k][j] = pole[j] * state[k][j] + drive[j] * source.normal(k);
        value[k] = value[k] + state[k][j];
      end
    end
  endtask
endmodule

`timescale 1ns / 1ps
module bench;
  logic clk = 0;
  logic en = 0;
  real vin = 0.0;
  logic [8:0] a, b;
  logic chop;

  marvix_model dut (.clk(clk), .en(en), .vin(vin), .a(a), .b(b), .chop(chop));

  // full scale is 0.4 V differential
  real full_scale_v = 0.4;
  real level = 0.0;
  real amplitude_dbfs = 0.0;
  real frequency_hz = 0.0;
  int cycles = 65536;
  int settle = 256;
  string codes_path, peak_path;
  int codes_file;
  int cycle = 0;
  real amplitude_v;

  always #31.25 clk = ~clk;

  function automatic int ones(input logic [8:0] word);
    int sum = 0;
    for (int k = 0; k < 9; k++)
      sum += word[k];
    return sum;
  endfunction

  // vin changes at the falling edge, where the model does not read it; the value is the input at
  // the next rising edge
  always @(negedge clk) begin
    real t;
    t = (cycle + 1) * 62.5e-9;
    if (frequency_hz > 0.0)
      vin = amplitude_v * $sin(6.283185307179586 * frequency_hz * t);
    else
      vin = level * full_scale_v;
  end

  always @(posedge clk) begin
    if (en) begin
      #1;
      if (cycle >= settle)
        $fdisplay(codes_file, "%0d", chop ? ones(b) - ones(a) : ones(a) - ones(b));
      if (cycle == settle)
        dut.clear_peak();
      cycle++;
      if (cycle == settle + cycles) begin
        write_peak();
        $fclose(codes_file);
        $finish;
      end
    end
  end

  task automatic write_peak();
    int fd;
    fd = $fopen(peak_path, "w");
    $fdisplay(fd, "%.6f", dut.pfd_phase_peak);
    $fclose(fd);
  endtask

  initial begin
    void'($value$plusargs("dc=%f", level));
    void'($value$plusargs("dbfs=%f", amplitude_dbfs));
    void'($value$plusargs("fin=%f", frequency_hz));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("settle=%d", settle));
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "bench: no +codes=PATH");
    if (!$value$plusargs("peak=%s", peak_path))
      peak_path = {codes_path, ".peak"};
    amplitude_v = full_scale_v * $pow(10.0, amplitude_dbfs / 20.0);
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0)
      $fatal(1, "bench: cannot write %s", codes_path);
    #40 en = 1;
  end
endmodule

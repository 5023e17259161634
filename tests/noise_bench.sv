`timescale 1ns / 1ps
module noise_bench;
  logic clk = 0;
  logic en = 0;
  real vin = 0.0;
  logic [8:0] a, b;
  logic chop;

  marvix_model dut (.clk(clk), .en(en), .vin(vin), .a(a), .b(b), .chop(chop));

  int cycles = 4096;
  int cycle = 0;
  string what, record_path;
  int record;

  always #31.25 clk = ~clk;

  // one line a period, just after the model has drawn its noise: every term (terms), or the gain
  // flicker and one unit's (flicker)
  always @(posedge clk) begin
    if (en) begin
      #1;
      if (cycle > 0) begin
        if (what == "terms") begin
          $fwrite(record, "%.12e %.12e %.12e %.12e %.12e", dut.cco_p.drift, dut.cco_n.drift, dut.input_error,
              dut.gain_thermal_error, dut.gain_flicker_error);
          for (int k = 0; k < 18; k++)
            $fwrite(record, " %.12e", dut.dac.flicker[k]);
          $fwrite(record, "\n");
        end else
          $fwrite(record, "%.12e %.12e\n", dut.gain_flicker_error, dut.dac.flicker[0]);
      end
      cycle++;
      if (cycle > cycles) begin
        $fclose(record);
        $finish;
      end
    end
  end

  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    if (!$value$plusargs("what=%s", what) || (what != "terms" && what != "flicker" && what != "units"))
      $fatal(1, "noise_bench: +what=terms, flicker or units");
    if (!$value$plusargs("record=%s", record_path))
      $fatal(1, "noise_bench: no +record=PATH");
    record = $fopen(record_path, "w");
    if (record == 0)
      $fatal(1, "noise_bench: cannot write %s", record_path);

    // the unit currents as the model takes them
    if (what == "units") begin
      #1;
      for (int k = 0; k < 18; k++)
        $fwrite(record, "%.12e\n", dut.dac.unit[k]);
      $fclose(record);
      $finish;
    end
    #40 en = 1;
  end
endmodule

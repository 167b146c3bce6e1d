`timescale 1ns / 1fs

module model_bench;

  logic en;
  logic [5:0] code;
  real v1;
  real v2;
  logic clk_osc;

  real enable_s;
  real stop_s;
  int unsigned value;
  string wave;
  int wave_file;

  ishquadosc_model dut (
    .en(en),
    .code(code),
    .v1(v1),
    .v2(v2),
    .clk_osc(clk_osc)
  );

  initial begin
    en = 1'b0;
    if (!$value$plusargs("code=%d", value) || value > 63)
      $fatal(1, "model_bench: plusarg +code=<0..63> is missing or out of range");
    code = value[5:0];
    if (!$value$plusargs("enable_s=%f", enable_s) || !$value$plusargs("stop_s=%f", stop_s)
        || enable_s < 0.0 || stop_s <= enable_s)
      $fatal(1, "model_bench: plusargs +enable_s and +stop_s are missing or out of order");
    wave_file = 0;
    if ($value$plusargs("wave=%s", wave)) begin
      wave_file = $fopen(wave, "w");
      if (wave_file == 0)
        $fatal(1, "model_bench: can't write %s", wave);
      $fdisplay(wave_file, "time v1 v2 clk_osc");
    end

    #(enable_s * 1e9) en = 1'b1;
    #((stop_s - enable_s) * 1e9);
    if (wave_file != 0)
      $fclose(wave_file);
    $display("end %.15e", $realtime * 1e-9);
    $finish;
  end

  // clk_osc's edges, and v1 and v2 when asked
  always @(posedge clk_osc)
    $display("rise %.15e", $realtime * 1e-9);

  always @(v1)
    if (wave_file != 0)
      $fdisplay(wave_file, "%.12e %.9e %.9e %b", $realtime * 1e-9, v1, v2, clk_osc);

endmodule

`timescale 1ns / 1fs

module trim_bench;

  logic clk;
  logic rst_n;
  logic start;
  logic en;
  logic [15:0] target;
  logic [5:0] code;
  logic done;
  logic err;
  real v1;
  real v2;
  logic clk_osc;

  real timeout_s;
  int unsigned value;

  ishquadosc_model oscillator (
    .en(en),
    .code(code),
    .v1(v1),
    .v2(v2),
    .clk_osc(clk_osc)
  );

  trim search (
    .clk(clk),
    .rst_n(rst_n),
    .start(start),
    .osc(clk_osc),
    .target(target),
    .code(code),
    .done(done),
    .err(err)
  );

  // 10 MHz bench clock
  initial begin
    clk = 1'b0;
    forever #50 clk = ~clk;
  end

  initial begin
    rst_n = 1'b0;
    start = 1'b0;
    en = 1'b0;
    if (!$value$plusargs("target=%d", value) || value > 16'hffff)
      $fatal(1, "trim_bench: plusarg +target=<count> is missing or too large");
    target = value[15:0];
    if (!$value$plusargs("timeout_s=%f", timeout_s) || timeout_s <= 0.0)
      $fatal(1, "trim_bench: plusarg +timeout_s=<s> is missing");

    // enable and start together: the first count waits for the start-up
    #1000 rst_n = 1'b1;
    #1000 en = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;

    fork : search_or_timeout
      wait (done === 1'b1);
      #(timeout_s * 1e9);
    join_any
    disable search_or_timeout;

    $display("code = %0d", code);
    $display("done = %0d", done === 1'b1);
    $display("err = %0d", err === 1'b1 || $isunknown(err));
    $display("end %.15e", $realtime * 1e-9);
    $finish(0);
  end

endmodule

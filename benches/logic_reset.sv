`timescale 1ns / 1ps

module logic_reset;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic osc = 1'bx;
  logic [15:0] target = 'x;
  logic [5:0] code;
  logic done;
  logic err;
  int unknown = 0;

  trim dut (
    .clk(clk),
    .rst_n(rst_n),
    .start(start),
    .osc(osc),
    .target(target),
    .code(code),
    .done(done),
    .err(err)
  );

  always #50 clk = ~clk;

  task automatic sample(input string when);
    logic [7:0] outputs;
    outputs = {code, done, err};
    for (int i = 0; i < 8; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
    $display("reset test %s: code %b done %b err %b", when, code, done, err);
  endtask

  // the flops power up unknown, osc and target stay unknown throughout,
  // and reset is asserted between clock edges
  initial begin
    #120 rst_n = 1'b0;
    #1 sample("in reset, before a clock edge");
    #400 rst_n = 1'b1;
    #1 sample("at release");
    repeat (4) @(posedge clk);
    #1 sample("four clock cycles after release");
    $display("x_outputs = %0d", unknown);
    $finish;
  end

endmodule

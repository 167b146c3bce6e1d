`timescale 1ns / 1ps

module logic_bench;

  localparam real CLK_HZ = 10.0e6;
  localparam real PERIODS = 256.0;
  localparam logic [5:0] CODE_CENTRE = 6'd32;

  // a search takes at most 8 counts of 256 periods of 64 clk cycles, with their waits
  localparam real LIMIT_NS = 20.0e6;
  localparam real RESET_AT_NS = 1.5e6;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic en = 1'b0;
  logic glitch = 1'b0;
  logic [15:0] target = '0;
  logic [5:0] code;
  logic done;
  logic err;
  logic clk_osc;
  logic osc;
  real v1;
  real v2;

  string case_name = "";
  string scenario = "";
  string expect_outcome = "";
  real a_s = 0.0;
  real b_s = 0.0;
  int failures = 0;

  assign osc = clk_osc ^ glitch;

  ishquadosc_model model (
    .en(en),
    .code(code),
    .v1(v1),
    .v2(v2),
    .clk_osc(clk_osc)
  );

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

  // chatter: a 40 ns glitch 150 ns after every osc edge
  always @(clk_osc) begin
    if (scenario == "chatter") begin
      #150 glitch = 1'b1;
      #40 glitch = 1'b0;
    end
  end

  function automatic real frequency(input int c);
    return 1.0 / (a_s + b_s * c);
  endfunction

  function automatic real distance(input int c, input real f_target);
    real d;
    d = frequency(c) - f_target;
    return (d < 0.0) ? -d : d;
  endfunction

  function automatic int nearest_code(input real f_target);
    int best;
    best = 0;
    for (int c = 1; c < 64; c++)
      if (distance(c, f_target) < distance(best, f_target)) best = c;
    return best;
  endfunction

  task automatic check(input string what, input bit ok);
    if (!ok) begin
      failures++;
      $display("case %s: miss: %s", case_name, what);
    end
  endtask

  task automatic pulse_start;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic wait_done(output bit finished);
    realtime limit;
    limit = $realtime + LIMIT_NS;
    while (done !== 1'b1 && $realtime < limit) @(posedge clk);
    finished = (done === 1'b1);
  endtask

  // near ties: the count's 0.04% and the count-against-frequency metric
  // can pick the neighbour where both lie within 0.1% of each other
  function automatic bit near_enough(input int c, input int best, input real f_target);
    return (c == best)
        || ((c - best == 1 || best - c == 1)
            && distance(c, f_target) - distance(best, f_target) <= 1.0e-3 * f_target);
  endfunction

  initial begin
    bit finished;
    logic [5:0] held_code;
    logic held_err;
    int target_cycles;
    int best;
    real f_target;

    if (!$value$plusargs("case=%s", case_name)
        || !$value$plusargs("scenario=%s", scenario)
        || !$value$plusargs("expect=%s", expect_outcome)
        || !$value$plusargs("target=%d", target_cycles)
        || !$value$plusargs("a_s=%f", a_s)
        || !$value$plusargs("b_s=%f", b_s)) begin
      $display("logic_bench: a plusarg is missing");
      $fatal(1);
    end

    target = target_cycles[15:0];
    f_target = PERIODS * CLK_HZ / target_cycles;
    best = nearest_code(f_target);
    en = (scenario != "no_edges");

    #200 rst_n = 1'b1;
    #1000 pulse_start();

    // reset mid-search
    if (scenario == "reset_mid") begin
      #(RESET_AT_NS);
      check("busy at the reset", done === 1'b0);
      rst_n = 1'b0;
      #1;
      check("code 32 in reset", code === CODE_CENTRE);
      check("done low in reset", done === 1'b0);
      check("err low in reset", err === 1'b0);
      #300 rst_n = 1'b1;
      #1000 pulse_start();
    end

    wait_done(finished);
    check("done within the limit", finished);

    if (finished) begin
      if (expect_outcome == "nearest") begin
        check("err low", err === 1'b0);
        check("nearest code", near_enough(code, best, f_target));
      end else if (expect_outcome == "centre") begin
        check("err high", err === 1'b1);
        check("code 32", code === CODE_CENTRE);
      end else if (expect_outcome == "code0") begin
        check("err high", err === 1'b1);
        check("code 0", code === 6'd0 && best == 0);
      end else if (expect_outcome == "code63") begin
        check("err high", err === 1'b1);
        check("code 63", code === 6'd63 && best == 63);
      end else begin
        $display("logic_bench: unknown outcome %s", expect_outcome);
        $fatal(1);
      end

      $display("case %s: done at %0.1f us, err %b, code %0d (%0.4f MHz), nearest %0d (%0.4f MHz), target %0.4f MHz",
               case_name, $realtime / 1.0e3, err, code, frequency(code) / 1.0e6, best,
               frequency(best) / 1.0e6, f_target / 1.0e6);
    end

    // outputs hold after done
    if (finished) begin
      held_code = code;
      held_err = err;
      #(20.0e3);
      check("outputs held after done", done === 1'b1 && code === held_code && err === held_err);
    end

    $display("case_failures %s %0d", case_name, failures);
    $finish;
  end

endmodule

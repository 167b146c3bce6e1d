`timescale 1ns / 1fs

module ishquadosc_model (
  input  logic       en,
  input  logic [5:0] code,
  output real        v1,       // volts about vcm
  output real        v2,
  output logic       clk_osc   // from v2's sign
);

  localparam real PI = 3.14159265358979323846;

  // fitted at the corner, every one required
  real a_s;         // 1/f = a_s + b_s*steps[code]
  real b_s;
  real amp_v;       // settled amplitude of v1
  real h2;          // second and third harmonics of v1, relative to its fundamental
  real h3;
  real v2_ratio;    // |V2/V1|
  real phase_deg;   // lag of v2 behind v1
  real tstart_s;    // enable to within 10% of amp_v

  // capacitance of the arrays at each code above code 0, in units of
  // (C(63) - C(0))/63; ideal binary arrays unless +steps=<file> gives one line a code
  real steps [0:63];

  // v1 and v2 are sampled every step_s; clk_osc edges are scheduled at their exact times
  real step_s = 10e-9;

  real tau;         // envelope time constant
  real offset;      // phase_deg - 90 deg, in radians
  real w;
  real t_on;        // time of the enable edge
  real t_anchor;    // time of the last frequency change
  real theta_anchor;
  longint crossing; // index of v2's next zero crossing, rising when even
  logic ready;
  logic running;
  event retime;

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  function automatic real omega(input logic [5:0] c);
    return 2.0 * PI / (a_s + b_s * steps[c]);
  endfunction

  function automatic real theta(input real t);
    return theta_anchor + w * (t - t_anchor);
  endfunction

  function automatic real envelope(input real t);
    return amp_v * (1.0 - $exp(-(t - t_on) / tau));
  endfunction

  function automatic real edge_time(input longint n);
    return t_anchor + (n * PI + offset - theta_anchor) / w;
  endfunction

  // The wait is clamped at zero because a code change can land on an edge
  // and leave it a rounding error in the past.
  function automatic real wait_ns(input longint n);
    real t;
    t = edge_time(n) - now_s();
    return (t > 0.0 ? t : 0.0) * 1e9;
  endfunction

  task automatic sample();
    real t, wt, a;
    if (!running) begin
      v1 = 0.0;
      v2 = 0.0;
    end else begin
      t = now_s();
      wt = theta(t);
      a = envelope(t);
      v1 = a * ($cos(wt) + h2 * $cos(2.0 * wt) + h3 * $cos(3.0 * wt));
      v2 = v2_ratio * a * $sin(wt - offset);
    end
  endtask

  task automatic read_steps();
    string path;
    integer file, count;
    for (int c = 0; c < 64; c++)
      steps[c] = c;
    if (!$value$plusargs("steps=%s", path))
      return;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "ishquadosc_model: can't open the step table %s", path);
    for (int c = 0; c < 64; c++) begin
      count = $fscanf(file, "%f", steps[c]);
      if (count != 1)
        $fatal(1, "ishquadosc_model: the step table %s ends before code %0d", path, c);
    end
    $fclose(file);
    for (int c = 1; c < 64; c++)
      if (steps[c] <= steps[c - 1])
        $fatal(1, "ishquadosc_model: the step table %s does not rise at code %0d", path, c);
  endtask

  task automatic require(input string name, output real value);
    string format;
    format = {name, "=%f"};
    if (!$value$plusargs(format, value))
      $fatal(1, "ishquadosc_model: plusarg +%s=<value> is missing", name);
  endtask

  // parameters at time 0, then the sampling of v1 and v2
  initial begin
    ready = 1'b0;
    running = 1'b0;
    clk_osc = 1'b0;
    v1 = 0.0;
    v2 = 0.0;
    require("a_s", a_s);
    require("b_s", b_s);
    require("amp_v", amp_v);
    require("h2", h2);
    require("h3", h3);
    require("v2_ratio", v2_ratio);
    require("phase_deg", phase_deg);
    require("tstart_s", tstart_s);
    void'($value$plusargs("step_s=%f", step_s));
    read_steps();
    if (a_s <= 0.0 || a_s + b_s * steps[0] <= 0.0 || a_s + b_s * steps[63] <= 0.0)
      $fatal(1, "ishquadosc_model: period a_s + b_s*steps[code] not positive over the codes");
    if (amp_v < 0.0 || v2_ratio < 0.0 || tstart_s <= 0.0 || step_s <= 0.0)
      $fatal(1, "ishquadosc_model: amp_v, v2_ratio, tstart_s or step_s out of range");

    // A(t) reaches 90% of amp_v at tstart_s
    tau = tstart_s / $ln(10.0);
    offset = (phase_deg - 90.0) * PI / 180.0;
    ready = 1'b1;
    forever begin
      sample();
      #(step_s * 1e9);
    end
  end

  // enable and code
  // An unknown code stops the oscillator, so that an undriven code can't
  // pass as a frequency.
  always @(en or code or ready) begin
    if (ready && en === 1'b1 && !$isunknown(code)) begin
      if (!running) begin
        t_on = now_s();
        t_anchor = t_on;
        theta_anchor = 0.0;
        w = omega(code);
        crossing = longint'($floor(-offset / PI)) + 1;
        clk_osc = crossing[0];
        running = 1'b1;
      end else begin
        // phase continuous across a code change
        theta_anchor = theta(now_s());
        t_anchor = now_s();
        w = omega(code);
      end
    end else begin
      running = 1'b0;
      clk_osc = (ready && en === 1'b1) ? 1'bx : 1'b0;
    end
    sample();
    ->retime;
  end

  // clk_osc at v2's zero crossings
  always begin
    wait (running);
    fork : pending
      begin
        #(wait_ns(crossing));
        clk_osc = !crossing[0];
        crossing = crossing + 1;
      end
      @(retime);
    join_any
    disable fork;
  end

endmodule

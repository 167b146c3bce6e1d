# Model


model/ishquadosc_model.sv is a real-number SystemVerilog model of the IP
at its pins, on which the trim logic is tested. Every parameter is fitted
at the corner by the model bench and read from a plusarg at time 0. The
model holds no fitted value of its own and stops with an error when one
is missing.

| port | direction | function |
|---|---|---|
| en | input | enable; low holds v1 and v2 at 0 and clk_osc low |
| code[5:0] | input | capacitor code; an unknown code holds v1 and v2 at 0 and clk_osc unknown |
| v1, v2 | output, real | outputs in volts about vcm |
| clk_osc | output | high while v2 > 0 |

With t_en the time at which en rose and theta the phase of v1:

    d(theta)/dt = 2 pi / (a_s + b_s n(code)),   theta(t_en) = 0, continuous across a code change
    A(t)        = amp_v (1 - exp(-(t - t_en) ln(10) / tstart_s))
    v1          = A(t) (cos theta + h2 cos 2 theta + h3 cos 3 theta)
    v2          = v2_ratio A(t) sin(theta - (phase_deg - 90 deg))

The period is linear in the capacitance of the arrays, and n(code) is that
capacitance above code 0 in units of (C(63) - C(0))/63, so n(0) = 0 and
n(63) = 63. n(code) is read from a table of 64 lines (+steps), and is the
code itself without one. A(t) comes within 10% of amp_v at tstart_s, as
the startup row counts it.
clk_osc's edges are scheduled at the zero crossings of v2 computed from
theta, to 1 fs, whatever the step at which v1 and v2 are sampled (10 ns,
or +step_s). tests/test_model.py checks 300 periods of edges against the
equations to 1 ps. The model leaves out the amplitude's recovery after a
code change, the comparator's delay and hysteresis, the start from about
half the amplitude, the phases of the harmonics and noise.

| plusarg | meaning | fitted from |
|---|---|---|
| a_s, b_s | 1/f = a_s + b_s n(code), in s | settled frequency of v1 in block runs of osc_core at codes 0 and 63 |
| steps | file of n(code), codes 0 to 63 (optional) | small-signal capacitance at a and b of the extracted core |
| amp_v | settled amplitude of v1, V | code 32, harmonic fit over the last ten cycles |
| h2, h3 | second and third harmonic of v1 relative to its fundamental | code 32, the same fit |
| v2_ratio | amplitude of v2 over that of v1 | code 32 |
| phase_deg | lag of v2 behind v1, degrees | code 32 |
| tstart_s | enable to v1 within 10% of amp_v, s | code 32 |
| step_s | sampling step of v1 and v2 (optional) | not fitted |

The model bench (model/fit.py, `make model CORNER=...`) fits a_s and b_s
to block runs of osc_core at codes 0 and 63 (model/runs.py), and n(code)
to the capacitance of the extracted core at every code. That run holds a
and b at the common mode with ideal bias, drives each in turn with a small
signal at 1 MHz, and takes C from the imaginary part of its current.
n(code) uses the geometric mean of a's and b's capacitance, since the
period goes as the root of their product. It prints the capacitance at
codes 0 and 63 and the largest and smallest step between neighbouring
codes (step_max_lsb at step_max_code, step_min_lsb). A block run holds
the extracted core with its two output buffers and the read-out loads,
biased by the bias block and vcm_gen from the bench's 10 uA, with the
amplitude loop replaced by a bench-side proportional and integral control
of ib1 that holds the vector length of v1 and v2 at 200 mV. It starts on
the sine (.ic on a and b, en high) and runs for 16 us. Its frequency counts
as settled when the last four cycles agree with the four before them
within 0.1%, and the bench fails otherwise or when the sine has stopped.
The other parameters come from a whole-circuit run at code 32 around the
corner's header and netlist with the sources and loads of
benches/fixture.inc, en at 12 us and a 60 us record, which runs beside
the block runs. The model then runs in Icarus at code 32
(model/model_bench.sv), and its frequency over 256 periods of clk_osc is
compared with the transistors' at code 32, which the fit never saw. Every
transistor run prints its CPU time as cpu_<run>_s.

The trim bench (model/trim.py, `make trim CORNER=...`) takes n(code) and a
first line from its own capacitance run and block runs at codes 0 and 63,
side by side. 1/f is not quite linear in the capacitance over the whole
span, so a_s and b_s are then fitted again through block runs at the two
codes that the first line puts on either side of 1 MHz (fit_code and the
code above it). The bench runs rtl/trim.sv on that model in Icarus (model/trim_bench.sv) with a 10 MHz
clock and a target of 2560. It prints f_mhz, the model's frequency at the
code that the logic chose, with code, done and err, and fails when the
search has not ended with done and without err after 10 ms. The search
sees only clk_osc, so the other parameters are the specification's nominal
values.

Figures of the model and trim benches from the sign-off run of revision
11304e6 (.ci/run on a clean clone, osc_core extracted with its parallel
fingers merged and the other blocks schematic):

| figure | tt_3v3_27 | ss_3v0_m20 | ff_3v6_85 |
|---|---|---|---|
| f at code 0, block run, MHz | 1.6315 | 1.4259 | 1.8610 |
| f at code 63, block run, MHz | 0.73312 | 0.63313 | 0.84847 |
| C at codes 0 and 63, pF | 6.322, 14.340 | 6.879, 15.711 | 5.762, 12.968 |
| largest and smallest step, LSB (code of the largest) | 1.158, 0.935 (32) | 1.145, 0.940 (32) | 1.175, 0.928 (32) |
| a_s, ns | 612.92 | 701.33 | 537.34 |
| b_s, ns | 11.923 | 13.939 | 10.179 |
| amp_v, mV | 201.9 | 200.8 | 202.1 |
| h2, % | 0.170 | 0.262 | 0.159 |
| h3, % | 0.061 | 0.030 | 0.093 |
| v2_ratio | 1.0272 | 1.0248 | 1.0307 |
| phase_deg | 90.68 | 90.37 | 90.95 |
| tstart_s, us | 20.58 | 12.91 | 20.79 |
| f at code 32, whole circuit, MHz | 1.0071 | 0.8710 | 1.1629 |
| f at code 32, model, MHz | 1.0039 | 0.8702 | 1.1565 |
| f_err_pct (model_agree, at most 2) | 0.32 | 0.10 | 0.54 |
| model: CPU time of the runs at codes 0, 63 and 32 and of the capacitance run, s | 25, 25, 576, 60 | 30, 30, 503, 95 | 25, 22, 631, 72 |
| trim: codes of the second line | 32, 33 | 21, 22 | 45, 46 |
| trim: code chosen | 32 | 21 | 45 |
| trim: done, err | 1, 0 | 1, 0 | 1, 0 |
| trim: f_mhz (0.99-1.01 MHz) | 1.00490 | 1.00605 | 1.00327 |

With slow MOS at 3.0 V and 85 C (trim_ss_3v0_85, the same run) the second
line passed through codes 15 and 16 at 1.0133 and 0.9972 MHz, and the
logic chose code 16. The model runs 0.1 to 0.5% slow at code 32 against
the whole circuit, because the block runs lie below it (failures.md).
Each chosen code is the one whose model frequency lies nearest to 1 MHz.

The planted fault code_bits_swapped (tests/faults/code_bits_swapped.patch)
swaps code4 and code5 on the core's instance, so code 32 switches the
capacitance of code 16. It is caught by main_tt, which needs a single tran
run at tt_3v3_27. In a run of the model bench alone on revision 4d4030e
with the same patch, the transistors at code 32 ran at 1.2274, 1.0662 and
1.4097 MHz (tt_3v3_27, ss_3v0_m20, ff_3v6_85), against main_tt's 0.97 to
1.03 MHz; codes 0 and 63 keep their capacitance, so the fit alone does not
see it, and f_err_pct was 17.7, 18.1 and 25.1%.

![model against the transistors at tt_3v3_27](model_tt.png)

The plot is written by `make model-plot MODEL_RUN=<folder>` (doc/model_plots.py,
which needs matplotlib) from the run folder of the model bench at
tt_3v3_27, here that of `signoff sim signoff/ishquadosc.toml model
--corner tt_3v3_27 --out <dir>` (folder <dir>/spec/model/tt_3v3_27). The
model's phase is its own, so its last rising crossing of v1 is laid on the
transistors'.

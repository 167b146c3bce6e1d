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

    d(theta)/dt = 2 pi / (a_s + b_s code),   theta(t_en) = 0, continuous across a code change
    A(t)        = amp_v (1 - exp(-(t - t_en) ln(10) / tstart_s))
    v1          = A(t) (cos theta + h2 cos 2 theta + h3 cos 3 theta)
    v2          = v2_ratio A(t) sin(theta - (phase_deg - 90 deg))

The period is linear in the code because C1 = C2 = C0 + code Cu, and A(t)
comes within 10% of amp_v at tstart_s, as the startup row counts it.
clk_osc's edges are scheduled at the zero crossings of v2 computed from
theta, to 1 fs, whatever the step at which v1 and v2 are sampled (10 ns,
or +step_s). tests/test_model.py checks 300 periods of edges against the
equations to 1 ps. The model leaves out the amplitude's recovery after a
code change, the comparator's delay and hysteresis, the start from about
half the amplitude, the phases of the harmonics and noise.

| plusarg | meaning | fitted from |
|---|---|---|
| a_s, b_s | 1/f = a_s + b_s code, in s | settled frequency of v1 at codes 0 and 63 |
| amp_v | settled amplitude of v1, V | code 32, harmonic fit over the last ten cycles |
| h2, h3 | second and third harmonic of v1 relative to its fundamental | code 32, the same fit |
| v2_ratio | amplitude of v2 over that of v1 | code 32 |
| phase_deg | lag of v2 behind v1, degrees | code 32 |
| tstart_s | enable to v1 within 10% of amp_v, s | code 32 |
| step_s | sampling step of v1 and v2 (optional) | not fitted |

The model bench (model/fit.py, `make model CORNER=...`) writes three decks
around the corner's header and netlist (osc_core extracted, the other
blocks schematic) with the sources and loads of benches/fixture.inc, and
runs them side by side, one single-threaded ngspice each: code 0 and code
63 with records of 60 and 45 us, and code 32 with a 60 us record, en at
12 us in each. A frequency
counts as settled when the last two 5 us windows agree within 0.1%, and
the bench fails otherwise. The model then runs in Icarus at code 32
(model/model_bench.sv), and its frequency over 256 periods of clk_osc is
compared with the transistors' at code 32, which the fit never saw.

The trim bench (model/trim.py, `make trim CORNER=...`) fits a_s and b_s
again from its own runs at codes 0 and 63, also side by side, and runs rtl/trim.sv on the
model in Icarus (model/trim_bench.sv) with a 10 MHz clock and a target of
2560. It prints f_mhz, the model's frequency at the code that the logic
chose, with code, done and err, and fails when the search has not ended
with done and without err after 10 ms. The search sees only clk_osc, so
the other parameters are the specification's nominal values.

Figures of the model and trim benches in the sign-off run of f6e85ea:

| figure | tt_3v3_27 | ss_3v0_m20 | ff_3v6_85 |
|---|---|---|---|
| f at code 0, MHz | 1.6434 | 1.4330 | 1.8781 |
| f at code 63, MHz | 0.73515 | 0.63405 | 0.85190 |
| a_s, ns | 608.48 | 697.85 | 532.45 |
| b_s, ns | 11.933 | 13.957 | 10.181 |
| amp_v, mV | 201.8 | 200.6 | 202.1 |
| h2, % | 0.169 | 0.262 | 0.157 |
| h3, % | 0.059 | 0.029 | 0.091 |
| v2_ratio | 1.0262 | 1.0234 | 1.0291 |
| phase_deg | 90.70 | 90.39 | 90.97 |
| tstart_s, us | 20.68 | 11.74 | 20.93 |
| f at code 32, transistors, MHz | 0.9958 | 0.8622 | 1.1483 |
| f at code 32, model, MHz | 1.0098 | 0.8738 | 1.1652 |
| f_err_pct (model_agree, at most 2) | 1.40 | 1.34 | 1.47 |
| CPU time of the runs at codes 0, 63 and 32, s | 689, 254, 440 | 556, 224, 407 | 699, 295, 470 |
| trim: code chosen | 33 | 22 | 46 |
| trim: done, err | 1, 0 | 1, 0 | 1, 0 |
| trim: f_mhz (0.99-1.01 MHz) | 0.99773 | 0.99511 | 0.99923 |

The model runs about 1.4% fast at code 32 at every corner because 1/f is
not quite linear in the code (failures.md). Each chosen code is the
one whose model frequency lies nearest to 1 MHz. A bench takes as long as
its longest transistor run: the model bench at ss_3v0_m20 took 492 s with
its three runs side by side (revision def08ef, whose circuits are those of
9f9935a), against about 20 minutes one after the other, with the same
figures.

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

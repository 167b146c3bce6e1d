ishquadosc
==========

ishquadosc is a 1 MHz quadrature sine excitation source for the impedance
read-out channel of a sensor chip, on IHP SG13G2. Two buffered outputs, v1
and v2, carry 200 mV peak sines 90 degrees apart around the channel's common
mode vcm. The oscillator is built from three bias-controlled translinear
second-generation current conveyors (CCCII), rppd resistors and two
cap_cmim arrays, on sg13_hv MOS from one 3.0-3.6 V supply, with a
1.08-1.32 V logic domain for the 6-bit frequency code and the comparator
clock, over -20 to 85 C. A sampled peak-to-peak detector and an
integrating OTA set the bias current of the damping conveyor so that half
of v1's peak-to-peak equals aref - vcm, which holds the amplitude and so
the linearity.

```
 ibias   en                                          aref  vcm
   |      |                                            |    |
 +-v------v-+ ib2 ib3 ibuf ivcm izcd iagc   +----------v----v--+   +------------+
 |   bias   |------------------------------>| peak_det         |-->| agc_ota    |--+ ib1
 +----------+                               | v1 at peak and   |   | 3-pair DDA |  |
                                            | trough, aref, vcm|   | PI, V-to-I |  |
 code[5:0] +------------- osc_core -----+   +-----^------------+   +------------+  |
 --------->| cccii2: A -> B (integrator)|<--------|-------------------------------+
           | cccii3: B -> A             |         | samp, run_h
           | cccii1: A -> A (damping)   |      +--+--+
           | C2 array at A, C1 at B     |      | zcd |--> clk_osc
           +-----A--------------B-------+      +--^--+
                 |              |                 |
               [buf]          [buf]---------------+
                 |              |
                 v1             v2        vcm_gen: vcm (pin), vcmi (core)
```

The amplitude loop samples v1 where v2 crosses vcm: at v2's rising
crossing (v1's peak, pk) and at its falling crossing (v1's trough, pn),
each through a master and a slave on non-overlapping phases. aref and vcm
are sampled at the peak (pref, pcm). agc_ota sums three equal degenerated
pairs into (pk - pn) - 2 (pref - pcm), twice the amplitude error, so the
centre of v1 does not enter. pref's slave is 3 pF, so a change of aref
reaches the loop through an 11 us lag. R1 is 10% longer than R, which sets
ib1's balance at 3.5 to 9 uA over codes and corners on the extracted core,
inside the V-to-I's range of 1.5 to 12 uA.

Results
-------

Every figure below is from the `signoff run` of revision f6e85ea (the CI
run on a clean clone with an empty HOME, 2026-12-25). osc_core is drawn, so
every whole-circuit bench ran on its extracted netlist (Magic,
capacitance only) with the other blocks on their schematics, which carry
junction areas and estimated wire loads. trim and model_agree come from the
real-number model fitted at each corner on such runs. Amplitude gives the
range over the eight fixed-seed mismatch samples at each corner. Rows that
are unmet stand in signoff/pending with their reasons.

| row | limit | tt_3v3_27 | ss_3v0_m20 | ff_3v6_85 | bench |
|---|---|---|---|---|---|
| startup | at most 60 us | 20.7 | 11.7 | 20.9 | tran |
| thd | at most 1% | 0.205 | 0.276 | 0.223 | tran |
| thd_stretch | at most 0.5% (stretch) | 0.205 | 0.276 | 0.223 | tran |
| amplitude | 170-230 mV, 8 mismatch samples | 198-207 | 197-206 | 198-207 | amp |
| phase | 86-94 deg | 90.7 | 90.4 | 91.0 | tran |
| span_high | at least 1.1 MHz | no value (unmet) | 1.43 | no value (unmet) | span |
| span_low | at most 0.9 MHz | 0.735 | 0.634 | 0.852 | span |
| trim | 0.99-1.01 MHz | 0.998 | 0.995 | 0.999 | trim (model) |
| model_agree | at most 2% | 1.40 | 1.34 | 1.47 | model |
| power | at most 3.5 mW (tt only) | 2.68 | - | - | tran |
| main_tt | 0.97-1.03 MHz (tt only) | 0.996 | - | - | tran |
| main_all | at least 100 mV | 207 | 205 | 208 | tran |
| buf_stability | at least 50 deg | 78.1 | 84.5 | 70.8 | stab |
| vcm_stability | at least 50 deg | 83.2 | 88.4 | 75.7 | stab |
| agc_stability | at most 25% | 1.17 | 2.20 | 0.85 | agc |
| bias_startup | at most 10 us | 4.56 | 5.00 | 4.32 | bias |
| logic_bench | 0 failures | 0 | - | - | logic |
| logic_reset | 0 unknown outputs | 0 | - | - | logic |
| flow_slack | at least 0 ns | 0.115 | - | - | flow |
| flow_violations | 0 | 0 | - | - | flow |
| restart_after_aref (own) | at least 100 mV | 211 | 203 | 204 | restart |
| restart_timer_fired (own) | at least 1 | 2 | 1 | 2 | restart |
| restart_sine_stopped (own) | at most 20 mV | 2.00 | 1.49 | 4.20 | restart |
| plates_powerup (own) | at most 1.32 V | 0.212 | 0.162 | 0.284 | powerup |
| plates_running (own) | at most 1.32 V | 0.353 | 0.345 | 0.477 | powerup |
| plates_code0 (own) | at most 1.32 V | 0.488 | 0.462 | 0.682 | span |
| amplitude_code0 (own) | 170-230 mV | no value (unmet) | 204 | no value (unmet) | span |
| amplitude_code63 (own) | 170-230 mV | 200 | 198 | 202 | span |
| centre_moved (own, tt only) | at least 15 mV | 20.2 | - | - | centre |
| centre_rejected (own, tt only) | at most 2 mV | 1.08 | - | - | centre |
| agc_offset_sigma (own, tt only) | sigma at most 4 mV over 8 samples | 2.75 | - | - | agc_offset |
| sampling_gap (own, ff only) | at least 1 ns | - | - | 1.56 | agc_offset |
| core_f (own, signoff/osc_core.toml) | 0.8-1.2 MHz | 0.997 | 0.867 | 1.146 | core |

span_high and amplitude_code0 have no value at tt_3v3_27 and ff_3v6_85
because span's code 0 run ends with its envelope still ringing (4.9% and
24.3% over the last ten cycles), which the bench does not accept; the
frequency itself was steady to 0.1% at 1.643 and 1.878 MHz in the code 0
runs of the model and trim benches. See doc/failures.md.

Other figures of the same run at tt_3v3_27 / ss_3v0_m20 / ff_3v6_85:
f at code 32 0.996 / 0.862 / 1.148 MHz (tran), v1 residual against its fitted harmonics 6.2 / 6.0 / 5.6 mV, pk change within a cycle 13.0 / 8.6 / 17.0 mV, start-up overshoot of the envelope 56 / 34 / 79 %, amplitude recovery after a switch from code 32 to 31 17.4 / 16.6 / 10.5 us (powerup). The amplitude loop's own offset over the mismatch samples at tt_3v3_27 (agc_offset) is given under RV2 in doc/design_review.rst. The block benches core, cccii_window, cccii_hd and loop are not tied to a row of signoff/ishquadosc.toml, so its sign-off run does not run them; `make sim BENCH=...` and `make crossings` do.

Pins
----

| pin | domain | function |
|---|---|---|
| vdd, vss | 3.0-3.6 V | analog supply and ground |
| vddl | 1.08-1.32 V | logic supply: code switches, clk_osc |
| en | vddl | enable; low powers the IP down, holds every code switch on and clamps the core |
| ibias | vdd | bias current input, 10 uA sunk by the IP |
| aref | vdd | amplitude reference, vcm + 200 mV, from the bench |
| code0..code5 | vddl | capacitor code; more code, more capacitance, lower frequency |
| v1, v2 | vdd | outputs, v2 lags v1 by 90 degrees, into 10 pF parallel with 10 kOhm returned to vcm |
| vcm | vdd | common mode of the outputs, for the loads and aref |
| clk_osc | vddl | comparator output, a square wave in phase with v2 |

Inside the top, the comparator (zcd) also drives run_h and run_hb, which
follow en_h while sampling edges arrive. When no edge has come for about
3 us, they fall for a short pulse, which repeats the start sequence: the
core is clamped, ib1 returns to its preset and the samplers are refreshed.
The amplitude loop leaves its preset about two cycles after the core is
released (arm_h from peak_det). With aref held below vcm the loop stops
the sine, and the timer restarts it once aref has risen; with aref at vcm
the sampler's own offset may leave a sine of a few tens of mV running,
which the loop then grows when aref rises.

Use
---

The supplies ramp with en low, in either order. en must then stay low for
about 10 us so that the powered-down divider brings the clamped core nodes
to vcm; the benches raise en 12 us after the supplies. After en rises, the
core stays clamped for about 4 us while the bias settles, and v1 carries a
glitch of up to 0.5 V for less than 0.5 us while the output buffers start.
vcm sags by up to 0.3 V during that clamp and returns when the core is
released (see doc/failures.md). A code change while running moves the
centre of node A by a few mV. The bottom plates of the bits that switch on
are pulled from a few hundred mV to vss at once, which moves node A by up
to about 100 mV: a switch from code 32 to 31 at a peak of the sine took v1
from 202 to 42 mV at ff_3v6_85. The amplitude recovers within the time
printed as code_recovery_us by the powerup bench.

![v1 from enable and the settled quadrature pair at tt_3v3_27](doc/tran_tt.png)

The plot is written by `make plots` (doc/plots.py, which needs matplotlib)
from the tran table of the sign-off run named under Results.

Layout
------

osc_core is drawn by layout/osc_core.tcl (Magic, from the kit's device
generators): the three conveyors as one interdigitated cell placed three
times, R, R1 and R3 as one rppd row with dummies, and C1 and C2 as one
common-centroid array of 16 x 14 cap_cmim units in alternating column pairs
with a ring of shorted dummies; the seven places of each array that C0 and
the bits leave are shorted spares in the bottom row. The lv switches and
their gates sit below the array. The core is 331 x 309 um.
signoff/osc_core.toml holds it to zero DRC errors, an LVS match and its own
frequency row, and plants one layout fault. layout/rules.py measures LU.b
and the spaces beside wide metal on the GDS, beside the kit's DRC.

![osc_core as drawn](doc/osc_core_layout.png)

Trim logic
----------

rtl/trim.sv sets the capacitor code in the vddl domain from the bench
clock. It counts clk cycles over 256 rising edges of osc (clk_osc), which
is 2560 cycles at 1 MHz with a resolution of 0.04%, so a higher count
means a lower frequency and calls for less code. osc is asynchronous and
passes a two-flop synchroniser before its edge is detected. rst_n clears
every register at once and is released on clk through two flops of its
own.

| port | direction | function |
|---|---|---|
| clk | in | bench clock, 10 MHz |
| rst_n | in | asynchronous reset, active low |
| start | in | a rising edge, synchronous to clk, begins a search from idle or after done |
| osc | in | clk_osc from the comparator |
| target[15:0] | in | clk cycles over 256 osc periods at the aimed frequency (2560 for 1 MHz) |
| code[5:0] | out | capacitor code, 32 in reset and during the first count |
| done | out | asserted at the end of a search, cleared by start or reset |
| err | out | asserted with done when the search failed or the target lies out of reach |

After start the logic waits 60 us, the start-up limit of the IP, then
searches from bit 5 down to bit 0: a bit stays set when the count is at
most target. It then counts the neighbours of the result (and the result
itself where the search never counted it), and keeps whichever of the
three counts lies nearest to target, because a plain binary search can
leave the frequency a whole step (about 1.7%) from the target. Every code
change is followed by a 50 us wait, about twice the slowest amplitude
recovery after a switch from code 32 to 31 on transistors, made 36 us after
enable once the envelope has settled (14.5, 11.5 and 23.7 us at tt_3v3_27,
ss_3v0_m20 and ff_3v6_85, `signoff sim` of the powerup bench of revision
c0e066a at each corner). A search takes 7 or 8
counts, about 2.6 ms at 1 MHz.

Every wait and every count is bounded in clk cycles, and no counter
wraps. An osc period is accepted between 4 and 64 clk cycles (2.5 MHz down
to 156 kHz). The bench's curves run from 0.48 MHz (ss scaled by -25%, code
63) to 2.05 MHz (tt scaled by +25%, code 0).

| condition | done | err | code |
|---|---|---|---|
| search completed | 1 | 0 | the nearest of the result and its neighbours |
| count at code 0 above target (target above the highest frequency) | 1 | 1 | 0 |
| count at code 63 below target (target below the lowest frequency) | 1 | 1 | 63 |
| no osc edge for 64 clk cycles, while waiting for the first edge or counting | 1 | 1 | 32 |
| two osc edges less than 4 clk cycles apart (chatter) | 1 | 1 | 32 |
| rst_n low, at any time | 0 | 0 | 32 |

### Bench

`make logic` runs benches/logic.py, which compiles rtl/trim.sv with
Icarus (iverilog -g2012) around the real-number model
(model/ishquadosc_model.sv) and runs benches/logic_bench.sv once for each
case of tests/cases/logic.txt. The model's curve in each case passes
through the extracted core's span figures at codes 0 and 63 (1/f linear
in code), as measured at each corner by the signoff run of a56c58f, and is
also scaled by -25% and +25% in frequency. The bench itself computes the
nearest code among all 64 from the same curve and checks done, err and
the code. A neighbour of the nearest code is accepted only where its
frequency error exceeds the nearest's by at most 0.1% of the target. The
bench also checks that the outputs hold for 20 us after done. The cases of
failure are en low (no osc edge), a 40 ns glitch 150 ns after every osc
edge (chatter), targets of 1400 and 4000 cycles beyond both ends of the tt
curve, and a reset 1.5 ms into a search, checked at once and followed by a
fresh start. benches/logic_reset.sv then resets the logic
between two clock edges, with osc and target unknown, and counts the output
bits that are X or Z (by ===) in reset, at release and four cycles later.
The command prints `failures` (failed checks over all cases) and
`x_outputs`, and exits non-zero when Icarus fails or a case prints no
result.

The ff curve scaled by +25% runs at 1.065 MHz at code 63, so 1 MHz lies
beyond the code's reach there. Its case expects done, err and code 63,
which is also the nearest code, as for any target out of reach. Every
other corner case ends with err low on the nearest code.

### Flow

`make flow` runs flow/run.sh: the stock OpenROAD flow scripts
(make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk) on
platform ihp-sg13g2 in build/flow, through synthesis (Yosys with
read_slang), place, clock tree, route and the kit's KLayout DRC. The flow
repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners of the kit, with a 5% early and late derate, a 0.1 ns hold margin,
clock tree clusters of 8 for Liberty's fanout limit, and 10 MHz on clk.
osc is the only input left untimed, because the synchroniser takes it.
flow/report.py reads the worst setup and hold slack over both corners from
the flow's final metrics, and the routing and DRC violations from its
reports. The kit deck's global density and coverage rules (Activ, GatPoly,
Metal1 to TopMetal2) apply to the whole chip after its fill, so the 15
items that they give on the unfilled block are printed and not counted.

| figure | value |
|---|---|
| slack_ns (worst of setup and hold, slow and fast) | 0.115 (hold, fast); setup 73.3 at slow |
| violations (routing and DRC) | 0 |
| cells after synthesis | 1392 (114 flip-flops), 18117 um2 |
| hold buffers added | 102 |
| die | 262.5 um square, 37% of the core filled by cells |
| run time | 243 s on 2 cores, of which detailed routing 156 s |

These figures come from flow/run.sh at revision 08254fb; the sign-off run
of f6e85ea gave the same slack (0.115 ns, hold at the fast corner; setup
73.3 ns at the slow one), no routing or DRC violation, and 232 s for the
flow. In that run the logic bench gave failures 0 and x_outputs 0 over 14
cases. Before the model landed, a run limited to the logic rows and to the
planted fault tests/faults/trim_neighbours.patch used a stand-in of the
model with the same interface, kept outside the repository; the fault was
caught there with 7 failed checks (the six cases on the tt and ss curves
and the reset case), and `make logic` on the model of revision 4d4030e gave
the same.

Model
-----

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
| a_s, b_s | 1/f = a_s + b_s code, in s | settled frequency of v1 in block runs of osc_core at codes 0 and 63 |
| amp_v | settled amplitude of v1, V | code 32, harmonic fit over the last ten cycles |
| h2, h3 | second and third harmonic of v1 relative to its fundamental | code 32, the same fit |
| v2_ratio | amplitude of v2 over that of v1 | code 32 |
| phase_deg | lag of v2 behind v1, degrees | code 32 |
| tstart_s | enable to v1 within 10% of amp_v, s | code 32 |
| step_s | sampling step of v1 and v2 (optional) | not fitted |

The model bench (model/fit.py, `make model CORNER=...`) fits a_s and b_s to
block runs of osc_core at codes 0 and 63 (model/runs.py). A block run holds
the extracted core with its two output buffers and the read-out loads,
biased by the bias block and vcm_gen from the bench's 10 uA, with the
amplitude loop replaced by a bench-side proportional and integral control
of ib1 that holds the vector length of v1 and v2 at 200 mV. It starts on
the sine (.ic on a and b, en high) and runs for 16 us. Its frequency counts
as settled when the last four cycles agree with the four before them
within 0.1%, and the bench fails otherwise or when the sine has stopped.
The other parameters come from a whole-circuit run at code 32 around the
corner's header and netlist with the sources and loads of
benches/fixture.inc, en at 12 us and a 60 us record, which starts once the
block runs have ended. The model then runs in Icarus at code 32
(model/model_bench.sv), and its frequency over 256 periods of clk_osc is
compared with the transistors' at code 32, which the fit never saw. Every
transistor run prints its CPU time as cpu_<run>_s.

The trim bench (model/trim.py, `make trim CORNER=...`) fits a_s and b_s
from its own block runs at codes 0 and 63, side by side, and runs
rtl/trim.sv on the model in Icarus (model/trim_bench.sv) with a 10 MHz
clock and a target of 2560. It prints f_mhz, the model's frequency at the
code that the logic chose, with code, done and err, and fails when the
search has not ended with done and without err after 10 ms. The search
sees only clk_osc, so the other parameters are the specification's nominal
values.

Figures of the model and trim benches from `signoff sim` of each bench at
each corner on revision a4712ac (the circuits of f6e85ea, osc_core
extracted and the other blocks schematic):

| figure | tt_3v3_27 | ss_3v0_m20 | ff_3v6_85 |
|---|---|---|---|
| f at code 0, block run, MHz | 1.6368 | 1.4312 | 1.8657 |
| f at code 63, block run, MHz | 0.73409 | 0.63397 | 0.84959 |
| a_s, ns | 610.93 | 698.73 | 535.99 |
| b_s, ns | 11.925 | 13.947 | 10.175 |
| amp_v, mV | 201.8 | 200.6 | 202.1 |
| h2, % | 0.169 | 0.262 | 0.157 |
| h3, % | 0.059 | 0.029 | 0.091 |
| v2_ratio | 1.0262 | 1.0233 | 1.0291 |
| phase_deg | 90.70 | 90.39 | 90.97 |
| tstart_s, us | 20.68 | 11.74 | 20.93 |
| f at code 32, whole circuit, MHz | 0.9958 | 0.8622 | 1.1483 |
| f at code 32, model, MHz | 1.0075 | 0.8734 | 1.1606 |
| f_err_pct (model_agree, at most 2) | 1.18 | 1.29 | 1.07 |
| model: CPU time of the runs at codes 0, 63 and 32, s | 20, 29, 426 | 29, 23, 399 | 23, 22, 523 |
| trim: code chosen | 33 | 22 | 46 |
| trim: done, err | 1, 0 | 1, 0 | 1, 0 |
| trim: f_mhz (0.99-1.01 MHz) | 0.99555 | 0.99448 | 0.99596 |
| trim: CPU time of the runs at codes 0 and 63, s | 20, 30 | 29, 20 | 19, 18 |

The whole circuit ran at 1.6434, 1.4330 and 1.8781 MHz at code 0 and at
0.73515, 0.63405 and 0.85190 MHz at code 63 (the model bench's
whole-circuit runs in the sign-off run of f6e85ea), so the block runs lie
0.13 to 0.66% below it at code 0 and 0.01 to 0.27% below at code 63
(doc/failures.md). The model runs 1.1 to 1.3% fast at code 32 because 1/f
is not quite linear in the code. Each chosen code is the one whose model
frequency lies nearest to 1 MHz.

The planted fault code_bits_swapped (tests/faults/code_bits_swapped.patch)
swaps code4 and code5 on the core's instance, so code 32 switches the
capacitance of code 16. It is caught by main_tt, which needs a single tran
run at tt_3v3_27. In a run of the model bench alone on revision 4d4030e
with the same patch, the transistors at code 32 ran at 1.2274, 1.0662 and
1.4097 MHz (tt_3v3_27, ss_3v0_m20, ff_3v6_85), against main_tt's 0.97 to
1.03 MHz; codes 0 and 63 keep their capacitance, so the fit alone does not
see it, and f_err_pct was 17.7, 18.1 and 25.1%.

![model against the transistors at tt_3v3_27](doc/model_tt.png)

The plot is written by `make model-plot MODEL_RUN=<folder>` (doc/model_plots.py,
which needs matplotlib) from the run folder of the model bench at
tt_3v3_27, here that of `signoff sim signoff/ishquadosc.toml model
--corner tt_3v3_27 --out <dir>` (folder <dir>/spec/model/tt_3v3_27). The
model's phase is its own, so its last rising crossing of v1 is laid on the
transistors'.

Make targets
------------

| target | runs |
|---|---|
| `make test` | the measurement and rule-script tests, the drawn core's rules, then `signoff run` on both configurations (the CI command) |
| `make tran CORNER=ss_3v0_m20` | the whole circuit from enable to a settled sine at one corner |
| `make sim BENCH=stab CORNER=ff_3v6_85` | any bench at one corner |
| `make model CORNER=ff_3v6_85` | the model bench at one corner: the fitted parameters beside the comparison at code 32 |
| `make trim CORNER=ff_3v6_85` | the trim bench at one corner: the trim logic's code and the model's frequency there |
| `make corners` | every bench at every corner, with the fixed-seed mismatch samples |
| `make layout lvs pex` | the core's GDS in build/gds, the match and extraction (build/extracted), and tran at one corner on the extracted core |
| `make rules` | layout/rules.py on the drawn core |
| `make layout-plot` | doc/osc_core_layout.png |
| `make logic` | the trim logic's bench and reset test in Icarus (`MODEL=path` takes another model file) |
| `make flow` | the stock OpenROAD flow on the trim logic, with its slack and violations |
| `make crossings` | each block's shortest bench at the crossings of the ranges, writing doc/crossings.md (outside CI) |
| `make plots` | doc/tran_tt.png from the last sign-off run (needs matplotlib) |
| `make model-plot` | doc/model_tt.png from the model bench's folder of the last sign-off run, or MODEL_RUN (needs matplotlib) |
| `make budget` | the runs and CPU minutes of each bench of the last sign-off run, or SIGNOFF_RUN, as a Markdown table |
| `make clean` | removes build/ |

Sign-off
--------

The project needs `signoff`, the sign-off tool installed on the design
machines; it is not part of this repository. `signoff run
signoff/osc_core.toml` judges the drawn core alone, and `signoff run
signoff/ishquadosc.toml` runs every bench at every corner and holds each
figure to the specification's locked limits. The last line of each is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, which CI prints.

CI (.ci/run) installs make, ngspice, Icarus Verilog and the Python packages
of requirements.txt where they are missing, checks that magic, yosys,
openroad, klayout, iverilog, vvp and signoff are installed and that
FLOW_HOME names the OpenROAD flow scripts, and runs `make test`. The
sign-off figures above come from the run of f6e85ea, which took 126
minutes on 8 cores (7561 s for .ci/run), nearly all of it in `signoff run
signoff/ishquadosc.toml`. Since then the code_bits_swapped fault is caught
by main_tt in one tran run instead of nine model runs, and the model and
trim benches run their transistor decks side by side. With these, the run
of 0c9d58d on a clean clone with an empty HOME took 79.4 minutes (532
minutes of CPU): 70 minutes of spec and 8 of faults. That revision carried
an ota that was withdrawn afterwards, and the run ended SIGNOFF FAIL on its
rows (doc/failures.md); its benches are those of the present
configuration. .ci/run has not been timed on the present revision. The aim of 30 minutes is not met.
A whole-circuit run on the extracted core takes 4 to 12 minutes of CPU
(the model bench prints its own), and the configuration holds about 50 of
them: 27 for amp and tran, 3 for the model bench at code 32, one for the
code_bits_swapped fault and the rest for span, agc, restart, powerup and
centre. The model and trim benches take codes 0 and 63 from block runs of
the core, under half a minute of CPU each. Each whole-circuit run has a
time-out of 60 minutes, because span at ff_3v6_85 ran past 30 while the
model and trim benches' decks ran beside it. doc/failures.md (Run time)
gives where the time goes in one run and what was tried. `make budget`
prints the runs and CPU time of each bench from a sign-off run's folder
(doc/budget.py).

Documents
---------

- doc/datasheet.md: the datasheet. Its curves are written by `make datasheet` (doc/datasheet_plots.py, after `pip install matplotlib`) from a sign-off run's folder.
- doc/design_review.rst: the review findings and the runs that show them.
- doc/failures.md: design failures met so far, with cause and fix.
- doc/crossings.md: each block's shortest bench at the crossings of the ranges.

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

Getting started
---------------

On a machine with the design tools (ngspice, Magic, netgen, Yosys,
OpenROAD with its flow scripts in FLOW_HOME, KLayout, Icarus Verilog), the
IHP SG13G2 kit under PDK_ROOT and `signoff`, two commands do all the
set-up:

    bash .ci/setup && make tran CORNER=tt_3v3_27   # the whole circuit, enable to a settled sine
    bash .ci/run                                   # the tests and the sign-off, as CI runs them

.ci/setup installs make, ngspice and Icarus Verilog from Debian's packages
where they are missing and the Python packages of requirements.txt, and
stops with a message when a design tool or the kit is missing. `make tran`
draws the core into build/gds, extracts it, merges each device's parallel
fingers and simulates the whole circuit at one corner, printing the figures
of the tran bench, in about 9 minutes of CPU. .ci/run calls .ci/setup,
checks that FLOW_HOME names the OpenROAD flow scripts and runs `make test`,
which took 94 minutes on 8 cores (see Sign-off).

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

doc/design.md describes the amplitude loop, the start sequence with its
restart timer and the layout of osc_core.

Results
-------

Every figure below is from the `signoff run` of revision 11304e6 (.ci/run
on a clean clone with an empty HOME, 2026-12-28, SIGNOFF OPEN). osc_core is
drawn, so every whole-circuit bench ran on its extracted netlist (Magic,
capacitance only, each device's parallel fingers merged into one instance
by layout/merge.py) with the other blocks on their schematics, which carry
junction areas and estimated wire loads. trim and model_agree come from the
real-number model fitted at each corner to block runs of the extracted core
and to its capacitance at every code. Amplitude and startup_mismatch give
the range over the fixed-seed mismatch samples at each corner that gave a
value. Every row that failed stands in signoff/pending with its reason.

| row | limit | tt_3v3_27 | ss_3v0_m20 | ff_3v6_85 | bench |
|---|---|---|---|---|---|
| startup | at most 60 us | 20.6 | 12.9 | 20.8 | tran |
| thd (THD of v1 at code 32, harmonics 2 to 10) | at most 1% | 0.208 | 0.277 | 0.227 | tran |
| thd_stretch (THD of v1 at code 32, harmonics 2 to 10) | at most 0.5% (stretch) | 0.208 | 0.277 | 0.227 | tran |
| amplitude | 170-230 mV, 8 mismatch samples | 201.2-209.3, sample 2 no value (unmet) | 201.9-205.9, samples 2, 5, 8 no value (unmet) | 199.7-208.1 | amp |
| phase | 86-94 deg | 90.7 | 90.4 | 91.0 | tran |
| span_high | at least 1.1 MHz | no value (unmet) | 1.428 | no value (unmet) | span |
| span_low | at most 0.9 MHz | 0.734 | 0.633 | 0.851 | span |
| trim | 0.99-1.01 MHz | 1.005 | 1.006 | 1.003 | trim (model) |
| model_agree | at most 2% | 0.32 | 0.10 | 0.54 | model |
| power | at most 3.5 mW (tt only) | 2.68 | - | - | tran |
| main_tt | 0.97-1.03 MHz (tt only) | 1.007 | - | - | tran |
| main_all | at least 100 mV | 207 | 206 | 208 | tran |
| buf_stability | at least 50 deg | 78.1 | 84.5 | 70.8 | stab |
| vcm_stability | at least 50 deg | 83.2 | 88.4 | 75.7 | stab |
| agc_stability | at most 25% | 1.31 | 1.93 | 0.63 | agc |
| bias_startup | at most 10 us | 4.56 | 5.00 | 4.32 | bias |
| logic_bench | 0 failures | 0 | - | - | logic |
| logic_reset | 0 unknown outputs | 0 | - | - | logic |
| flow_slack | at least 0 ns | 0.104 | - | - | flow |
| flow_violations | 0 | 0 | - | - | flow |
| restart_after_aref (own) | at least 100 mV | 211 | 203 | 204 | restart |
| restart_timer_fired (own) | at least 1 | 2 | 1 | 2 | restart |
| restart_sine_stopped (own) | at most 20 mV | 2.09 | 1.55 | 4.45 | restart |
| startup_mismatch (own) | at most 60 us, 8 mismatch samples | 14.8-32.0, sample 2 no value (unmet) | 9.4-16.2, samples 2, 5, 8 no value (unmet) | 20.8-25.9 | amp |
| grow_small_start (own, ss only) | at least 100 mV, 8 mismatch samples | - | 19.5-281.7 (unmet) | - | grow |
| plates_powerup (own) | at most 1.32 V | 0.211 | 0.161 | 0.283 | powerup |
| plates_running (own) | at most 1.32 V | 0.371 | 0.361 | 0.519 | powerup |
| plates_code0 (own) | at most 1.32 V | 0.485 | 0.461 | 0.678 | span |
| amplitude_code0 (own) | 170-230 mV | no value (unmet) | 204 | no value (unmet) | span |
| amplitude_code63 (own) | 170-230 mV | 200 | 198 | 202 | span |
| centre_moved (own, tt only) | at least 15 mV | 20.2 | - | - | centre |
| centre_rejected (own, tt only) | at most 2 mV | 1.07 | - | - | centre |
| agc_offset_sigma (own, tt only) | sigma at most 4 mV over 8 samples | 3.15 | - | - | agc_offset |
| sampling_gap (own, ff only) | at least 1 ns | - | - | 1.57 | agc_offset |
| trim_ss_3v0_85 (own, ss MOS, 3.0 V, 85 C) | 0.99-1.01 MHz | - | 0.9972 | - | trim (model) |
| span_low_ff_3v6_m20 (own, ff MOS, 3.6 V, -20 C) | at most 0.9 MHz | - | - | 0.9284, unmet (see below) | span_low |
| core_f (own, signoff/osc_core.toml) | 0.8-1.2 MHz | 1.009 | 0.875 | 1.161 | core |

span_high and amplitude_code0 have no value at tt_3v3_27 and ff_3v6_85
because span's code 0 run ends with its envelope still ringing (4.3% and
22.7% over the last ten cycles), which the bench does not accept. The
amplitude loop has too little phase margin at code 0, and eight attempts at
it are in doc/failures.md. The model bench's block runs of the core found
code 0 steady at 1.632 and 1.861 MHz there. span_low_ff_3v6_m20 is
unmet: with fast MOS at 3.6 V and -20 C code 63 runs at 0.9284 MHz (signoff
sim of span_low at ff_3v6_85 with temp -20 on 5170806's circuit), because
the top of the arrays leaves the fastest point of the ranges short of
capacitance. zcd keeps an ideal 54 fF capacitor on
its level shifter's dummy output, a listed miss in signoff/pending: two
kit devices in its place stopped a run at ff_3v6_85 (doc/failures.md). amplitude and startup_mismatch are unmet: of the 24
mismatch samples, two at ss_3v0_m20 sink after the start's kick (one run
stopping with 'Timestep too small' at 58.5 us) and one there and one at
tt_3v3_27 still move by 2.9% and 3.9% at the end of the record. These are
the weak cores that grow_small_start shows: released from about 20 mV at
ss_3v0_m20, samples 2, 5 and 8 decay (signoff/pending). The dies were
drawn anew when the extraction's fingers were merged, and the earlier dies
of 7c5dc13 had met both rows in every sample. The arrays' steps between neighbouring
codes run 0.93 to 1.17 LSB at the three corners (model bench), and
trim_ss_3v0_85 holds the trim with slow MOS at 3.0 V and 85 C, where
1 MHz lies lowest in the code.

doc/datasheet.md orders the same run by parameter and adds the figures
that no row judges. The block benches core, cccii_window, cccii_hd and
loop belong to no row of signoff/ishquadosc.toml, so its sign-off run
leaves them to `make sim BENCH=...` and `make crossings`.

At the five crossings of crossings/crossings.toml (make crossings on
33f91fb, doc/crossings.md), tran ran through and met every row it holds
there, and the block benches kept their budgets. span met its rows at two
crossings. Code 0 rang at ff_3v0_85 and ss_3v0_m20_bcs, and at
sf_3v6_m20_vddl1v08 the run stopped with 'Timestep too small' in its
code 63 half (doc/failures.md).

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

Use
---

The supplies ramp with en low, in either order. en must then stay low for
about 10 us so that the powered-down divider brings the clamped core nodes
to vcm; the benches raise en 12 us after the supplies. After en rises, the
core stays clamped for about 4 us while the bias settles. In the first
0.2 us after en rises, vcm steps up by up to about 0.9 V while the output
buffers and vcm_gen start, and v1 and v2 move with it and further. vcm then
sags by up to about 0.35 V while the core is clamped, and returns when the
core is released. A code change while running moves the
centre of node A by a few mV. The bottom plates of the bits that switch on
are pulled from a few hundred mV to vss at once, which moves node A by up
to about 100 mV: a switch from code 32 to 31 at a peak of the sine took v1
from 202 to 42 mV at ff_3v6_85. The amplitude recovers within the time
printed as code_recovery_us by the powerup bench. doc/design.md describes
the restart after aref has been held below vcm.

![v1 from enable and the settled quadrature pair at tt_3v3_27](doc/tran_tt.png)

The plot is written by `make plots` (doc/plots.py, which needs matplotlib)
from the tran table of the sign-off run named under Results.

Make targets
------------

| target | runs |
|---|---|
| `make test` | the measurement and rule-script tests and the check that the schematics hold only kit devices and marked wire loads (tests/test_schematics.py), the drawn core's rules, then `signoff run` on both configurations (the CI command) |
| `make tran CORNER=ss_3v0_m20` | the whole circuit from enable to a settled sine at one corner |
| `make sim BENCH=stab CORNER=ff_3v6_85` | any bench at one corner |
| `make model CORNER=ff_3v6_85` | the model bench at one corner: the fitted parameters beside the comparison at code 32 |
| `make trim CORNER=ff_3v6_85` | the trim bench at one corner: the trim logic's code and the model's frequency there |
| `make corners` | every bench at every corner, with the fixed-seed mismatch samples |
| `make layout extracted lvs pex` | the core's GDS in build/gds, its extraction with parallel fingers merged (build/extracted/osc_core_merged.spice, layout/merge.py), the match, and tran at one corner on the extracted core |
| `make rules` | layout/rules.py on the drawn core |
| `make layout-plot` | doc/osc_core_layout.png |
| `make logic` | the trim logic's bench and reset test in Icarus (`MODEL=path` takes another model file) |
| `make flow` | the stock OpenROAD flow on the trim logic, with its slack and violations |
| `make crossings` | each block's shortest bench, tran and span at the crossings of the ranges, writing doc/crossings.md (outside CI, about 220 CPU minutes) |
| `make plots` | doc/tran_tt.png from the last sign-off run's tran table, simulated first where it is missing |
| `make model-plot` | doc/model_tt.png from the model bench's folder of the last sign-off run, or MODEL_RUN, simulated first where it is missing |
| `make datasheet` | the datasheet's curves from the last sign-off run, or SIGNOFF_RUN, after `make corners` where there is none |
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

On a clean clone of 11304e6 with an empty HOME, 8 cores and nothing else
running, .ci/run took 93.8 minutes, of which 5623 s for `make test`
(646 minutes of CPU): 81.8 minutes in the spec rows, whose runs kept all
eight cores busy until their last three minutes, and 10.7 in the faults,
which start after them. The CI of 9f4b490, before the extraction's fingers
were merged, was stopped at 120 minutes; the landing CI of eb46530 had
passed in 4035 s. The same runs cost up to 1.75 times more CPU on a busier
or slower machine (doc/failures.md, Run time), so a CI machine slower than
this one by a quarter would reach the two hours. The .ci/run of 602d1c8 (a clean clone, empty
HOME, 8 cores), whose zcd carried a cap_cmim on ldum that was then taken
out again, took 84.2 minutes and 588 CPU minutes and ended SIGNOFF FAIL
at restart ff_3v6_85 (doc/failures.md); the present revision, with the
circuits of 5170806 and the span_low bench added, has not had a whole
.ci/run. The aim of 30 minutes
(about 240 CPU minutes) is not met, and on a 2-core machine the run would
take about five and a half hours.

The budget below is printed by `make budget` (doc/budget.py) from that
run's folder. CPU minutes are ngspice's own analysis time where the deck
prints it (rusage), the command's figure for the model and trim benches,
and wall clock for the short benches.

| bench | runs | record, us | CPU min per run, mean | max | CPU min in all | timed by |
|---|---|---|---|---|---|---|
| agc | 3 | 85 | 15.0 | 16.5 | 44.9 | ngspice |
| agc_offset | 9 | 65 | 5.0 | 5.5 | 45.1 | ngspice |
| amp | 24 | 62 | 11.1 | 13.7 | 267.4 | ngspice |
| bias | 3 | 20 | 0.0 | 0.0 | 0.1 | wall clock |
| centre | 1 | 55+55 | 15.2 | 15.2 | 15.2 | ngspice |
| flow | 1 | - | 4.4 | 4.4 | 4.4 | wall clock |
| grow | 8 | 30 | 3.5 | 4.1 | 28.4 | ngspice |
| logic | 1 | - | 0.4 | 0.4 | 0.4 | wall clock |
| model | 3 | 60+16+16 | 11.6 | 12.5 | 34.9 | command |
| powerup | 3 | 94 | 13.3 | 14.4 | 39.8 | ngspice |
| restart | 3 | 75 | 13.6 | 16.5 | 40.7 | ngspice |
| span | 3 | 70+70 | 27.6 | 30.9 | 82.9 | ngspice |
| stab | 3 | - | 0.0 | 0.0 | 0.1 | wall clock |
| tran | 3 | 60 | 8.6 | 9.4 | 25.7 | ngspice |
| trim | 4 | 16+16+16+16 | 2.8 | 3.3 | 11.1 | command |
| logic (fault trim_neighbours) | 1 | - | 0.4 | 0.4 | 0.4 | wall clock |
| stab (fault buf_miller_cap) | 3 | - | 0.0 | 0.0 | 0.1 | wall clock |
| tran (fault code_bits_swapped) | 1 | 60 | 10.6 | 10.6 | 10.6 | ngspice |
| total | 77 | | | | 652.1 | |

amp's 24 records and the whole-circuit runs of span, powerup, restart and
agc take most of it. Their records are set by the amplitude loop's
settling (the envelope of code 63 at ss_3v0_m20 and the ring at code 0),
and each run by the roughly 200 time points that every crossing of v2
costs in the comparator's and the peak detector's logic edges. Each
whole-circuit run has a time-out of 60 minutes, and doc/failures.md (Run
time) records what was tried on the solver.

Documents
---------

- doc/datasheet.md: the datasheet, whose curves `make datasheet` writes from a sign-off run's folder.
- doc/design.md: the amplitude loop, the start sequence and the layout.
- doc/model.md: the real-number model, its fit and the model and trim benches.
- doc/trim.md: the trim logic, its bench and its flow.
- doc/design_review.rst: the review findings and the runs that show them.
- doc/failures.md: design failures met so far, with cause and fix.
- doc/crossings.md: each block's shortest bench, tran and span at the crossings of the ranges.

The plot targets install matplotlib (doc/requirements.txt) where it is missing.

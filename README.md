ishquadosc
==========

ishquadosc is a 1 MHz quadrature sine excitation source for the impedance
read-out channel of a sensor chip, on IHP SG13G2. Two buffered outputs, v1
and v2, carry 200 mV peak sines 90 degrees apart around the channel's common
mode vcm. The oscillator is built from three bias-controlled translinear
second-generation current conveyors (CCCII), rppd resistors and two
cap_cmim arrays, on sg13_hv MOS from one 3.0-3.6 V supply, with a
1.08-1.32 V logic domain for the 6-bit frequency code and the comparator
clock, over -20 to 85 C. A sampled peak detector and an integrating OTA set
the bias current of the damping conveyor against a bench amplitude
reference, which holds the amplitude and so the linearity.

```
 ibias   en                                              aref
   |      |                                                |
 +-v------v-+ ib2 ib3 ibuf ivcm izcd iagc   +--------------v--+   +-----------+
 |   bias   |------------------------------>| peak_det        |-->| agc_ota   |--+ ib1
 +----------+                               | S/H of v1, aref |   | PI, V-to-I|  |
                                            +------^----------+   +-----------+  |
 code[5:0] +------------- osc_core -----------+    | samp                        |
 --------->| cccii2: A -> B (integrator)      |<---|-----------------------------+
           | cccii3: B -> A                   |    |
           | cccii1: A -> A (damping, ib1)    | +--+--+
           | C2 array at A, C1 array at B     | | zcd |--> clk_osc
           +-----A---------------B------------+ +--^--+
                 |               |                 |
               [buf]           [buf]---------------+
                 |               |
                 v1              v2        vcm_gen: vcm (pin), vcmi (core)
```

Results
-------

Every figure below is from the schematic (transistors with junction areas
and estimated wire loads), made by the `signoff run signoff/ishquadosc.toml`
of revision fd181d4 (CI on a clean clone with an empty HOME, 2026-12-25),
with the measurement scripts of this revision re-applied to its tables.
Amplitude gives the range over the eight fixed-seed mismatch samples at
each corner. No
layout exists yet, so the rows that the specification judges on the
extracted core (thd, phase, span_high, span_low) are judged here on the
schematic. Rows that are unmet or not built stand in signoff/pending with
their reasons. That run ended SIGNOFF FAIL only because the startup and
amplitude rows were not yet in signoff/pending; they are now, with the
figures below.

| row | limit | tt_3v3_27 | ss_3v0_m20 | ff_3v6_85 | bench |
|---|---|---|---|---|---|
| startup | at most 60 us | 31.5 | 20.0 | 63.7 | tran |
| thd | at most 1% | 0.379 | 0.379 | 0.444 | tran |
| thd_stretch | at most 0.5% (stretch) | 0.379 | 0.379 | 0.444 | tran |
| amplitude | 170-230 mV, 8 mismatch samples | 125-243 | 85-209 (1 of 8 gave no value) | 155-221 (2 of 8 gave no value) | amp |
| phase | 86-94 deg | 90.5 | 90.2 | 90.7 | tran |
| span_high | at least 1.1 MHz | 1.437 | 1.390 | 1.367 | span |
| span_low | at most 0.9 MHz | 0.725 | 0.623 | 0.844 | span |
| power | at most 3.5 mW (tt only) | 2.64 | - | - | tran |
| main_tt | 0.97-1.03 MHz (tt only) | 1.001 | - | - | tran |
| main_all | at least 100 mV | 202 | 201 | 217 | tran |
| buf_stability | at least 50 deg | 78.1 | 84.5 | 70.8 | stab |
| vcm_stability | at least 50 deg | 83.2 | 88.4 | 75.7 | stab |
| agc_stability | at most 25% | 20.2 | 6.58 | 24.0 | agc |
| bias_startup | at most 10 us | 1.12 | 1.33 | 0.879 | bias |
| restart_after_aref (own) | at least 100 mV | 292 | 215 | 305 | restart |
| plates_powerup (own) | at most 1.32 V | 0.216 | 0.167 | 0.289 | powerup |
| plates_running (own) | at most 1.32 V | 0.375 | 0.305 | 0.757 | powerup |
| trim | see signoff/ishquadosc.limits.toml | not built | not built | not built | - |
| model_agree | see signoff/ishquadosc.limits.toml | not built | not built | not built | - |
| logic_bench | see signoff/ishquadosc.limits.toml | not built | not built | not built | - |
| logic_reset | see signoff/ishquadosc.limits.toml | not built | not built | not built | - |
| flow_slack | see signoff/ishquadosc.limits.toml | not built | not built | not built | - |
| flow_violations | see signoff/ishquadosc.limits.toml | not built | not built | not built | - |

Other figures of the same run at tt_3v3_27 / ss_3v0_m20 / ff_3v6_85: f at
code 32 1.001 / 0.862 / 1.162 MHz, v1 residual against its fitted harmonics 4.1 / 4.3 / 7.8 mV, pk
change within a cycle 4.6 / 3.3 / 6.0 mV, start-up overshoot of the envelope 57 / 64 / 108 %.
At code 0 the amplitude loop does not yet hold the amplitude (v2 628 mV at
tt_3v3_27 in span), so fmax is lower than the core alone would give.
The block benches core, cccii_window, cccii_hd and loop are not tied to a
row, so the sign-off run does not run them; `make sim BENCH=...` does.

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
The amplitude loop therefore restarts when aref comes up after en.

Use
---

The supplies ramp with en low, in either order. en must then stay low for
about 10 us so that the powered-down divider brings the clamped core nodes
to vcm; the benches raise en 12 us after the supplies. After en rises, the
core stays clamped for about 4 us while vcm, vcmi and the bias settle, and
v1 carries a glitch of up to 0.5 V for less than 0.5 us while the output
buffers start. A code change while running moves the centre of node A by a few mV.

![v1 from enable and the settled quadrature pair at tt_3v3_27](doc/tran_tt.png)

The plot is written by `make plots` (doc/plots.py, which needs matplotlib)
from the tran table of the sign-off run named under Results.

Make targets
------------

| target | runs |
|---|---|
| `make test` | the measurement tests, then `signoff run` on the whole configuration (the CI command) |
| `make tran CORNER=ss_3v0_m20` | the whole circuit from enable to a settled sine at one corner |
| `make sim BENCH=stab CORNER=ff_3v6_85` | any bench at one corner |
| `make corners` | every bench at every corner, with the fixed-seed mismatch samples |
| `make plots` | doc/tran_tt.png from the last sign-off run (needs matplotlib) |
| `make clean` | removes build/ |

The layout, model and trim targets (`make layout lvs pex`, `make model`,
`make trim`) do not exist yet.

Sign-off
--------

The project needs `signoff`, the sign-off tool installed on the design
machines; it is not part of this repository. `signoff run
signoff/ishquadosc.toml` runs every bench at every corner and holds each
figure to the specification's locked limits. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending, which CI prints.

CI (.ci/run) installs make, ngspice and the Python packages of
requirements.txt where they are missing and runs `make test`. That run
took 68 minutes on 8 cores (66 of them in `signoff run`), above the 30
minutes aimed at; the 24 mismatch runs of amp take half of it.

Documents
---------

- doc/design_review.rst: the review findings and the runs that show them.
- doc/failures.md: design failures met so far, with cause and fix.

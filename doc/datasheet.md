ishquadosc datasheet
====================

ishquadosc is a 1 MHz quadrature sine source for the excitation of an
impedance read-out channel, on IHP SG13G2. Two buffered outputs, v1 and v2,
carry 200 mV peak sines 90 degrees apart about the common mode vcm, which
the IP also drives for the channel's loads. The oscillator is built from
three bias-controlled translinear second-generation current conveyors
(CCCII), an rppd resistor and two cap_cmim arrays, and runs from one
3.0-3.6 V supply. A sampled peak-to-peak detector and an integrating OTA
hold the amplitude against a reference from the bench, and a 6-bit
capacitor code in the 1.08-1.32 V logic domain sets the frequency. The
trim logic (rtl/trim.sv) finds the code that gives 1 MHz.

Pins
----

| pin | direction | domain | description |
|---|---|---|---|
| vdd | supply | 3.0-3.6 V | analog supply |
| vss | ground | | ground of both domains |
| vddl | supply | 1.08-1.32 V | logic supply of the code switches and clk_osc |
| en | input | vddl | enable, active high. Low powers the IP down, holds every code switch on and clamps the core |
| ibias | input | vdd | bias current, 10 uA sunk by the IP |
| aref | input | vdd | amplitude reference. Half of v1's peak-to-peak is held at aref - vcm |
| code0..code5 | input | vddl | capacitor code, code0 the least significant bit. A higher code adds capacitance and lowers the frequency |
| v1 | output | vdd | sine output |
| v2 | output | vdd | sine output, lagging v1 by 90 degrees |
| vcm | output | vdd | common mode of v1 and v2, for the loads and aref |
| clk_osc | output | vddl | comparator output, a square wave in phase with v2, for the trim logic |

Operating conditions
--------------------

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 3.0 | 3.3 | 3.6 | V |
| logic supply vddl | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| bias current into ibias | | 10 | | uA |
| aref - vcm | | 200 | | mV |
| load on v1 and on v2, each returned to vcm | | 10 pF parallel with 10 kOhm | | |

Every figure below was simulated under these conditions. The bench drives
en and the code through 1 kOhm with 1 ns edges, aref through 1 kOhm from a
source riding on vcm, and the supplies through 1 Ohm with 100 pF at vdd and
20 pF at vddl. clk_osc drives 5 fF.

Electrical characteristics
--------------------------

Every figure is from the sign-off run of revision 11304e6 on a clean
clone (`make test` under .ci/run, 2026-12-28), unless a row names another
run. Min and max are taken over the three corners and, where a row has
them, the fixed-seed mismatch samples of each corner that gave a value.
Typical is tt_3v3_27 without mismatch.

The IP is not signed off. `signoff run signoff/osc_core.toml` passed, and
`signoff run signoff/ishquadosc.toml` ended SIGNOFF OPEN, with the three
planted faults caught. span_high and amplitude_code0 gave no value at
tt_3v3_27 and ff_3v6_85 (see note 1), span_low_ff_3v6_m20 is unmet at its
crossing (see note 3), amplitude and startup_mismatch are unmet at
tt_3v3_27 and ss_3v0_m20, where four of the 24 mismatch samples gave no
value (see note 4), and the grow bench finds three mismatch samples at
ss_3v0_m20 that decay from a small start (grow_small_start), the same dies.
These stand in signoff/pending, with zcd's ideal 54 fF capacitor on its
level shifter's dummy output, which no kit device has replaced yet. Every
other row was met.

| corner | process | vdd | vddl | temperature | resistors, capacitors, HBT |
|---|---|---|---|---|---|
| tt_3v3_27 | tt | 3.3 V | 1.2 V | 27 C | typical |
| ss_3v0_m20 | ss | 3.0 V | 1.08 V | -20 C | wcs |
| ff_3v6_85 | ff | 3.6 V | 1.32 V | 85 C | bcs |

Every whole-circuit bench simulates osc_core as extracted from its layout
by Magic (capacitance only, each device's parallel fingers merged into one
instance by layout/merge.py) and the other blocks on their schematics, which
carry junction areas and estimated wire loads. In the table, "extracted
core" marks the rows that signoff ties to the extraction (cell = "osc_core"
in signoff/ishquadosc.limits.toml) and "whole circuit" the other rows of
the same benches. "schematic" marks block benches, and "model" the
real-number model fitted at each corner to block runs of the extracted core. Note that
the netlist column of the run's values.csv reads "schematic" for every
simulated row of signoff/ishquadosc.toml, although each whole-circuit run
included the extracted osc_core (the run's netlists/osc_core.spice).

| parameter | row | min | typ | max | limit | bench | from | status |
|---|---|---|---|---|---|---|---|---|
| frequency at code 32, untrimmed (MHz) | main_tt | 0.8710 | 1.0071 | 1.1629 | 0.97-1.03 at tt_3v3_27 | tran | whole circuit | met |
| frequency at code 0 (MHz) | span_high | 1.4278 | no value | no value | at least 1.1 | span | extracted core | no value at tt_3v3_27 and ff_3v6_85 (1) |
| frequency at code 63 (MHz) | span_low | 0.6331 | 0.7342 | 0.8509 | at most 0.9 | span | extracted core | met |
| frequency at code 63, ff MOS, 3.6 V, -20 C (MHz) | span_low_ff_3v6_m20 | | 0.9284 | | at most 0.9 | span_low, ff_3v6_85 at -20 C | extracted core | unmet (3) |
| frequency after trim (MHz) | trim | 1.0033 | 1.0049 | 1.0060 | 0.99-1.01 | trim | model | met |
| frequency after trim, ss MOS, 3.0 V, 85 C (MHz) | trim_ss_3v0_85 | | 0.9972 | | 0.99-1.01 | trim | model | met |
| largest step between neighbouring codes (LSB of (C(63) - C(0))/63) | | 1.145 | 1.158 | 1.175 | | model | extracted core | |
| model against transistors at code 32 (%) | model_agree | 0.10 | 0.32 | 0.54 | at most 2 | model | model, whole circuit | met |
| v1 amplitude at code 32 (mV peak) | amplitude | 199.7 | 201.9 | 209.3 | 170-230 | amp (typ: tran) | whole circuit | unmet: 20 of 24 samples gave a value (4) |
| start-up with mismatch, en to v1 within 10% of its final amplitude (us) | startup_mismatch | 9.4 | 20.6 | 32.0 | at most 60 | amp (typ: tran) | whole circuit | unmet: 20 of 24 samples gave a value (4) |
| v2 amplitude at code 32 (mV peak) | main_all | 205.7 | 207.4 | 208.3 | at least 100 | tran | whole circuit | met |
| v1 amplitude at code 0 (mV peak) | amplitude_code0 | 204.1 | no value | no value | 170-230 | span | whole circuit | no value at tt_3v3_27 and ff_3v6_85 (1) |
| v1 amplitude at code 63 (mV peak) | amplitude_code63 | 197.8 | 200.5 | 201.6 | 170-230 | span | whole circuit | met |
| THD of v1 at code 32, harmonics 2 to 10 (%) | thd, thd_stretch | 0.208 | 0.208 | 0.277 | at most 1 (stretch: 0.5) | tran | extracted core | met, stretch met |
| phase of v2 behind v1 (deg) | phase | 90.37 | 90.68 | 90.95 | 86-94 | tran | extracted core | met |
| start-up, en to v1 within 10% of its final amplitude (us) | startup | 12.9 | 20.6 | 20.8 | at most 60 | tran | whole circuit | met |
| start-up overshoot of the envelope (%) | | 35 | 56 | 79 | | tran | whole circuit | |
| power from vdd and vddl, settled (mW) | power | 2.370 | 2.677 | 2.999 | at most 3.5 at tt_3v3_27 | tran | whole circuit | met |
| vcm, settled (V) | | 1.343 | 1.491 | 1.635 | | tran (2) | whole circuit | |
| amplitude recovery after a code change from 32 to 31, 36 us after en, within 5% (us) | | 9.5 | 14.1 | 14.1 | | powerup | whole circuit | |
| amplitude loop: overshoot after a 10% step of aref (%) | agc_stability | 0.63 | 1.31 | 1.93 | at most 25 | agc | whole circuit | met |
| output buffer phase margin into its load (deg) | buf_stability | 70.8 | 78.1 | 84.5 | at least 50 | stab | schematic | met |
| vcm buffer phase margin with its loads (deg) | vcm_stability | 75.7 | 83.2 | 88.4 | at least 50 | stab | schematic | met |
| conveyor bias start-up from a supply ramp (us) | bias_startup | 4.32 | 4.56 | 5.00 | at most 10 | bias | schematic | met |
| restart: v2 amplitude after aref rises (mV) | restart_after_aref | 203.3 | 211.5 | 211.5 | at least 100 | restart | whole circuit | met |
| restart: timer pulses before aref rises | restart_timer_fired | 1 | 2 | 2 | at least 1 | restart | whole circuit | met |
| restart: smallest v2 swing before aref rises (mV) | restart_sine_stopped | 1.55 | 2.09 | 4.45 | at most 20 | restart | whole circuit | met |
| bottom plates, power-up until en (V) | plates_powerup | 0.161 | 0.211 | 0.283 | at most 1.32 | powerup | whole circuit | met |
| bottom plates, running across a code change (V) | plates_running | 0.361 | 0.371 | 0.519 | at most 1.32 | powerup | whole circuit | met |
| bottom plates, running at code 0 (V) | plates_code0 | 0.461 | 0.485 | 0.678 | at most 1.32 | span | whole circuit | met |
| centre of node a moved by the bench (mV) | centre_moved | | 20.16 | | at least 15, tt_3v3_27 only | centre | whole circuit | met |
| v1 amplitude change for that move (mV) | centre_rejected | | 1.07 | | at most 2, tt_3v3_27 only | centre | whole circuit | met |
| amplitude loop offset, sigma of 8 samples (mV) | agc_offset_sigma | | 3.15 | | at most 4, tt_3v3_27 only | agc_offset | schematic | met |
| peak detector, gap between master and slave (ns) | sampling_gap | 1.57 | | | at least 1, ff_3v6_85 only | agc_offset | schematic | met |
| osc_core alone at code 32, buffers as loads (MHz) | core_f | 0.8754 | 1.0089 | 1.1608 | 0.8-1.2 | core (signoff/osc_core.toml) | extracted core | met |

(1) The code 0 run of span did not settle at these corners, so neither
figure was printed: the envelope still moved by 4.3% (tt_3v3_27) and 22.7%
(ff_3v6_85) over the last ten cycles of the record, against the 2% that
the bench allows. signoff/pending gives the reason and doc/failures.md the
eight attempts. The bottom plates at code 0 were read in the same runs and
are met. The model bench's block runs of the core at code 0, which judge
the frequency alone, settled at 1.6315 MHz (tt_3v3_27) and 1.8610 MHz
(ff_3v6_85), and the model lines of the frequency curve pass through them.

(2) The settled level of vcm over the last ten cycles of tran, printed by
`make datasheet`. It is not a row of the sign-off run.

(3) With fast MOS at 3.6 V and -20 C, best-case passives, code 63 runs
at 0.9284 MHz, above 0.9 MHz (signoff sim of span_low at ff_3v6_85 with
temp -20 on 5170806's circuit, extracted core). The top of the arrays
leaves the fastest point of the ranges short of capacitance. The row runs
in the sign-off and stands in signoff/pending.

(4) Four of the 24 mismatch samples of amp gave no value, so both rows are
unmet at tt_3v3_27 and ss_3v0_m20. At ss_3v0_m20 samples 2 and 5 sink
after the start's kick (about 32 and 52 mV at the end of the 62 us record,
sample 2's run stopping with 'Timestep too small' at 58.5 us), and sample
8 still moves by 2.9%. At tt_3v3_27 sample 2 falls to about 55 mV after
the kick and grows back, still moving by 3.9%. grow finds samples 2, 5 and
8 at ss_3v0_m20 decaying from a small start: their cores' balance lies
above the loop's preset (doc/failures.md, weak start). The samples that
gave a value lie in the columns above.

In the same run, the trim bench chose codes 32, 21 and 45 at tt_3v3_27,
ss_3v0_m20 and ff_3v6_85, each with done high and err low. The power at
ss_3v0_m20 and ff_3v6_85 and the frequency at code 32 away from
tt_3v3_27 are printed by tran and not judged.

Curves
------

The curves are generated by `make datasheet` (doc/datasheet_plots.py,
which needs matplotlib) from the folder of the same sign-off run, and are
not edited by hand.

![v1 and v2 settled at code 32, tt_3v3_27](datasheet_outputs.png)

![spectrum of v1 at code 32, tt_3v3_27](datasheet_spectrum.png)

![frequency against code at the three corners](datasheet_frequency.png)

![start-up envelope of v1 at the three corners](datasheet_startup.png)

![v1 amplitude over the mismatch samples at each corner](datasheet_amplitude.png)

Layout
------

osc_core (the three conveyors, R, R1, R3 and both capacitor arrays) is
drawn in Magic from the kit's device generators and measures 331 x 309 um.
The other blocks have no layout yet. The picture is written by `make
layout-plot`.

![osc_core as drawn](osc_core_layout.png)

Trim logic
----------

The capacitor code can be set by the trim logic, rtl/trim.sv, in the vddl
domain. It counts cycles of a 10 MHz bench clock over 256 periods of
clk_osc, searches the code from bit 5 down, and keeps whichever of the
result and its two neighbours gives the count nearest to the target (2560
for 1 MHz). The code holds the frequency within 1% only at the temperature and
supply at which it was found, so start is given again after either has
moved. Its ports, its error cases and its flow are described in the
doc/trim.md. In this run its bench around the model gave no
failed check (logic_bench) and no unknown output after reset
(logic_reset), and the routed block has 0.104 ns of worst slack (hold)
with no routing or DRC violation (flow_slack,
flow_violations).

Not measured
------------

Noise was not measured. ngspice has no periodic noise analysis and its
devices are silent in transient, so the output and phase noise of this
clocked circuit could only be estimated from .noise, which was not run.
Also not simulated are the supply current with en low, supply rejection,
temperatures between the corners, loads, bias currents and references
other than those under Operating conditions, and the trim logic on
transistors (the trim row runs it on the model).

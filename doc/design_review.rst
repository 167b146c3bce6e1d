Design review
=============

The table holds each finding of the design reviews and each later case: the
failing case, its severity, the fix, and the run that covers it with that
run's figure. Unless a run is named otherwise, figures come from the
sign-off run of revision f6e85ea, at tt_3v3_27 / ss_3v0_m20 / ff_3v6_85,
with osc_core extracted from its layout and the other blocks on their
schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - DR1
     - A single track-and-hold feeding a continuous integrator settles at
       twice the amplitude, and its 1 MHz ripple reaches ib1.
     - high
     - Master-slave sample-and-hold in peak_det, on non-overlapping
       phases, so each held value steps once a cycle.
     - amp (11304e6): amp_mv 201-209 / 202-206 / 200-208 mV over the
       samples that settled, 20 of 24 (weak start, below). tran:
       pk_ripple_mv 11.5 / 8.87 / 14.7 mV.
   * - DR2
     - The conveyor stack has no room for the Y swing at ss_3v0_m20.
     - high
     - R1 and R3 in series with X1 and X3; vcm centred on a replica of the
       stack; the conveyor's input stack on diodes, so each translinear
       pair is of one device type.
     - cccii_window (`make sim`, each corner, an earlier revision with the
       same conveyor): window_mv 950 / 610 / 1295 mV against a swing_mv of
       400 mV; at the crossings in doc/crossings.md. tran at ss_3v0_m20:
       thd_pct 0.276; amp as for DR1.
   * - DR3
     - Node A filters harmonics only weakly, so each conveyor's own
       distortion reaches v1.
     - medium
     - Each conveyor's X-to-Z HD2 and HD3 budgeted at 0.15%; M4 sized
       against M2's body effect.
     - cccii_hd (`make sim`, each corner, an earlier revision with the same
       conveyor): hd2_pct 0.076 / 0.106 / 0.079, hd3_pct 0.100 / 0.036 /
       0.130; at the crossings in doc/crossings.md. tran: thd_pct 0.205 / 0.276 / 0.223.
   * - DR4
     - The vcm pin carries both load currents and aref rides on it.
     - medium
     - vcm and vcmi buffers of at most 100 Ohm at 1 MHz.
     - stab: zout_vcm_ohm 59.2 / 59.2 / 60.6, zout_vcmi_ohm 49.8 / 50.0 / 50.3.
   * - DR5
     - A 1 pF hold capacitor kicks the v1 pin every cycle.
     - medium
     - Master capacitors of 0.3 pF on v1, which the buffer settles within
       a few ns (0.2 pF before the second review).
     - tran: v1_residual_mv 6.24 / 5.97 / 5.59 mV, thd_pct as for DR3.
   * - DR6
     - A high ib1 preset rails the core at start-up and the loop rings.
     - high
     - ib1 preset at 6.75 uA within a 1.5-12 uA range, node A released from a
       tap near vcmi, a start latch in zcd, and the loop held in its preset
       until about two cycles after release (arm_h).
     - tran: startup_us 20.7 / 11.7 / 20.9, startup_overshoot_pct 56 / 34 / 79.
   * - DR7
     - Bottom plates of off bits float to the core's level at power-up and
       step node A when a bit is later switched.
     - high
     - Every switch held on while en is low, A and B clamped, the divider
       left on, and the buffer outputs floating without bias so that vcm
       holds.
     - powerup: bp_max_powerup_v 0.212 / 0.162 / 0.284 V, bp_max_running_v 0.353 / 0.345 / 0.477 V,
       a_step_mv -2.10 / -2.12 / -1.50 mV.
   * - DR8
     - The trim logic waits for oscillator edges without bound.
     - high
     - Every wait and every count in rtl/trim.sv is also bounded in clk
       cycles, every counter saturates, an osc period is accepted only
       between 4 and 64 clk cycles, and err rises with done when a wait
       runs out or the target lies out of reach.
     - logic (Icarus, 14 cases on the model, among them no osc edges,
       chatter, targets out of reach at both ends and reset mid-search):
       failures 0, x_outputs 0. trim: f_mhz 0.9977 / 0.9951 / 0.9992 at
       codes 33 / 22 / 46.
   * - Restart
     - en raised with aref at vcm: the sine dies, samp stops, and pref never
       sees aref when it rises later, so the loop stays locked.
     - high
     - A missing-edge timer in zcd pulls run_h low for about 1.5 us when no
       sampling edge has come for about 3 us: the core is clamped, the loop
       preset, and the restarted sine brings back the sampling edges.
     - restart (aref 50 mV below vcm until 28 us after enable):
       restart_pulses_before_aref 2 / 1 / 2, restart_dead_mv 2.00 / 1.49 / 4.20 mV, then
       restart_v2_amp_mv 211 / 203 / 204 mV.
   * - Supply order
     - vdd up before vddl with en low: the code switches are off, and the
       floating lv drains follow node A to mid supply.
     - high
     - A detector in osc_core holds A and B at vss while vddl is absent,
       and the bias block holds en_h low.
     - powerup (vdd at 5 us, vddl at 10-12 us): bp_max_before_vddl_v
       0.212 / 0.162 / 0.284 V. Without the hold (a development copy at tt_3v3_27 of an
       earlier revision): 1.45 V.
   * - RV1
     - Centre offsets of v1 against vcm become amplitude error one for one.
     - high
     - peak_det samples v1 at both crossings of v2 (pk, pn) and aref and
       vcm at the peak (pref, pcm); agc_ota's three pairs sum
       (pk - pn) - 2 (pref - pcm).
     - centre (tt_3v3_27, 1.36 uA into node b from the bench):
       centre_shift_mv 20.2, amp_shift_mv 1.08 mV.
   * - RV2
     - The ota's 16:1 mirrors gave about 12 mV sigma of offset.
     - high
     - 1:1 mirrors of 100-160 um2 in strong inversion after degenerated
       input pairs of 32 um2.
     - agc_offset (eight mismatch samples at tt_3v3_27): offset_mv
       -1.9 to 6.5 mV, sigma 2.75 mV.
   * - RV3
     - With R1 = R the damping loses its authority at large swing and code 0.
     - high
     - R1 10% longer than R; ib1 balances at 3.5-9 uA on the extracted
       core, inside 1.5-12 uA. 15% longer left no room for 200 mV at
       ss_3v0_m20. Partly open: at code 0 the envelope rings and has not
       settled at tt_3v3_27 and ff_3v6_85 by the end of span's record
       (doc/failures.md, signoff/pending).
     - span: v1_amp_code0_mv no value / 204 / no value (envelope moving
       4.9% and 24.3%), v1_amp_code63_mv 200 / 198 / 202 mV,
       bp_max_code0_v 0.488 / 0.462 / 0.682 V. powerup: bp_max_running_v as for DR7
       (code 32 to 31 switches bit 5).
   * - RV4
     - The loop is slow, and its gain varies about 4x over the corners.
     - high
     - Degenerated input pairs whose linear range covers the start-up
       error, an integrator on rhigh (gain down at 85 C, up at -20 C), the
       loop armed after release, and a slow pref so that a reference step
       does not show the loop's zero.
     - tran: startup_us 20.7 / 11.7 / 20.9. agc: overshoot_pct 1.17 / 2.20 / 0.85.
   * - RV5
     - Benches judge unsettled envelopes; restart's case happened at one
       corner only.
     - medium
     - amp, span, centre, restart and the agc bench before its step fail
       when the envelope moves by more than 2% over the cycles they use;
       restart starts with aref below vcm and prints its case.
     - The benches themselves (meas/ip.py, meas/envelope.py with tests);
       restart as for Restart. CI time in the README.
   * - RV6
     - Master and slave non-overlap rested on thresholds; vcmi's current
       missing from the phase budget; RB and Req figures; a bit 5 switch
       steps node A.
     - low
     - A two-phase non-overlapping clock in peak_det. vcmi carries
       I_X2 + 2 I_X3, about 30 uA peak, through stab's zout_vcmi_ohm of
       49.8 / 50.0 / 50.3 Ohm: about 1.5 mV against 200 mV, 0.4 deg, which the phase
       budget of 3.3 deg takes to 3.7 deg. cccii.spice states RB = 4.7
       kOhm and Req = R + RB2 = 14.7 kOhm.
     - agc_offset at ff_3v6_85: pd_gap_ns 1.56 ns. tran: phase_deg
       90.7 / 90.4 / 91.0. powerup: code_recovery_us 17.4 / 16.6 / 10.5 us after code 32 to
       31, the wait that trim must allow.

   * - RV7
     - The amplitude loop has about 2 degrees of margin at code 0, where the
       envelope answers ib1 4.5 times faster than at code 63, so code 0
       rings with a period of about 6 us.
     - high
     - Open. Eight attempts are recorded in doc/failures.md. The fifth, a
       one-mirror ota at half the gain with a second V-to-I pair that adds
       gain above about 9 uA of ib1 and a preset near 4 uA, settled code 0
       at every corner in development runs (span: 202.3 / 199.9 /
       203.6 mV, damping 0.47 / 0.42 / 1.0 against 0.48 for 50 degrees).
       The sixth added rz scheduled with code4 and code5 (1.05 to
       2.1 MOhm) and settled codes 0 and 63 at every corner (code 0
       overshoot 15.5 / 0.0 / 21.1%). Neither was adopted: from the clean
       start near 120 mV one amp sample's core at ss_3v0_m20 sank during
       the arm delay and grew again only with ib1 between about 15 and
       22 uA, too slowly for its record. The seventh put the sixth's ota
       on main's start: a whole .ci/run (0058622) met every row of the
       specification, span_high 1.644 / 1.434 / 1.879 MHz, but restart at
       ff_3v6_85 was still settling at the end of its record and the run
       took 116 minutes, so it was not adopted either.
     - span (sign-off run of 33f91fb): v1_amp_code0_mv no value / 204 / no
       value, the envelope moving by 5.0% and 24.6% over its last ten
       cycles at tt_3v3_27 and ff_3v6_85; signoff/pending.
   * - RV8
     - agc_stability shows the reference path, not the loop.
     - medium
     - Open. agc_stability is the envelope's overshoot after a step of
       aref from 200 to 220 mV, which reaches the loop through pref's
       11 us lag, so it reads 1 to 2% for a loop of any margin and says
       nothing of the loop's own damping. The rows that read the damping
       after the release at codes 0, 32 and 63 were built with the fifth
       attempt of RV7 and stay with it.
     - agc: overshoot_pct 1.13 / 2.21 / 0.84 (33f91fb), with the record
       ending 30 us after the step.
   * - RV9
     - vcm sags by 0.25-0.35 V while node A is clamped to atap, a tap of
       the replica divider of about 280 kOhm, and the release kicks the
       sine to a start near 345 mV.
     - medium
     - Open. With atap taken from vcmi through 15 kOhm fed by 10 uA (fifth
       attempt of RV7), vcm stayed within 35 mV of its settled value from
       1 us after enable and the sine started near 120 mV. Not adopted
       with that attempt. The 0.9 V step of vcm in the first 0.2 us comes
       from the output buffers' start and vcm_gen's own; a development
       buffer that holds its output at its input until the output nmos
       conducts cut it to 301 / 428 / 411 mV, the floor left by vcm_gen,
       and is not adopted yet (doc/failures.md).
     - tran: startup_overshoot_pct 56 / 35 / 79 (33f91fb). Development
       copies of tran with the fifth attempt: vcm departure 28.8 / 29.2 /
       34.8 mV, overshoot at code 32 3.5 / 0.4 / 16.5%.
   * - RV10
     - Whole-circuit runs stopped with 'Timestep too small', in two of 24
       amp samples of 0c9d58d and at a crossing.
     - high
     - Partly fixed. The first pulse of zcd's missing-edge timer switched
       f0, fire and the start latch, of about 5 fF each, inside one time
       step, below the solver's charge tolerance. 54 fF on f0, fire and each latch
       node and a slower fire inverter let the solver follow them. Both
       stopped amp samples then ran through (199.9 mV each, development
       copies with the ota of 0c9d58d).
     - At the crossings (doc/crossings.md, 33f91fb) tran ran through at
       all five and span at four. At sf_3v6_m20_vddl1v08 span stopped
       where the level shifter's dummy output in zcd, loaded by its own
       drains alone, flipped within two or three time points; 54 fF on it
       let span run through, but it is an ideal capacitor, and two kit
       devices in its place stopped span or restart at ff_3v6_85 (listed in
       signoff/pending). On
       the merged extraction's dies amp sample 2 at ss_3v0_m20 stopped
       with 'Timestep too small' at 58.5 us, after its sine had sunk to
       about 32 mV (signoff sim of amp, 1ac432c).
   * - RV11
     - The sign-off run took 94 minutes on 8 cores.
     - medium
     - Partly fixed. The model and trim benches fit a_s and b_s from block
       runs of the core at codes 0 and 63, 16 us each, and `make budget`
       prints each bench's runs and CPU time. The extraction's parallel
       fingers are merged (layout/merge.py). The records are still set by
       the loop's settling (RV7).
     - model at tt_3v3_27: 478 s of CPU against 1383 s before. tran at
       tt_3v3_27: 440 s against 574 s with fingers merged. .ci/run of
       11304e6: 94 minutes, 646 CPU minutes (README).
   * - RV11, lesser
     - powerup's code step came 18 us after enable, inside start-up, so the
       recovery that sets the trim logic's wait included the start-up tail;
       the V-to-I's comment gave 5 uA/V against a measured 7.
     - low
     - The step comes 36 us after enable, and code_recovery_us fails unless
       the envelope was steady before it. The slowest recovery (ff_3v6_85)
       exceeded half the 40 us wait, so the trim logic waits 50 us. The
       comment gives about 7 uA/V.
     - powerup: code_recovery_us 13.6 / 11.5 / 21.2 us (33f91fb). logic:
       failures 0, x_outputs 0. flow: slack_ns 0.104.
   * - Weak start
     - amp sample 2, ss_3v0_m20, en and code from logic cells: the core decays from its preset, zcd gives no edge, restarts repeat.
     - high
     - Open. Five attempts at a higher or lagged ib1 are in doc/failures.md.
     - amp, grow: rows in signoff/pending.
   * - Array steps
     - Steps of 0.74-1.95 LSB left no code within 1% at ss, 3.0 V, 85 C; code 63 ran 0.93 MHz at ff, 3.6 V, -20 C.
     - high
     - Bit wiring without coupling. Span open: a 9.77 um unit lengthened code 0's ring; a 9.65 um unit holding code 0 met the row but its new dies left 8 of 24 amp samples unsettled.
     - trim_ss_3v0_85: 0.9972 MHz (11304e6). span_low_ff_3v6_m20 in pending.

Design review
=============

The table holds each finding of the design review and each later case: the
failing case, its severity, the fix, and the run that covers it
with that run's figure. Unless a run is named otherwise, figures come from
the schematic in the sign-off run of signoff/ishquadosc.toml recorded in
the README, at tt_3v3_27 / ss_3v0_m20 / ff_3v6_85.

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
     - Master-slave sample-and-hold of v1 and of aref in peak_det, sampled
       at v2's rising crossing, so pk steps once a cycle.
     - amp: amp_mv 125-243 / 85-209 (1 of 8 gave no value) / 155-221 (2 of 8 gave no value) mV over eight mismatch samples a corner, unmet and in signoff/pending. tran:
       pk_ripple_mv 4.56 / 3.33 / 6.03 mV.
   * - DR2
     - The conveyor stack has no room for the Y swing at ss_3v0_m20.
     - high
     - R1 and R3 in series with X1 and X3; vcm centred on a replica of the
       stack; the conveyor's input stack on diodes, so each translinear
       pair is of one device type.
     - cccii_window (`make sim`, each corner): window_mv 950 / 610 / 1295
       mV against a swing_mv of 400 mV. tran at ss_3v0_m20: thd_pct 0.379,
       v2_amp_mv 201; amp_mv at ss_3v0_m20 as for DR1.
   * - DR3
     - Node A filters harmonics only weakly, so each conveyor's own
       distortion reaches v1.
     - medium
     - Each conveyor's X-to-Z HD2 and HD3 budgeted at 0.15%; M4 sized
       against M2's body effect.
     - cccii_hd (`make sim`, each corner): hd2_pct 0.076 / 0.106 / 0.079,
       hd3_pct 0.100 / 0.036 / 0.130.
       tran: thd_pct 0.379 / 0.379 / 0.444.
   * - DR4
     - The vcm pin carries both load currents and aref rides on it.
     - medium
     - vcm and vcmi buffers of at most 100 Ohm at 1 MHz.
     - stab: zout_vcm_ohm 59.2 / 59.2 / 60.6, zout_vcmi_ohm
       49.8 / 50.0 / 50.3.
   * - DR5
     - A 1 pF hold capacitor kicks the v1 pin every cycle.
     - medium
     - Master capacitor of 0.2 pF.
     - tran: v1_residual_mv 4.09 / 4.32 / 7.82 mV, thd_pct as for DR3.
   * - DR6
     - A high ib1 preset rails the core at start-up and the loop rings.
     - high
     - ib1 preset at 0.85x and clamped to 0.25x-1.75x, node A released
       from a tap near vcmi, and a start latch in zcd that holds the core
       clamped until vcm, vcmi and the bias have settled.
     - tran: startup_us 31.5 / 20.0 / 63.7 (ff_3v6_85 unmet, in signoff/pending), startup_overshoot_pct
       56.9 / 63.6 / 108.
   * - DR7
     - Bottom plates of off bits float to the core's level at power-up and
       step node A when a bit is later switched.
     - high
     - Every switch held on while en is low, A and B clamped, the divider
       left on, and the buffer outputs floating without bias so that vcm
       holds.
     - powerup: bp_max_powerup_v 0.216 / 0.167 / 0.289 V,
       bp_max_running_v 0.375 / 0.305 / 0.757 V, a_step_mv
       -1.8 / -1.37 / -1.31 mV.
   * - DR8
     - The trim logic waits for oscillator edges without bound.
     - high
     - Open: the trim logic is not built. Every wait must also be bounded
       in clock cycles, counters must saturate, and err must be raised.
     - None yet; logic_bench and trim stand in signoff/pending.
   * - Restart
     - en raised with aref at vcm: the sine dies, samp stops, and pref never
       sees aref when it rises later, so the loop stays locked.
     - high
     - A missing-edge timer in zcd pulls run_h low for about 1.5 us when no
       sampling edge has come for about 3 us. That clamps the core and
       presets ib1 again, and the restarted sine brings the sampling edges
       and so a fresh pref.
     - restart (aref at vcm until 48 us after enable): restart_pulses
       0 / 1 / 0, restart_v2_amp_mv 292 / 215 / 305.
       Only at ss_3v0_m20 did the sine die before aref rose. Without the
       timer (a development copy at tt_3v3_27 with the core and the OTA on
       en_h) the sine died about 35 us after enable and stayed dead after aref
       rose.
   * - Supply order
     - vdd up before vddl with en low: the code switches are off, and the
       floating lv drains follow node A to mid supply.
     - high
     - A detector in osc_core holds A and B at vss while vddl is absent,
       and the bias block holds en_h low.
     - powerup (vdd at 5 us, vddl at 10-12 us): bp_max_before_vddl_v
       0.216 / 0.167 / 0.289 V. Without the hold (a development
       copy at tt_3v3_27): 1.45 V.

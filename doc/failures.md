# Design failures

Each entry gives what was seen, its cause, the fix and the run that showed
it. Runs named development copies were made outside the configuration on
copies of the circuits, and all others are benches of
signoff/ishquadosc.toml. Three figures written a / b / c are at tt_3v3_27,
ss_3v0_m20 and ff_3v6_85.

## Oscillator core

### Translinear loop starved

The first cut sized M1 and M3 as half copies of M2 and M4. M2 then ran at
32 nA with X 0.22 V below Y. With X at Y the loop pairs M3 with M2
(VSG3 = VGS2) and M1 with M4 (VGS1 = VSG4), each an nMOS against a pMOS,
and M2 carries about 0.3 V more body effect than M1. Fix: M3 long and M1
wide, so that both pairs matched at 7 uA at tt. The matching held at one
corner only, and the stack was later replaced (see "Centre 34 mV above
vcmi"). Run: a development deck, the operating point of one cccii at Y = 1.35 V.

### Frequency 28% low

The first oscillation ran at 0.72 MHz. The Y-to-X follow gain of the
gate-input stack was 0.82-0.88, not 1, because M1 and M2 have their bulk
at vss. Fix at the time: every Z output mirror scaled by kz = 1.32 to
restore I_Z = V_Y/(R + RB). The present stack follows with a gain of 0.993,
so kz is 1 again. Run: core.sp at tt_3v3_27.

### Core current over budget

With kz = 1.32 the three conveyors drew 137 uA. Fix: the bias rail legs run
at 0.75 uA and the Z- copies at a quarter of the M2 and M4 current, in one
finger of the output mirror. With kz = 1 a conveyor draws 35 uA and the
core 94 uA at tt. Run: core.sp (core_ua).

### Sine rail-limited

With IB1 fixed at 7.5 uA the amplitude grew with a 5 us time constant to
0.9 V, where the period stretched to 1.45 us. The excess phase of the X-to-Z
mirrors undamps the loop, so the balance sits below IB2 (4.4-5.2 uA over the
corners with the buffer loads). With the buffers in place of the 1 pF loads
a fixed IB1 of 5.6 uA ran away to 640 mV. Fix: core.sp closes a proportional
amplitude loop on IB1 from the vector length of a and b. Run: core.sp at
tt_3v3_27.

### Centre 34 mV above vcmi

A and B sat 34 mV above vcmi at tt, +7 mV at ss_3v0_m20 and 74 mV at
ff_3v6_85. Node B integrates Z2+, so A settles where CCCII2 carries no X
current, that is at vcmi minus its zero-current X-Y offset, which was
-33 mV at tt. The offset was VSG4 - VGS1 of the mixed n/p loop, with body
effect on M1 and M2 only, so it moved with process, temperature and Y
(-0.18 mV/mV). cccii_window showed -17 mV because its R returns to Y, so X
carried offset/R. Fix: Y on the sources of the diodes M1 (nMOS) and M3
(pMOS), fed by M6 and M8, with M2 and M4 on their gates. Each loop pair is
now of one type with the same source voltage and body effect, and the
offset is -0.2 to -1.2 mV at every corner. Run: op of osc_core
(a development deck) and cccii_window at the three corners.

### Z and Y offsets after the stack change

B then sat 6-9 mV above vcmi. The Z- copies gave 2-3% too much current,
because each copy's drain sits 0.6-1.6 V further from its rail than its
diode's, and M8 (one 5 um finger) against its 1.25 um rail diode left
100-200 nA in the Y input. Fix: M6 and M8 in four fingers of the rail
diode's width, and every copy 1-6% narrower than its diode. The Y current
left (-100 to +40 nA, from the channel-length modulation of xmb3) puts B
3.8 mV high at ss_3v0_m20. Run: development decks of the conveyor and core operating points at the three corners.

### HD2 1.0% with the new stack

With M4 = M2 in the old ratio the X-to-Z HD2 was 1.0%. M2 carries body
effect from X and M4 does not, so the class-AB pair is balanced only when
M4 is stronger. Fix: M3 and M4 1.8 times wider (sweep 1.0-3.0, null near
1.8): HD2 0.08-0.11%, HD3 0.04-0.13%. Run: cccii_hd at the three corners.

### DC level read over part of a cycle

core.sp averaged a and b over a fixed 5 us, 4.7 cycles at 0.94 MHz, which
misreads the DC level by several mV. Fix: the average runs between rising
crossings, over three whole cycles. Run: core.sp at tt_3v3_27.

### Frequency with the real loads

With a buffer input on A and B in place of 1 pF the core ran 6% fast with
the new conveyors. Fix: the cap_array unit is 0.1316 pF and C(32) is
10.52 pF, keeping C(0)/C(32) = 0.60 and C(63)/C(32) = 1.39. Run: core.sp
at tt_3v3_27 (f_mhz 0.9998).

## Output buffer, common mode and bias

### Level shifter powered up enabled

The bias bench at ss_3v0_m20 showed en_h rising to 1.64 V and ib2 reaching
5.9 uA during the supply ramp, with en held low. While vddl is still below
threshold, neither pull-down of the cross-coupled level shifter conducts, and
the two pMOS loads race as vdd rises. A 54 fF cap_cmim from sx to vdd and one
from sy to vss now bias the latch into the disabled state. After the fix,
en_h stays below 0.10 V and ib2 below 4 nA during the ramp at all three
corners (bias bench).

### vcm off the centre of the Y window

With a resistor-only replica divider, vcm sat 55 mV above the centre of the
conveyor's Y window at ss_3v0_m20 and 48 mV below it at ff_3v6_85, because
the replica current followed vdd and the rhigh corner while the conveyor's
M3 runs at a fixed bias. Fix: 5 of the replica's 6 uA come from sources
mirrored from ib (xmst, xmsn), lengthened to 4 and 8 um against their
channel-length modulation. With the conveyor's present stack vcm sits 5 mV
below (tt), 25 mV below (ss) and 6 mV above (ff) the window's centre (stab
vcm_v against cccii_window y_mid_v).

### vcmi loop gain flattened above 100 MHz

With the output buffers' compensation (1.45 pF, 4.7 kOhm), the vcmi loop
gain levelled off at about -6 dB from 100 MHz to 300 MHz, because its light
load (3.3 kOhm, tens of fF) leaves the left-half-plane zero of Rz uncancelled.
Rz is now 1.3 kOhm, close to 1/gm of the output device, with Cc = 1 pF. The
loop gain is now -13 dB at 100 MHz and -20 dB at 300 MHz, and the phase
margin is 88-91 degrees (development copy of the stab bench).

## Amplitude loop and whole circuit

### Amplitude loop ringing near 120 kHz

The first whole-circuit runs at tt_3v3_27 showed the envelope of v1 ringing
with an 8 us period and pk swinging by 150 mV around pref. The OTA's gm of
0.5 uS on the 5 MOhm zero resistor gave a proportional gain of 2.5 V/V,
which put the envelope loop's crossover near 115 kHz, where the sample
delay of the master-slave detector (one to two cycles) takes about 80
degrees. Fix: the zero resistor is 1.6 MOhm (crossover about 35 kHz, zero
at 10 kHz on the 10 pF integrator). Run: development copies of tran at
tt_3v3_27, 5 MOhm against 1.6 MOhm and 2.5 MOhm.

### Start-up limited by the integrator's slew

With ib1 preset to 1.5 times ib2, while the core balances near 0.8 to
0.93 times ib2, the sine grew to the rails. The OTA can drive only about
0.19 uA into the 10 pF integrator, so bringing its output the 0.35 V from
the preset to the balance took 20 to 30 us. Fix: the V-to-I pair is one
unit against two, which presets ib1 to 1.0 times ib2. Run: development
copies of tran at tt_3v3_27.

### Operating point with en low not found

One development run of tran at tt_3v3_27 stopped with 'Transient op
failed' after gmin and source stepping, with singular-matrix warnings at
the resistor taps of the vcm_gen replica; the same circuit with another
zero resistor converged. Fix: every whole-circuit deck ramps the supplies
from zero in 0.3 us and starts from rest (uic), as a real power-up does.

### vcm pulled low by the unbiased buffers

Starting from rest, vcm sat at 0.65 V instead of 1.5 V while en was low,
and the clamped nodes A and B followed it. Without ib the buffers' output
nMOS was left on, and the 10 kOhm loads pulled vcm towards vss against the
5 uA power-down divider. At enable, A then jumped by 0.8 V to the rail,
and the bottom plates of the bits switched off at that moment followed it
to 2.69 V (powerup at tt_3v3_27). Fix: a sense device on ib holds the
output nMOS's gate low while ib is absent, so the output floats and the
loads carry no current (0.4 uA while biased). Run: a development deck of
one buffer with ib off and on, at the three corners, and powerup at
tt_3v3_27 (vcm 1.495 V before enable).

### Core released together with vcm_gen

With the power-down levels right, vcm still rose by up to 0.58 V for about
1 us at enable, while the vcm amplifier started, and node A was kicked to
2.6 V. The sine then took 15 us to come down from 600 mV and settled only
after an undershoot to 127 mV (tran at tt_3v3_27). Fix: a latch in zcd,
set by the first timer pulse after enable, keeps run_h low and the core
clamped for about 3 us, until vcm, vcmi and the conveyor bias have settled.

### Amplitude loop out of range at ff and at code 0

At ff_3v6_85 the sine ran away to 835 mV (THD 12.3%, tran), and at code 0
at tt_3v3_27 v2 reached 721 mV (span), both with ib1 at its lower clamp of
0.5x ib2. R1 bounds the conductance of CCCII1, so the clamp range of
0.5x-2x moves that conductance by only about 11%, less than the mirrors'
excess phase needs at ff and above 1.3 MHz. Fix: the fixed part of the
V-to-I is 0.75 uA, so ib1 spans 0.25x-1.75x, and the pair is two units
against three, which presets ib1 to 0.85x. Run: development copies of tran
at ff_3v6_85 (settles to 204 mV) and tt_3v3_27.

### Time step too small with the KLU solver

With the KLU solver, span at ss_3v0_m20 and restart at ff_3v6_85 stopped
with 'Timestep too small' at node vdd, 4 to 6 us after enable. The same
span run passed with the default sparse solver and with KLU plus 1 TOhm
shunts on every node. The configuration went back to the default solver,
which costs about 8% in run time, but see the next entry. Run: development
copies of span at ss_3v0_m20, each solver.

### Amplitude loop overshoot above the limit

After the range was widened, the 200 to 220 mV reference step gave 47%
overshoot at tt_3v3_27 (agc, limit 25%). A lower zero resistor with a
larger integrator made it worse (1.0 MOhm and 20 pF: 82%; 1.2 MOhm and
15 pF: 54%). Halving the OTA's gm with 16:1 output mirrors gave 29% with
the step 40 us after enable, where the start-up tail had not settled, and
20% with the step 48 us after enable. Returning the integrator to vss with
a stiffer reference divider gave the same 20%, so the smaller change was
kept, and the bench steps the reference 48 us after enable. Run:
development copies of agc at tt_3v3_27.

### Time step too small 5 us after enable

The same stop came back with the default solver. span (its code 63 run)
and restart at tt_3v3_27 stopped at 17.26 us, about when the start latch
releases the core, with the time step collapsing at node vdd. A copy of
the code 63 run repeated the stop with gmin raised to 1e-10 and passed
with a 2 ns step limit or with 1 TOhm shunts on every node. The
configuration took the shunts (rshunt, which leak 1.5 pA at mid supply),
yet two of the first amp samples at tt_3v3_27 still stopped. With every
node saved, the timer's Schmitt trigger output f0 was in mid transition at
the end of the first timer pulse. Fix: 54 fF on f0 slows that edge to a
few ns, and the failing run then passed without the shunts, which stay.
Run: development copies of span at tt_3v3_27.

### Amplitude with mismatch outside the row

The amp bench's eight mismatch samples gave 125 to 243 mV at tt_3v3_27 and
85 to 207 mV at ss_3v0_m20 (sign-off run of fd181d4), against 170 to
230 mV. In the low and high samples the envelope is still moving at the
end of the run: sample 4 at tt_3v3_27 undershot to 128 mV and was
recovering at about 0.5 mV per us, and sample 2 was still falling from an
overshoot. Its centre also sat 20 mV above vcm, which the loop turns into
amplitude error because it regulates v1's value at v2's crossing. Fixed by
the second loop design below: the loop regulates half of v1's
peak-to-peak, and settles in about 20 us at every corner.

### Start-up at ff_3v6_85 over the row

tran at ff_3v6_85 gave startup_us 63.7 against 60 (sign-off run of
fd181d4). The preset of ib1 sits further above the core's balance at ff,
the envelope overshoots to twice its final size (startup_overshoot_pct
108), and the integrator, limited to about 0.09 uA into 10 pF, needs tens
of microseconds to bring it back, with an undershoot on the way. Fixed by
the second loop design below: degenerated input pairs whose linear range
covers the start-up error, so the integrator is not slew-limited.

### A dead sine read as a live one

A development copy of the restart bench without the timer's effect left
the sine dead after aref rose, yet its post printed a v2 amplitude of
217 mV: the last ten whole cycles it found lay before the sine died, so
the fit ran over a live part of the record. Fix: the measurement fails
when the last cycle it uses ends more than two periods before the record
does, with a test of a sine that stops. Re-applied to the tables of the
sign-off run of fd181d4, this turned two ff_3v6_85 amp samples, whose sine
stopped before the end, into runs without a value; every other figure was
unchanged.

### Amplitude not held at code 0

In span, the amplitude loop still loses hold at code 0: v2 reaches 628 mV
at tt_3v3_27, 293 mV at ss_3v0_m20 and 975 mV at ff_3v6_85 within the
28 us after enable, and the large swing pulls the frequency down (fmax
1.44 MHz at tt_3v3_27 against 1.65 MHz from the core bench). The span rows
are met even so. Fixed by R1 10% longer than R (below): ib1 then balances
near 5 uA at code 0 and ff_3v6_85, well above the new lower clamp of 1 uA.

## Amplitude loop, second design

The loop was rebuilt to regulate half of v1's peak-to-peak against
aref - vcm (peak_det samples v1 at both crossings of v2, agc_ota sums three
pairs), with R1 10% longer than R. Runs named development copies were made
on copies of the circuits with `signoff sim` at one corner, the schematic
of the core unless said otherwise.

### R1 15% longer: no room for 200 mV at ss_3v0_m20

With R1 15% longer than R, ib1 had to reach 16 uA at ss_3v0_m20 and code
32 for 200 mV, and more gave less: 203 mV at 16 uA, 199 mV at 18 uA,
181 mV at 21 uA. At that bias the conveyor's input diodes take the Y
window that the swing needs at 3.0 V and -20 C, so the core compresses
before the loop can hold 200 mV, and a mismatch sample would never reach
the row. Fix: R1 10% longer than R. ib1 then balances at 5 to 10 uA over
codes 0 to 63 and the three corners, and with ib1 at 3 uA the sine dies at
code 0 at ff_3v6_85, so the damping keeps its authority. Run: development
decks of the core with a fixed ib1 and with an ideal proportional loop, at
the three corners and codes 0, 32 and 63.

### Held samples carried off by the ota's gate

With the slave capacitors left out (the ota's gates alone, for a faster
update), pk drooped by 160 mV within half a cycle. The held node's
capacitance was mostly the input pair's gate-to-source capacitance, and
that source settles through its degeneration leg, so it drew the gate
along. Fix: 0.1 pF slaves, and 0.3 pF masters so that a slave still takes
two thirds of a step each cycle. Run: agc_offset at tt_3v3_27.

### Comparator edge fell back at ff_3v6_85

At ff_3v6_85 the agc_offset bench settled 79 mV high: pn sat 138 mV above
v1's trough. samp rose, fell back for 2 ns about 20 ns later and rose
again, so the pn sampler's phase ended at the wrong edge. The hysteresis
switches, driven by samp itself, kicked da and db while the comparator's
slow output was still near the inverter's threshold. A Schmitt trigger as
the first stage removed the glitch but collapsed the simulator's time step
at its regenerative edge, also with 24 fF on it. Fix: the hysteresis is
steered by the delayed copies sd and sdb, about 30 ns after the edge.
The offset became +1.2 mV at ff_3v6_85 and -1.0 mV at tt_3v3_27. Run:
agc_offset at both corners.

### Integrator returned to the reference divider

At ss_3v0_m20 the loop held ib1 near 8.5 uA while the envelope crept up by
1 mV/us, 40 us after enable. C_int returned to vr, whose divider has
650 kOhm at its tap, so the integrator's current moved the V-to-I's own
reference with it. Fix: C_int is returned to vss, and the divider carries
2.4 uA, so the preset charges C_int in a few us. Run: development copies
of tran at ss_3v0_m20, with the conveyors' bias currents probed.

### V-to-I gain halved at -20 C

After that fix ib1 still stopped at 8.5 uA at ss_3v0_m20: the V-to-I gave
4.6 uA/V instead of 8 uA/V, because its rhigh legs grow by tens of percent
at -20 C and worst-case resistors, where the core is also slowest. Fix:
rppd legs in the V-to-I and in the input pairs (about 7 uA/V at every
corner). Run: a development DC sweep of agc_ota's V-to-I at the three
corners.

### Start from the full error

With every sampler tracking while run_h is low, pk and pn both start at
v1 and pref at aref, so the ota saw the full -400 mV of error when the core
was released: ib1 went to its upper clamp for 1.5 us and the envelope
overshot to 310 mV at tt_3v3_27. Holding pref at vcm while run_h is low
removed the kick, but once pref was slowed (below) it started the loop
from a reference of zero. Fix: the ota stays in its preset until arm_h
rises, about two cycles after release (a chain of phase latches in
peak_det). Runs: development copies of tran at tt_3v3_27 and ss_3v0_m20.

### Sine nearly stopped after release

With the slow pref, the envelope at tt_3v3_27 and ss_3v0_m20 rose to about
260 mV after release and then fell to 40-70 mV before regrowing for 25 us.
vcm sags from 1.49 V to 1.22 V while the core is clamped and returns within
0.3 us of release (tt_3v3_27), and pref, which had followed aref down,
lagged it on the way back, so the loop was given an amplitude of 30 mV to
hold. Fix: until arm_h rises pref is tied to aref directly. The sag itself
is left for later: the clamped node a passes the conveyors' output
currents into the replica divider's tap atap. Run: development copy of tran
at tt_3v3_27 with pk, pn, pref, pcm and vcm saved.

### Overshoot after a reference step against settling at ss_3v0_m20

A PI loop on a plant several times faster at ff_3v6_85 than at ss_3v0_m20
overshoots a reference step the more, the closer its zero sits to the
crossover. Of three integrators (agc and tran, development copies), rz
2 MOhm with 4.5 pF rang after the agc step at ff_3v6_85 (about 100%), rz
1 MOhm with 13.5 pF left ss_3v0_m20 unsettled, and rz 1.5 MOhm rhigh with
9 pF overshot 50% at tt_3v3_27. Fix: a 3 pF slave for pref, so that aref
reaches the loop through an 11 us lag (agc at ff_3v6_85: 1.2%), and the
zero back near a third of the crossover (rz 2 MOhm rhigh, 4.5 pF).

### Envelope limit cycle at ff_3v6_85

The first version of the new loop (proportional gain about 40 uA of ib1 for
each volt of amplitude error) ran a limit cycle of about 6 us at
ff_3v6_85. It came with the comparator glitch above, which corrupted pn
every other cycle, so both were mended at once: the glitch fix, and a
proportional gain of about 27 uA/V with the zero near 9 kHz, after which
the ff run settled in 19 us. The final setting is given under the
overshoot entry above. Run: development copies of tran at the three corners.

### Bench loop that rang

The first agc_offset bench closed the loop through a proportional stand-in
for the core (100 mV of amplitude for each uA of ib1), which with the
sampling delay rang for the whole run. The core's envelope integrates its
damping, so the bench now integrates too (7 mV/us for each uA, about the
core's rate at tt_3v3_27). Run: agc_offset at tt_3v3_27 and ss_3v0_m20.

### Time step too small at the timer's edge, again

The restart bench at tt_3v3_27 stopped with 'Timestep too small' at node vdd
36 us into the run, while the sine was stopped and the timer's input t
ramped slowly into the Schmitt trigger; 54 fF on its output f0 no longer
sufficed. Fix: the Schmitt trigger's feedback pair sees f0 through
100 kOhm and 54 fF, so its regenerative edge takes about 5 ns. Run: a
development copy of restart at tt_3v3_27 with the timer's nodes saved,
which then passed the same point.

### Time step too small in span at tt_3v3_27

The code 0 run of span at tt_3v3_27 stopped the same way at 15.9 us, near
the first timer pulse after enable. With 100 pF at the bench's vdd pin and
20 pF at its vddl pin (decoupling, as on the board) the same run passed.
The cause was not isolated further. Run: span at tt_3v3_27, before and
after.

### Time step too small at the first timer pulse

Two amp samples of 0c9d58d stopped with 'Timestep too small' at node vdd
at 15.88 us (ss_3v0_m20, sample 6) and 18.75 us (ff_3v6_85, sample 8),
where t reached the trigger's upper threshold. In the last accepted steps
of 1 to 1.3 ns, f0 fell by 0.3 V a step, and fire and the start latch, of
about 5 fF each, would have flipped inside the next. Their charge lies
below the solver's charge tolerance, so the step was not cut ahead of them
and the Newton iteration did not recover. Fix: 54 fF on f0, on fire
(driven by an inverter of 4 um channels) and on each latch node, which now
take about 25, 12 and 3 ns. Runs: development copies of the two amp decks
with every node of zcd and peak_det saved, then with the new zcd, and
restart at the three corners.

### Time step too small at the sf_3v6_m20_vddl1v08 crossing

span at sf_3v6_m20_vddl1v08 (make crossings on 33f91fb) stopped with
'Timestep too small' at node vdd at 25.84 us in its code 63 half, at a
falling edge of zcd's comparator. At each fall of l2 before it, the level
shifter's dummy output ldum, loaded by its own drains alone, moved by up
to 63% of its swing in one step, and no other node by more than 30%. With
54 fF on ldum span ran through there (fmax 1.486, fmin 0.657 MHz, 204.6 /
198.6 mV) and tran at tt_3v3_27 was unmoved. Not adopted: the capacitor
shifts the mismatch draws of zcd and the blocks after it, and the sign-off
run of c91f6fb with it found amp sample 8 at tt_3v3_27 still moving by
3.3% and restart at ff_3v6_85 stopped at 41.5 us (not located). Runs: a
copy with every node saved, span, tran and the sign-off run of c91f6fb,
all on the extracted core.

### Comparator chatter while the core is clamped

In the amp deck of ff_3v6_85 sample 8, v2 sat 4 to 8 mV above vcm while
the core was clamped, inside the comparator's hysteresis with its offset,
and samp toggled about every 11 ns in bursts between 14.45 and 15.9 us.
Each swap of the hysteresis steering, 9 ns after an edge, kicked da and db
by about 100 mV through the switches' gates, against the 18 mV that the
steered current holds, and flipped the output back. The bursts took
18900 points in 2 us and reset the timer at each edge, so the first pulse
came 6.8 us after enable instead of about 3.9 us. zcd and peak_det alone,
ramped through the threshold at 0.5 mV/us, bounced once at each of four
seeds, also with half-width dummies on da and db. Not fixed. Runs: a
development copy of that amp deck and a bench of zcd alone, at ff_3v6_85.

### Amplitude samples at ss_3v0_m20 still settling at 55 us

In the sign-off run of a56c58f, four of the eight amp samples at
ss_3v0_m20 and one at ff_3v6_85 gave no value: their envelope still moved
by 2.0 to 3.2% over the last ten cycles of the 55 us record, against the
2% that the bench allows. The other samples at every corner lay between
194 and 208 mV. At ss_3v0_m20 the first swing after release dips to about
100 mV before the loop recovers, and the last few mV settle with the
integrator's slow tail. With ib1's floor at 1.5 uA and its preset at
6.75 uA ("Code 0, first attempt" below), amp at ss_3v0_m20 left one sample
of eight moving (2.7%) at 55 us; a development copy with a 62 us record
settled both of the first two samples (198 and 204 mV). Fix: the amp
record is 62 us, 50 us after enable.

### Code 0, first attempt: ib1 at its floor

In the sign-off run of a56c58f, span at ff_3v6_85 and code 0 ended with v1
at 805 mV. A development copy of span there showed ib1 at the V-to-I's
3 uA floor from 22 us on, while the extracted core with an ideal
proportional loop (a copy of the core bench) balances at 3.5 uA at code 0
and ff_3v6_85 and at 6.0-8.9 uA at code 63. Fix kept: the fixed part of
ib1 halved (floor 1.5 uA) and the V-to-I tail raised to 5.25 uA (ceiling
12 uA, preset 6.75 uA). The envelope then ran a limit cycle between about
190 and 250 mV with a period of about 6 us.

### Code 0, second attempt: loop gain switched with the code

The output mirrors of agc_ota were split into quarter legs switched by code4
and code5 through level shifters (one leg at codes 0-15, four at 48-63). At
code 0 the weaker integrator, slew-limited by the same fraction, could not
pull ib1 down from its preset before the sine had grown, and the envelope
swung between 10 and 870 mV with a period of about 35 us. At code 32
ff_3v6_85 rang until 52 us. The legs were removed (development copies of
span and tran).

### Code 0, third attempt: intermediate gains

Development copies with the leg count forced at code 0 and ff_3v6_85: half
the gain gave a limit cycle of about 175 to 270 mV, three quarters one of
130 to 500 mV. No gain held the envelope, so the loop's gain alone was not
the cause. In the sign-off run of f6e85ea span at code 0 still moved by
4.9% (tt_3v3_27) and 24.3% (ff_3v6_85) over its last ten cycles, so it gave
no frequency or amplitude there, and amplitude_code0 and span_high went to
signoff/pending. ss_3v0_m20 settled at 204 mV.

### Code 0, fourth attempt: a linear ring, and the one-mirror ota

With ib1's current saved (development copies of span at code 0, 9f9935a),
ib1 rang between 2.5 and 6 uA with a period of 5.5 us and a damping ratio
near 0.05 at tt_3v3_27, undamped at ff_3v6_85. pk - pn lagged the envelope
by 0.58 us and o lagged pk - pn by 0.72 us, most of it in the two mirror
poles on the ota's a side. Driving o from the a drains with b's mirror
alone settled code 0 at every corner; 0.1 pF across rz then held HD2 at
0.22%, and vr at 0.5 vdd kept o below the a sources at ss_3v0_m20. The
sign-off run of 0c9d58d with both found code 0 ringing at ss_3v0_m20
(7.2%) and two of 24 amp samples stopped by the solver, so agc_ota went
back to 9f9935a. Without the 0.1 pF all 16 amp samples at ss_3v0_m20 and
ff_3v6_85 settled (194.6-205.2 mV, development copies).

### Code 0 ringing at the ff_3v0_85 crossing

span at the crossing ff_3v0_85 (fast MOS, 3.0 V, 85 C, best-case passives)
ran through both codes, but at code 0 the envelope still moved by 60.1%
over the last ten cycles, so fmax_mhz and v1_amp_code0_mv have no value.
Code 63 settled at 200.6 mV and 0.834 MHz, and the plates stayed below
0.69 V. This is the ring of the two-mirror ota at code 0 described above,
at a crossing where it is worse. Not fixed here. Run: make crossings
CROSSING_BENCHES="tran span" CROSSINGS=ff_3v0_85 at revision 13eaef0.

### Code 0, fifth attempt: a gain that rises with ib1, not adopted

Copies of agc_ota, peak_det and vcm_gen on the extracted core took the
one-mirror ota at half the gain (625 kOhm input legs, rz 1.05 MOhm, c_int
9 pF), a second V-to-I pair (0.6 vdd, 25 kOhm legs) that raises the gain
from about 9 to 25 uA/V above about 9 uA of ib1 so that code 63 keeps its
speed, an ib1 preset near 4 uA, pref's slave at 2 pF and atap from vcmi.
Code 0 settled at every corner (span: 202.3 / 199.9 / 203.6 mV, 1.653 /
1.442 / 1.887 MHz, damping 0.47 / 0.42 / 1.0, overshoot 25.7 / 2.3 /
32.7%). Not adopted: amp sample 4 at ss_3v0_m20 fell to 32 mV during the
arm delay and held near 55 mV (cause not found), sample 5 still moved by
2.1% 50 us after enable, and span at ss_3v0_m20 stopped with 'Timestep too
small' at the release of its code 63 half. Runs: about 30 development
copies of span and tran, then span, tran and amp (eight samples).

### Code 0, sixth attempt: rz scheduled with the code, not adopted

On the fifth attempt's copies, rz was made of eight rhigh segments of
262 kOhm, two of them bypassed by transmission gates from code4 and code5,
so that rz is 1.05, 1.31, 1.84 and 2.1 MOhm over the four code quarters.
The preset came from vr (about 6 uA) at codes 32-63, and ib1's top went to
14.8 uA. span settled code 0 at every corner (202.1 / 199.7 / 203.5 mV at
1.653 / 1.442 / 1.887 MHz, overshoot 15.5 / 0.0 / 21.1%, damping 0.46 /
1.0 / 1.0) and code 63 (201.5 / 197.0 / 201.8 mV, overshoot 10.1 / 0.1 /
28.3%). tran at code 32 read THD 0.340 / 0.402 / 0.340% (0.21% on main at
tt_3v3_27) and overshoot 19.5 / 5.1 / 37.9%. Not adopted, because amp
sample 4 at ss_3v0_m20 held near 40 mV, as in the fifth attempt (next
note). Runs: development copies of span, one code a run, tran and amp, on
the extracted core.

### Code 0, seventh attempt: the scheduled loop from the clamp's kick

The sixth attempt's agc_ota, with ib1's top near 19 uA, was put on
main's vcm_gen, so the sine starts from the clamp's kick and every block
ahead of agc_ota draws main's dies. In a whole .ci/run on a clean clone
(0058622 of branch loop3, extracted core) every row of the specification
was met: span gave 1.644 / 1.434 / 1.879 MHz and amplitude_code0 201.1 /
198.3 / 202.6 mV, and amp's 24 samples lay between 192.7 and 208.1 mV.
THD at code 32 rose to 0.352 / 0.437 / 0.352%. Not adopted, because
restart at ff_3v6_85 still moved by 2.9% at the end of its 75 us record,
and the run took 116 minutes against CI's 120 (Run time, below). The
envelope there falls from 310 mV with a time constant near 11 us, that of
rz and c_int. The same tail had left agc at ff_3v6_85 and ss_3v0_m20
moving by 2.9% and 2.3% of its step at 85 and 100 us, so agc's record
went to 115 us on that branch.

### Code 0, eighth attempt: c_int halved

On the seventh attempt, c_int was cut from 9 to 4.5 pF, to speed up the
tail that rz and c_int leave. restart at ff_3v6_85 then settled within
its 75 us (203.1 mV, and 70 us was the shortest record that passed when
its table was cut), code 0 at ff_3v6_85 was flat from 26 us, and code 63
at ss_3v0_m20 moved by 0.57% over its last ten cycles against 1.02%. The
damping read after the kick stayed below 0.48 (0.43 at code 0 and
ff_3v6_85, 0.36 / 0.39 at code 32 and ff_3v6_85 / ss_3v0_m20), and agc
at ss_3v0_m20 still needed 100 us. Not adopted: amp sample 1 at
ss_3v0_m20 fell from 433 to about 70 mV after the kick, and its run
stopped with 'Timestep too small' at node vdd 25.07 us into the record,
at a falling crossing of v2 (samples 2 to 8 gave 195.8 to 201.8 mV). Runs:
development copies of tran, restart, agc, amp and span, one code a run,
on the extracted core.

### A weak core at ss_3v0_m20 under the clean start

Amp sample 4 at ss_3v0_m20, with the fifth attempt's vcm_gen, starts near
110 mV from the clean tap and sinks during the arm delay, because the
preset lies below its balance. With the loop opened its sine decayed from
110 mV with ib1 at 7, 9.8 or 12.2 uA and grew from about 50 mV only with
ib1 between about 15 and 22 uA, because the core gains with swing
(expands) there. A V-to-I top of 18.5 uA and a tap 240 mV above vcmi
started it near 130 mV and grew it from 78 to 92 mV in 8 us, until
'Timestep too small' at 29.78 us. On main, whose vcm_gen draws another
die, sample 4 falls from the clamp's kick near 440 mV to 98 mV and settles
at 199.3 mV. Next to try is a start at or above the amplitude from a
preset at or above the slow corner's balance. Runs: amp, three open-loop
copies of sample 4 and sample 4 on main, on the extracted core.

### Start-up overshoot from the preset and the arm delay

The ota holds its preset for about 2.5 cycles after release, while the
envelope moves at a rate set by ib1's distance from its balance, between
2.5 uA (code 0, ff_3v6_85) and 11 uA (code 63, ss_3v0_m20). From the
preset of 6.75 uA code 0 grows from 100 to 367 mV (tt_3v3_27). With the
fifth attempt's preset near 4 uA code 32 overshot 3.5 / 0.4 / 16.5% (tran),
but code 0 still 25.7% at tt_3v3_27 and 32.7% at ff_3v6_85, and code 63
29.8% at ff_3v6_85. A shorter arm delay (peak_det's arm latches) is the
next lever. Run: development copies of span at codes 0 and 63, then span.

### Clamp tap on the replica divider

With node a clamped to atap, a tap of about 280 kOhm on the replica
divider, the conveyors' currents into a move ctr, and vcm sags by up to
0.3 V until release, when it kicks the core to a start near 345 mV. With
atap from vcmi plus 10 uA through 15 kOhm rppd (fifth attempt), the sine
started near 120 mV and vcm's departure from 1 us after enable was 28.8 /
29.2 / 34.8 mV (tran). Holding each bleeder of the disabled divider until
its source is up, with a 0.2 pF kick on nn, cut ctr's jump at enable from
0.9 to 0.2 V. The step of vcm of up to 0.9 V for about 0.2 us that remains
comes from the output buffers and vcm_gen's own start (next note). Not
adopted with the fifth attempt. Run: a development bench of bias, vcm_gen
and the buffers, then tran.

### vcm's step at enable

At enable vcm_gen does not yet drive the vcm pin, and each output buffer's
pmos conducted about 0.2 us before n1 was released, so both outputs and
vcm rose together through the 10 kOhm loads (to 2.85 V). After n1's
release the first stage charged cc through the floating outputs and lifted
them again. A development buffer that holds out at inp until xm5 conducts,
brings xm6 up through 600 kOhm and weakens the n1 hold cut vcm's
first-microsecond departure from 830 / 817 / 748 to 301 / 428 / 411 mV, an
ideal follower's floor there, left by vcm_gen's own amplifiers. THD,
phase, frequency and the stab rows were unmoved. Not adopted: the sign-off
has not run it, and powerup and restart have not seen its tie of the
outputs to the core's nodes while disabled. Runs: a bench of bias, vcm_gen
and the buffers, tran (sixth attempt, extracted core) and stab.

### Powered-down preamble

With atap from vcmi the clamped nodes reach vcm about 1.5 us after enable,
and tran at tt_3v3_27 started the same with en raised 2 us after the
supplies as with 12 us. But the bottom plates of the bits that are off
float from enable on, and a and b, still rising towards vcm, lift them:
span at code 0 with 2 us read 1.157 / 1.326 / 1.059 V on the plates against
the 1.32 V of plates_code0. The preamble stays at 12 us, set by the
powered-down divider's charging of a and b. A stiffer divider while
disabled would shorten it at the cost of standby current. Run: the block
bench at 1, 2, 4 and 12 us, tran and span with 2 us.

### Larger sampling masters raised THD

Masters of 0.6 pF, so that a slave takes 80% of a step each cycle, cut the
hold's lag by a quarter cycle, but each kicks v1 by about 45 mV when it
reconnects at the opposite peak: THD 0.39% at code 32 and tt_3v3_27
against 0.34%, 0.72% at code 0 and ff_3v6_85, and 30 mV spikes on vcm.
The masters stay at 0.3 pF. Run: development copies of span at code 0 and
of tran at tt_3v3_27.

### Restart bench after aref rises

In the sign-off run of a56c58f the restart bench met its rows at
ff_3v6_85 only. At tt_3v3_27 the envelope still moved by 4.3% at the end of
the 75 us record after aref rose from 50 mV below vcm, and at ss_3v0_m20
the run stopped with 'Timestep too small'. With ib1's floor at 1.5 uA and
its preset at 6.75 uA the same bench met every row at the three corners
(v2 211 / 203 / 204 mV after aref rose, 2 / 1 / 2 timer pulses, 2.0 / 1.5 /
4.2 mV left of the sine before it; restart at each corner, one run each).
The earlier stop at ss_3v0_m20 was not located, so it may come back.

### No start for a weak core at ss_3v0_m20

With en and the code driven by sg13g2_buf_1 cells, amp sample 2 at
ss_3v0_m20 never starts: node a relaxes from its release without swinging,
v2 stays 10-25 mV above vcm, zcd gives no edge, the loop stays preset, and
the timer repeats the same start every 3.4 us. Sample 4 grows from 80 to
224 mV in 40 us with ib1 at the V-to-I's 12 uA top. Open-loop runs of the
extracted core at code 32 (a development bench, ib1 from the bench) put
the small-signal balance of eight samples between about 6 and 11.5 uA
against the 6.75 uA preset. In grow three of eight samples decay and a
fourth run stops with 'Timestep too small'.
Cause: the preset lies below a weak core's balance, and only the clamp's
kick starts it. Not fixed (next note). Runs: amp and grow at ss_3v0_m20.

### Start from a higher ib1: attempts, not adopted

Each variant ran as amp at ss_3v0_m20 (8 samples), with the V-to-I spanning
1.5-22.5 uA through a 1:4 mirror, rz and c_int scaled so that the loop is
unchanged in ib1. o and ci preset to 16 uA: all started, none settled by
62 us (4.1-10.8% over the last ten cycles). 12 uA with ci clamped near
14 uA: 7 of 8 unsettled (2.9-5.6%). 6.75 uA raised to 12 uA at a restart of
a never-armed core: sample 2 started but was unsettled (5.6%), and in grow
the timer clamped a 20 mV sine again every 3.4 us. o at 15 uA for the first
release with the timer held until the first arm: 3 of 8 unsettled
(2.1-4.6%). Best, branch start23: from the first release until the held
amplitude first reaches aref - vcm the timer is held and o follows the ota
through a 4 us lag. Seven of eight settled at ss_3v0_m20 (19-24 us), eight
at tt_3v3_27 and seven at ff_3v6_85 (one stopped with 'Timestep too
small'), grow gave 147-271 mV, and span's code 0 settled at tt_3v3_27
(1.643 MHz, 202.6 mV) and moved 4.7% at ff_3v6_85. Sample 2 still moved
5.1% at 62 us, and restart at ff_3v6_85 (2.3%) and four of agc_offset's
eight samples (0.67-0.83 mV in 10 us) did not settle, so it was not
adopted. Runs: amp, grow, span, restart and agc_offset on development
copies of agc_ota and zcd, extracted core.

### Weak cores among the merged extraction's dies

Merging the core's fingers (Run time, below) leaves every nominal figure
within 0.1% but draws new mismatch dies. On them amp gives no value for 4
of 24 samples: at ss_3v0_m20 samples 2 and 5 sink after the clamp's kick
(32 and 52 mV at 62 us, sample 2 stopping with 'Timestep too small' at
58.5 us) and sample 8 still moves 2.9%; at tt_3v3_27 sample 2 falls to
about 55 mV after the kick and regrows, still moving 3.9%. grow's samples
2, 5 and 8 decay, the same dies. Cause: the weak start above, which the
earlier dies missed. Not fixed; amplitude and startup_mismatch stand in
signoff/pending. Run: signoff sim of amp and grow, merged extraction.

## Run time

### Sign-off run above its 30 minutes

The sign-off run of f6e85ea took 126 minutes on 8 cores (616 CPU minutes),
that of 0c9d58d 79.4 minutes (532). One tran run at tt_3v3_27 takes about
420 s of CPU for 28000 time points, 79% of it in the PSP devices. Each 1 us
cycle takes about 550 points: 200 at the 5 ns step limit and about 185
within 50 ns of each crossing of v2, where the comparator and the peak
detector's phases switch. A 10 ns step limit, and trtol 15 or 30, stopped
with 'Timestep too small' at the first comparator edges. code_bits_swapped
is caught by main_tt in one tran run (faults 45 to 8 minutes). Not fixed:
the records are set by the loop's settling. Run: development copies of
tran at tt_3v3_27, and the two sign-off runs.

### Cost per run moves with the machine

The whole .ci/run of 0058622 (branch loop3) took 6982 s on 8 cores,
815 CPU minutes in ngspice's own count, the last 11 minutes (the faults)
beside seven development runs. That branch had lengthened span
to 80 us, agc to 115 us and agc_offset to 85 us, about 50 CPU minutes
more. The rest came from the cost per run. tran at tt_3v3_27 took 887 s
of analysis for 28306 points, against 507 s for 28269 points in an
unfinished run of 1a6a238, and the first amp sample of each corner took
1.0, 1.6 and 1.2 times its analysis time in the run of c91f6fb, for about
the same points. The landing CI of 1a6a238 passed in 5440 s. A plan that
fits 30 minutes has to cut CPU minutes, not count on an idle machine.

### Model and trim benches in parallel decks

The model and trim benches ran their whole-circuit decks side by side, and
those extra decks loaded the 8 cores beyond one simulation each, so span at
ff_3v6_85 ran past its 30 minute time-out in the run of 0c9d58d.
Whole-circuit benches now time out at 60 minutes. Both benches also ran
codes 0 and 63 as whole-circuit runs (60 and 45 us, 943 s of CPU at
tt_3v3_27 for each bench), which span runs as well. Fix: block runs of
osc_core at those codes (below, under Model), 20 to 30 s of CPU each, and
the model's whole-circuit run at code 32 starts after them. Run: model at
tt_3v3_27, 478 s of CPU in all against 1383 s.

### Time step too small at reltol 1e-3

With reltol 1e-3, tran at tt_3v3_27 stopped 0.79 us after enable with
'Timestep too small' at node vdd, also with a 10 ns step limit. Every stop
sits at a comparator edge or the enable edge, in the first step that holds
a whole chain of logic edges, where the step stays at 5 ns and the Newton
iteration fails without recovering, likely because ngspice evaluates the
OSDI devices at the failed iterate on each retry (read in its source, not
tested apart). Capacitance on single nodes of zcd and peak_det only moved
the stop. chgtol 1e-16 lets reltol 1e-3 run through but gains nothing. Its
analysis took 445 s against the configuration's 416 s at the 5 ns limit,
and 416 s again at 10 ns, where thd_pct read 0.2011 against 0.2055. Not
fixed. Run: development copies of tran at tt_3v3_27 and a bench of zcd.

### Other solver options at tt_3v3_27

Development copies of the tran deck at tt_3v3_27 tried other options
against the configuration's method=gear, reltol=1e-4 and rshunt=1e12
(452 s of CPU with the post, 28260 points). method=trap stopped with
'Timestep too small' at node vdd at 17.38 us and reltol 2e-4 at 12.47 us,
both at the first logic edges after enable. KLU ran through in 389 s, 14%
faster with the rows' figures unmoved, short of the 20% that would pay for
a change. abstol 1e-10 with vntol 1e-5 took 415 s (8% less) and moved thd
from 0.2055 to 0.2059%, and abstol 1e-10 added nothing to KLU (397 s). Not
changed. Run: tran at tt_3v3_27 and the copies, one ngspice each, with the
user time of the process as CPU.

### Sign-off CI past two hours

The CI of 9f4b490 was stopped at 7200 s. tran at tt_3v3_27 took 737 s of
analysis beside three other runs, against 416 to 507 s in earlier runs, so
the sign-off's roughly 560 CPU minutes (budget of 33f91fb, the capacitance
and trim runs added) no longer fit. Magic extracts every gate finger as a
transistor, so the core's 75 MOS came out as 177 instances, each a PSP
evaluation at every iteration. Fix: layout/merge.py merges parallel
fingers into one instance with m. tran at tt_3v3_27 then took 440 s
against 574 s, side by side, at the same 36951 time points, with thd
0.2076 against 0.2075% and every other figure within 0.1%. Run: copies of
the tran deck of a signoff sim, with Magic's and the merged netlist.

### Solver settings at tt_3v3_27, again

Copies of the tran deck at tt_3v3_27, 30 us each, against 14773 time
points with the configuration's options: chgtol 1e-13, alone, with trtol
15 or with KLU, stopped with 'Timestep too small' at node vdd 12.2 to 18.9
us after the start; a step limit of 10 or 20 ns stopped at 19.9 and 20.9
us, also with itl4 100 or gmin 1e-15; 20 ns ran with chgtol 3e-15 or trtol
3, but at 15415 and 14866 points; 7 ns ran at 13274 points (10% fewer);
KLU took 5% less at the same points; itl4 40, gmin 1e-10 and abstol 1e-10
with vntol 1e-5 left the points as they were. Every stop is at the first
chain of logic edges after enable or after the start. Not changed: the
gains are small against a stop at some corner. Run: those copies.

## Drawn core

### Gate straps too close to the diffusion contacts

Magic's DRC found 168 M1.b errors in the lv gate cells: the gate straps
ran 0.07 um above the gate contact and came within 0.14 um of the drain
and source metal. They now end at the top of the contact.

### Bottom-plate bus too short

A bottom-plate bus covered only its own line's via, so one switch's
connection landed beside it (M2.d, V2.c1 and an open on xc2's bp0 in
LVS). Every bottom-plate bus now runs the whole width of the array.

### Resistors not seen by LVS

Magic writes rppd without its EXTBlock marker, so the match found no
resistors. layout/extblock.py adds the marker 0.18 um around each
resistor's poly after Magic has written the GDS.

### Extracted core 7.8% slow

With C0 trimmed on 20 fF of estimated wire load, the extracted core ran at
0.929 MHz at code 32 and tt_3v3_27 (core bench). Most of the extra
capacitance is topmetal1 edge capacitance from the top-plate links to the
units' bottom plates, and coupling between the bottom-plate lines of bits 4
and 5. Top plates linked on topmetal1 rather than topmetal2 strips,
bottom-plate lines spread to a 1.2 um pitch and shorter channel buses
brought a and b from 512 and 423 fF to 458 and 347 fF, and C0 was then
trimmed from 47 to 41 units, the seven places left in each array's bottom
row becoming shorted spares. The extracted core gives 0.997 MHz at code 32
and tt_3v3_27 (signoff run of signoff/osc_core.toml).

### Arrays that did not step in binary

The bits weighed 1.02, 2.29, 4.47, 8.68, 17.5 and 33.2 LSB (AC at node a,
tt_3v3_27, extracted). Each column carried every bit's bottom-plate line
side by side under other bits' plates, and every bit's bus ran the whole
width beside its neighbours', so an off bit's plate coupled to the others'
(103 fF between bits 4 and 5 of C2) and to vss out of proportion to its
weight. Steps between codes ran 0.74 to 1.95 LSB, and trim with slow MOS at
3.0 V and 85 C found code 15 at 1.0102 and code 16 at 0.9822 MHz. Fix: bits
5 and 4 in whole columns about the centre, bits 3 to 0 at the bottom of
edge columns over their switches, buses only as long as their lines. Steps
now run 0.93 to 1.17 LSB over the corners. Run: trim at ss_3v0_m20 with
temp 85 (signoff sim) and the model bench at each corner.

### Code 63 above 0.9 MHz with fast MOS in the cold: a larger unit

Code 63 ran at 0.9294 MHz with fast MOS at 3.6 V and -20 C (span). With
the new wiring, a unit of 9.77 um rather than 9.29 and C0 of 37 units, it
ran at 0.8840 MHz, trim at ss, 3.0 V, 85 C found 1.0044 MHz and code 32
ran at 0.9787 MHz at tt_3v3_27. But code 0 rang longer: its envelope moved
by 7.6% (tt_3v3_27) and 32.0% (ff_3v6_85) at the end of span's record,
against 4.3% and 22.7% with the old unit and the new wiring and 5.0% and
24.6% before, and each ring kept 0.73 of the one before against 0.70. It
raised f at code 0 by 1.6%. Not adopted, so span_low_ff_3v6_m20 stands
unmet. Runs: .ci/run on clean clones of fdb28a9 and 7c5dc13, and span at
tt_3v3_27 on the arrays before the new wiring.

### Code 63 above 0.9 MHz in the cold, second attempt: code 0 held

A unit of 9.65 um (0.141 pF), C0 of 39 units and a 6.38 um fraction kept
code 0's capacitance (6.335 against 6.322 pF, tt, extracted) and put 31
larger units above code 32: code 63 ran at 0.8885 MHz with fast MOS at 3.6
V and -20 C, code 32 at 0.9759 MHz (tt), trim 0.9963-1.0003 MHz and 0.9939
at ss, 3.0 V, 85 C, code 0's ring 3.8% and 18.9% against 4.3% and 22.7%,
DRC and LVS clean. But Magic's extraction came out in a new device order,
so every mismatch die was new: amp gave no value for 8 of 24 samples (tt 4;
ss 1, 3, 4, 5, 7, 8; ff 4), against 4 (tt 2; ss 2, 5, 8) on the old
arrays with the same zcd (.ci/run of 602d1c8), most still settling after the start's overshoot. amp
without mismatch settled at ss (200.2 mV, 12.0 us). Left out. Runs: signoff
sim of span_low, span, tran, trim, model and amp on a worktree.

### Time step too small in span with fast MOS in the cold

With the larger unit above, span at ff_3v6_85 with temp -20 stopped with
'Timestep too small' at node vdd 31.8 us into its code 63 half, as
zcd's comparator output began to fall. This is the stop met at the
sf_3v6_m20_vddl1v08 crossing: ldum, the level shifter's dummy output, is
loaded by its own drains alone and flips within two time points. Fix: 54
fF on ldum. Run: a copy of the run with every node saved, which stopped at
the same time point, then with the capacitor, which ran to 40 us.

### An ideal capacitor on zcd's dummy output

The 54 fF that lets the step across ldum converge is a plain SPICE
capacitor, not a kit device (tests/test_schematics.py). An 8.5 x 8.5 um
n+ diode (dantenna) in its place stopped span at ff_3v6_85 with 'Timestep
too small' 12.6 us into code 0, at the diode's internal node (its corner
part has series resistance and no capacitance). A 6 x 6 um cap_cmim, 55
fF (49.5 fF with best-case capacitors), ran span at ff_3v6_85, at the
crossings sf_3v6_m20_vddl1v08 and ff_3v6_m20 and span_low through (second
span_low attempt's arrays), but in the .ci/run of 602d1c8 restart at
ff_3v6_85 stopped with 'Timestep too small' at node vdd at 41.3 us. Both
left out: cldum stays, listed in signoff/pending.

### Capacitance run lost a code to a solver note

The first capacitance run echoed each code's capacitance into its log. At
ss_3v0_m20 the operating point of code 28 started gmin stepping, and
ngspice's note on stderr landed inside the echoed line on stdout, so the
line could not be read and the model and trim benches stopped there
(.ci/run of fdb28a9). Fix: the deck writes its values to caps.txt with
echo's redirection, and every line of that file must parse. Run: trim at
ss_3v0_m20 (signoff sim), 64 codes read.

## Trim logic

### Hold repair out of buffers

The first flow run stopped in clock tree synthesis with RSZ-0060 (maximum
buffer count) after 286 hold buffers, with 174 endpoints still short by up
to 0.4 ns at the fast corner. The SDC's clock uncertainty of 0.5 ns applied
to hold as well as setup, so together with the 0.1 ns hold margin every
register-to-register path of the counters needed 0.6 ns of delay. The
uncertainty now applies to setup only. The flow then inserts about 100 hold
buffers and ends with 0.12 ns of hold slack at the fast corner. Run:
flow/run.sh.

### Detailed routing held by one spacing error

Detailed routing took 27 iterations (3 min 22 s) because one Metal3
spacing error between the clk pin and VDD stayed from the fourth
iteration on. The placer had put clk on the left edge beside the via
stack that joins the rows' Metal1 to the core ring. Pins now go on the
top and bottom edges only (PLACE_PINS_ARGS), and routing is clean after
four iterations. Run: flow/run.sh.

### Bench aborted by Debian's Icarus 12

The bench's wait for done first used fork, join_any and disable fork. The
Icarus 13 on the design machines ran it, but the Icarus 12 of the Debian
package that CI installs where Icarus is missing stopped with an assertion
in of_JOIN_DETACH. The wait is now a loop on clk with a time limit, which
both versions run. Run: benches/logic.py with each version's iverilog.

### Wait after a code change short at ff_3v6_85

The powerup bench switched from code 32 to 31 18 us after enable, inside
start-up, and read recoveries of 17.4, 16.6 and 10.5 us, on which the 40 us
wait rested. With the switch 40 us after enable and the record ending 25 us
later, tt_3v3_27 failed: the envelope dipped to 115 mV, overshot to 238 mV
and was still moving by 2.7% at the end. The bits switched on pull their
bottom plates from about 0.3 V to vss within 1 ns, which moved node A by
-103 mV at ff_3v6_85, where the switch fell on a peak and v1 fell to 42 mV.
Fix: the switch 36 us after enable and 36 us of record after it, giving
14.5, 11.5 and 23.7 us, and a wait of 50 us. Run: powerup at each corner.

## Model

### Model 8% fast at ff_3v6_85

The model bench at ff_3v6_85 gave 1.0561 MHz at code 32 against 1.1483 MHz
on transistors (f_err_pct 8.0). The fit's run at code 0 is the case of
"Code 0, first attempt: ib1 at its floor": v1 starts near 1.89 MHz and
slows to 1.403 MHz as its envelope grows towards 805 mV, so a_s comes out
35% long and b_s 28% short. The frequency at code 0 settles to 0.1% only
54 us into the run, which sets the code-0 record at 60 us. Fix: ib1's
floor at 1.5 uA, given under that entry, holds the sine near 200 mV at
code 0, and the sign-off run of f6e85ea gave 1.878 MHz at code 0 and
f_err_pct 1.47 at ff_3v6_85. Run: make model CORNER=ff_3v6_85, then the
sign-off run.

### Model 1.4% fast at code 32

At tt_3v3_27 and ss_3v0_m20 the model ran 1.40% and 1.33% faster than the
transistors at code 32, so 1/f is not linear in the code. An off bit still
adds its capacitance in series with that of its bottom-plate wiring (63 to
263 fF a bit on the extracted core). The wiring is a larger fraction of a
small bit, so the small bits change C by less than their weight, and bit 5
alone moves C by 53% of the span from code 0 to 63 rather than 32/63. That
predicts 17 ns of extra period at code 32, where 14 ns were measured at
tt_3v3_27. The row holds with 0.6% to spare. Not fixed yet: bottom-plate
wiring in proportion to each bit's weight would make the array linear
again. Run: make model at tt_3v3_27 and ss_3v0_m20.

### Block runs slow on bench-side bias

The first block runs of osc_core for the model took ib2 and ib3 from 6 uA
bench sources and vcmi from an ideal source, as benches/core.sp does.
Against the whole circuit's 0.73515 MHz at code 63 and tt_3v3_27 they ran
0.01% fast with the ideal vcmi but 0.69% slow with vcm_gen, whose vcmi
carries 4 to 7 mV of ripple from the resistors' currents. The frequency
follows the conveyors' bias by about 0.16% for each 1% of current (6.2 uA
in ib2 and ib3, as the bias block gives, raised it by 0.54%). Fix: the
block run takes its bias from the bias block and vcmi from vcm_gen, fed
from the bench's 10 uA, so both follow the corner as in the IP. Code 0
still runs 0.40% and code 63 0.14% below the whole circuit, which lowers
the model at code 32 by about 0.2%, for a cause not isolated. Run:
development decks of the block, then model, at tt_3v3_27.

### Block run's integrator without a DC path

The bench's control of ib1 integrates the amplitude error on a capacitor.
In the operating point at code 63 that node had no DC path but the 1 TOhm
shunts, so it settled at -120 V, ib1 sat at its 2 uA clamp and the sine
halved every cycle, while code 0 started on the sine all the same. Fix: the
integrator's current is held at zero at time zero and its node starts at
0 V. Run: trim at tt_3v3_27 with 30 us records, then a development deck at
code 63 (0.7341 MHz from the first cycle).

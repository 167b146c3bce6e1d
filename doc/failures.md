# Design failures

Each entry gives what was seen, its cause, the fix and the run that showed
it. Runs named development copies were made outside the configuration on
copies of the circuits; all others are benches of signoff/ishquadosc.toml.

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
conveyor's Y window at ss_3v0_m20 and 48 mV below it at ff_3v6_85. The
replica current followed vdd and the rhigh corner, while the conveyor's M3
runs at a fixed bias current with a large overdrive, so its VSG did not
track. Now 5 of the 6 uA come from matched sources (xmst, xmsn) mirrored
from ib, and the resistors only define the symmetry. A second run showed a
residual of up to 40 mV from the channel-length modulation of those sources
(different VSD on xmst and xmnr, different VDS on xmsn and xmnd), so the
pMOS sources were lengthened to 4 um and the nMOS rail to 8 um. The residual
is now -19 mV (tt), -6 mV (ss) and -35 mV (ff) against the conveyor as it
stands (development deck vcmdc, centre taken with a 0.14 V Vdsat for M6 and
M8).

After the conveyor's input stack was rebuilt on diodes, the replica no
longer copies it, yet vcm sits 5 mV below (tt), 25 mV below (ss) and 6 mV
above (ff) the new centre of the Y window (stab vcm_v against cccii_window
y_mid_v). A replica rebuilt on the new diodes put vcm 39, 22 and 55 mV
below the centre, because the window's edges are set by the output
devices as well, so the earlier replica was kept.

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

The same stop came back with the default solver: span at tt_3v3_27 (in the
code 63 run) and restart at tt_3v3_27 stopped at 17.26 us, about when the
start latch releases the core, with the time step collapsing at node vdd.
A development copy of the code 63 run repeated it, also with gmin raised
to 1e-10, and passed with a 2 ns step limit or with 1 TOhm shunts on every
node. The configuration added the 1 TOhm shunts (rshunt), which leak
1.5 pA at mid supply, but two of the first amp mismatch samples at
tt_3v3_27 still stopped the same way. A development run saved every node
up to the stop: the output f0 of the comparator timer's Schmitt trigger was
in mid transition at the end of the first timer pulse, on a slow ramp of
its input. Fix: 54 fF on f0 slows that regenerative edge to a few ns, and
the failing development run (without the shunts) then passed. The shunts
stay in the configuration. Run: development copies of span at tt_3v3_27.

### Amplitude with mismatch outside the row

The amp bench's eight mismatch samples gave 125 to 243 mV at tt_3v3_27
and 85 to 207 mV at ss_3v0_m20 (sign-off run recorded in the README),
against 170 to 230 mV. In the low and high samples the envelope is still
moving at the end of the run: sample 4 at tt_3v3_27 undershot to 128 mV
and was recovering at about 0.5 mV per us, and sample 2 was still falling
from an overshoot. Its centre also sat 20 mV above vcm, which the loop
turns into amplitude error because it regulates v1's value at v2's
crossing. Fixed by the second loop design below: the loop regulates half
of v1's peak-to-peak, and settles in about 20 us at every corner.

### Start-up at ff_3v6_85 over the row

tran at ff_3v6_85 gives startup_us 63.7 against 60. The preset of ib1
sits further above the core's balance at ff, the envelope overshoots to
twice its final size (startup_overshoot_pct 108), and the integrator,
limited to about 0.09 uA into 10 pF, needs tens of microseconds to bring it
back, with an undershoot on the way.
Fixed by the second loop design below: degenerated input pairs whose
linear range covers the start-up error, so the integrator is not
slew-limited.

### A dead sine read as a live one

A development copy of the restart bench without the timer's effect left
the sine dead after aref rose, yet its post printed a v2 amplitude of
217 mV: the last ten whole cycles it found lay before the sine died, so the
fit ran over a live part of the record. Fix: the measurement fails when the
last cycle it uses ends more than two periods before the record does, with
a test of a sine that stops. Re-applied to the sign-off run's tables, this
turned two ff_3v6_85 amp samples, whose sine stopped before the end, into
runs without a value; every other figure was unchanged.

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

The core's envelope reacts to ib1 several times faster at ff_3v6_85 than at
ss_3v0_m20, and a PI loop on such a plant overshoots a reference step by
more the closer its zero sits to the crossover. Three settings of the
integrator were tried first (agc and tran benches, development copies):
- rz 2 MOhm rppd, c_int 4.5 pF: every corner settled in tran (12.9 / 18.7
  / 11.5 us at tt / ss / ff, schematic core), but at ff_3v6_85 the envelope
  rang after the agc step (about 100% overshoot) and after a restart.
- rz 1 MOhm rppd, c_int 13.5 pF: 21% at tt_3v3_27, but tran and agc at
  ss_3v0_m20 had not settled by the end of their records.
- rz 1.5 MOhm rhigh, c_int 9 pF, the resistor's temperature coefficient
  lowering the gain at 85 C: tran settled at ss_3v0_m20 in 18.7 us, but the
  agc step overshot 50% at tt_3v3_27.
Fix: a 3 pF slave for pref, so that a change of aref reaches the loop
through an 11 us lag and the loop's zero no longer shows in its response to
the reference (agc at ff_3v6_85: 1.2% with c_int 9 pF). The zero could
then return near a third of the crossover (rz 2 MOhm rhigh, c_int 4.5 pF)
for the settling after start-up.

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

Two amp samples of 0c9d58d stopped with 'Timestep too small' at node vdd.
Their decks, rerun with every node of zcd and peak_det saved, stopped at
the same points, 15.88 us (ss_3v0_m20, sample 6) and 18.75 us (ff_3v6_85,
sample 8), where t reached the trigger's upper threshold. In the last
accepted steps of 1 to 1.3 ns, f0 fell by 0.3 V a step and fire had just
left vss. fire and the start latch behind it, with about 5 fF each, would
have flipped inside the next step. Their charge lies below the solver's
charge tolerance, so the step was not cut ahead of them, and the Newton
iteration failed there without recovering. Fix: 54 fF on f0, a fire
inverter of 4 um channels with 54 fF, and 54 fF on each node of the start
latch. f0, fire and the latch now take about 25, 12 and 3 ns and are
followed in steps of 0.05 to 0.7 ns. Either f0's capacitor or the slower
fire alone carried sample 6 past the pulse. Runs: development copies of
the two amp decks with the new zcd, and restart at the three corners.

### Comparator chatter while the core is clamped

In the deck of ff_3v6_85 sample 8, v2 sat 4 to 8 mV above vcm while the
core was clamped, within the comparator's hysteresis once its offset is
counted, and samp toggled about every 11 ns in bursts between 14.45 and
15.9 us, some 100 edges. Each swap of the hysteresis steering, 9 ns after
an edge at that corner, kicked da and db by about 100 mV through the
switches' gates, against the 18 mV that the steered current holds, and
flipped the output back. The bursts took 18900 points in 2 us, and every
edge reset the timer, so the first pulse came 6.8 us after enable instead
of about 3.9 us. A bench of zcd and peak_det alone, its input ramped
through the threshold at 0.5 mV/us, showed one bounce (three edges) at
each of four seeds, and half-width dummies on da and db driven by the
opposite phases did not remove it. Not fixed. Runs: a development copy of
the amp deck at ff_3v6_85, sample 8, and the bench of zcd alone at that
corner.

### Amplitude samples at ss_3v0_m20 still settling at 55 us

In the sign-off run of a56c58f, four of the eight amp samples at
ss_3v0_m20 and one at ff_3v6_85 gave no value: their envelope still moved
by 2.0 to 3.2% over the last ten cycles of the 55 us record, against the 2%
that the bench allows. The other samples at every corner lay between 194
and 208 mV. At ss_3v0_m20 the first swing after release dips to about
100 mV before the loop recovers, and the last few mV settle with the
integrator's slow tail. With ib1's floor at 1.5 uA and its preset at
6.75 uA (the code 0 entry below), amp at ss_3v0_m20 left one sample of
eight moving (2.7%) at 55 us; a development copy with a 62 us record
settled both of the first two samples (198 and 204 mV). Fix: the amp record
is 62 us, 50 us after enable.

### Amplitude not held at code 0 at ff_3v6_85

In the sign-off run recorded in the README, span at ff_3v6_85 and code 0
ended with v1 at 805 mV and a bottom plate at 1.87 V; at tt_3v3_27 and
ss_3v0_m20 code 0 held 203 and 205 mV. Three attempts were made, each with
a development copy of span at ff_3v6_85 and code 0 (70 us, pk, pn, o, ci
and ib1 saved), and the row is still unmet.

1. ib1 at its floor. The copy showed o at 0.07 V and ib1 at the V-to-I's
   3 uA floor from 22 us on, with the sine at 898 mV. The extracted core
   with an ideal proportional loop (a development copy of the core bench,
   clamp 0.3-14 uA) balances at 3.5 uA at code 0 and ff_3v6_85, 4.2 uA at
   tt_3v3_27 and 5.2 uA at ss_3v0_m20, and at 6.0-8.9 uA at code 63. Fix
   kept: the fixed part of ib1 halved (floor 1.5 uA) and the V-to-I tail
   raised to 5.25 uA (ceiling 12 uA, preset 6.75 uA). The sine then stayed
   near 200 mV on average but its envelope ran a limit cycle between about
   190 and 250 mV with a period of about 6 us.
2. Loop gain following the code. The output mirrors of agc_ota were split
   into quarter legs switched by code4 and code5 through level shifters
   (one leg at codes 0-15 up to four at 48-63). At code 0 the loop then had
   a third of its gain, and the envelope swung between 10 and 870 mV with
   a period of about 35 us: ib1 started from the preset far above its
   balance and the weaker integrator, slew-limited by the same fraction,
   could not pull it down before the sine had grown. At code 32 (three
   quarter legs) tt_3v3_27 settled in 40 us and ss_3v0_m20 in 37 us, but
   ff_3v6_85 rang until 52 us. The legs were removed again.
3. Intermediate gains at code 0 (copies with the leg count forced): a half
   gave a limit cycle of about 175 to 270 mV, three quarters one of 130 to
   500 mV. No gain held the envelope steady at code 0 and ff_3v6_85, so
   what limits there is not the loop's gain alone; the preset far above
   the balance and the envelope's strong reaction near 3 uA are left.

Best figure: the limit cycle of attempt 1, about 190 to 250 mV. In the
sign-off run of f6e85ea, span at code 0 found the envelope still moving by
4.9% at tt_3v3_27 and 24.3% at ff_3v6_85 over its last ten cycles (a ring
of about 6 us that decays slowly at tt_3v3_27 and hardly at ff_3v6_85), so
that code gave no frequency and no amplitude there, and span_high lost the
values it had met before (1.64 MHz at tt_3v3_27, and 1.40 MHz at ff_3v6_85
on the runaway sine). ss_3v0_m20 settled at 204 mV. The plates stayed
at 0.68 V at most, and the model and trim benches' own code 0 runs found
the frequency steady to 0.1% at 1.643 and 1.878 MHz at tt_3v3_27 and
ff_3v6_85, well above the 1.1 MHz of span_high. The likely cause, not
checked by a run, is the lower floor itself: at code 0 ib1 balances near
4 uA, where the old V-to-I pair sat close to cut-off and gave the loop
little gain, while the new one sits near its middle and gives it more. A
floor between the two, or a V-to-I whose gain rises with ib1, is the next
step. The rows amplitude_code0 and span_high stand in signoff/pending at
tt_3v3_27 and ff_3v6_85.

Fourth attempt, withdrawn. A development copy of span at code 0 with the
loop's nodes and ib1's current saved (tt_3v3_27 and ff_3v6_85, revision
9f9935a) showed a linear ring, not a floor effect: at tt_3v3_27 ib1 swung
between 2.5 and 6 uA around 4.0 uA with a period of 5.5 us and a damping
ratio near 0.05, and at ff_3v6_85 the ring of about 6 us did not decay.
Across the ring the held amplitude pk - pn lagged the envelope by 0.58 us
(the sample, the hold and the slave's two-thirds step), and o lagged
pk - pn by 0.72 us, where a proportional-integral stage with its zero near
18 kHz accounts for about 0.1 us. The rest is the ota's own output path by
hand estimate: the a side crossed two mirrors of long devices, each a pole
of 0.2 to 0.3 us at 0.55 uA. Development copies, each at code 0 from the
same revision:
- slave capacitors left out: the ring decayed at both corners, but the
  held samples drooped and the amplitude settled at 184 mV at code 63 and
  ss_3v0_m20 (199 mV before);
- masters of 0.9 pF, so that a slave takes 86% of a step: the ring
  decayed by 50 us at ff_3v6_85;
- rz halved: tt_3v3_27 settled, but ff_3v6_85 overshot to 570 mV and still
  rang, and code 63 at ss_3v0_m20 dipped to 170 mV and settled later;
- the a drains on o directly, with b's mirror alone (one pole): code 0
  settled without a ring at tt_3v3_27, ss_3v0_m20 and ff_3v6_85 (201, 202
  and 202 mV at the end of the 70 us record), tran at tt_3v3_27 started in
  11.6 us (20.7 us before), and agc_offset's sigma fell to 2.42 mV. HD2 of
  v1 rose from 0.17 to 0.29%, because the half-cycle steps of pk and pn now
  reached ib1 through rz unfiltered;
- the same with 0.1 pF across rz (0.2 us): HD2 0.22%, THD 0.25% at
  tt_3v3_27, and code 0 at ff_3v6_85 settled to 202 mV by 50 us. Of eight
  amp samples at ss_3v0_m20, sample 4 fell to 84 mV after its first
  overshoot and crept up by about 1.3 mV/us: o sat near 2.1 V there (code 63
  in span), close to the sources of the a pairs that now drive it;
- the same with vr at 0.5 vdd, so that the same ib1 needs o 0.3 V lower
  (1.8 V): amp sample 4 at ss_3v0_m20 recovered to 199 mV by 47 us, code 0
  at ff_3v6_85 settled to 202 mV.

The last of these (revision 0c9d58d) went through a whole sign-off run on
a clean clone. It settled code 0 at tt_3v3_27 (201.5 mV, 1.6436 MHz) and
gave startup 19.7 / 11.7 / 18.3 us, THD 0.249 / 0.305 / 0.260%, agc
overshoot 1.21 / 2.14 / 0.81%, model_agree 1.39 / 1.33 / 1.45% and
agc_offset sigma 2.39 mV. But two of the 24 amp runs stopped with
'Timestep too small' (ss_3v0_m20 sample 6 at 15.9 us, ff_3v6_85 sample 8;
the other 22 lay at 196-206 mV), code 0 rang again at ss_3v0_m20 (between
204 and 211 mV at the end, 7.2% over the last ten cycles, where 9f9935a
settled at 204 mV), and span at ff_3v6_85 ran past its 30 minute time-out
while the model and trim benches ran their decks side by side. In
development copies of span at code 0 and ss_3v0_m20, the 0.1 pF with vr at
0.6 vdd rang down to 203-205 mV, and vr at 0.5 vdd without the 0.1 pF
settled to 203 mV without a ring, so the two together bring the ring back.
The amplitude row had been met at all 24 samples, so agc_ota returned to
its two-mirror output of 9f9935a, and amplitude_code0 and span_high stay in
signoff/pending at tt_3v3_27 and ff_3v6_85. The one-mirror output with vr
at 0.5 vdd and without the capacitor then ran amp at ss_3v0_m20 and
ff_3v6_85 (development copies of 0c9d58d less the 0.1 pF, eight samples
each): all 16 settled, at 194.6-204.0 and 196.2-205.2 mV, none stopped by
the solver. That variant, whose THD was 0.31% at tt_3v3_27 without vr's
change, is the next step, with a whole sign-off run before it replaces the
two-mirror ota.

### Code 0 ringing at the ff_3v0_85 crossing

span at the crossing ff_3v0_85 (fast MOS, 3.0 V, 85 C, best-case passives)
ran through both codes, but at code 0 the envelope still moved by 60.1%
over the last ten cycles, so fmax_mhz and v1_amp_code0_mv have no value.
Code 63 settled at 200.6 mV and 0.834 MHz, and the plates stayed below
0.69 V. This is the ring of the two-mirror ota at code 0 described above,
at a crossing where it is worse. Not fixed here. Run: make crossings
CROSSING_BENCHES="tran span" CROSSINGS=ff_3v0_85 at revision 13eaef0.

### Restart bench after aref rises

In the sign-off run of a56c58f the restart bench met its rows at
ff_3v6_85 only. At tt_3v3_27 the envelope still moved by 4.3% at the end of
the 75 us record after aref rose from 50 mV below vcm, and at ss_3v0_m20
the run stopped with 'Timestep too small'. With ib1's floor at 1.5 uA and
its preset at 6.75 uA the same bench met every row at the three corners
(v2 211 / 203 / 204 mV after aref rose, 2 / 1 / 2 timer pulses, 2.0 / 1.5 /
4.2 mV left of the sine before it; restart at each corner, one run each).
The earlier stop at ss_3v0_m20 was not located, so it may come back.

## Run time

### Sign-off run above its 30 minutes

The sign-off run recorded in the README took 55 minutes on 8 cores. One
run of tran at tt_3v3_27 (60 us, enable at 12 us) took 445 s of CPU for
28230 time points. A development copy with ngspice's resource report gave
4617 equations, 3.6 Newton iterations a point, 23% of the points rejected
and 79% of the time in device evaluation (the PSP transistors). While the
sine runs, each 1 us cycle takes about 550 points: 200 at the 5 ns step
limit and about 185 within 50 ns of each crossing of v2, where the
comparator, the sample phases and the peak detector's switches change
state one after another. The powered-down preamble before enable holds
about 9% of the points. Attempts at the time per run, each a development
copy of tran at tt_3v3_27:
1. A 10 ns step limit: 'Timestep too small' at node vdd at 21.9 us, at
   the comparator's output edge.
2. trtol raised from 7 to 15 and to 30: the same stop at 17.4 and 18.4 us,
   during the first comparator edges after release.
The step limit and tolerances therefore stay as they are, and the time
goes down only with shorter records, which the loop's settling sets. The
model and trim benches then added 15 whole-circuit runs, the
code_bits_swapped fault 9 more, and amp grew from 55 to 62 us, so the
sign-off run of f6e85ea took 126 minutes (616 minutes of CPU). Two
changes followed: code_bits_swapped is caught by main_tt in one tran run at
tt_3v3_27 (1.2276 MHz against 0.97-1.03) instead of nine model runs, and
the model and trim benches run their decks side by side. .ci/run on a
clean clone of 0c9d58d then took 79.4 minutes (532 minutes of CPU), with
faults down from 45 to 8 minutes. In that run span at ff_3v6_85 ran past
its 30 minute time-out, because the model and trim benches' extra decks
loaded the 8 cores beyond one simulation each; whole-circuit benches now
time out at 60 minutes. Not fixed: the aim of 30 minutes stays unmet. The
records are set by the loop's settling (code 0 and the slow tail at code
63 and ss_3v0_m20), and the time a run takes by the comparator's edges,
which the solver cannot step over at a looser tolerance (below).

### Time step too small at reltol 1e-3

With reltol 1e-3 in the .control block, tran at tt_3v3_27 stopped at
12.79 us, 0.79 us after enable, with 'Timestep too small' at node vdd, and
with a 10 ns step limit as well at 12.47 us. Every stop sits at a
comparator edge or at the enable edge, in the first time step that holds a
whole chain of logic edges (out, n1, samp and sampb, the level shifter, the
peak detector's phases, switch drivers and arm latches). At reltol 1e-4 the
same chain takes steps of 10 to 100 ps over the 35 ns after each crossing
of v2. At reltol 1e-3 the step stays at 5 ns until the comparator output has
left its rail, and the Newton iteration of the next step fails. The run
does not recover from that failure. The likely reason, read in ngspice's
source (osdiload.c and the transient loop) and not tested apart, is that
the kit's PSP and r3_cmc models are OSDI devices, which ngspice evaluates
at the last Newton iterate and not at the last accepted point, so every
retry with a shorter step starts from the failed solution. ngspice's debug output shows the solution turning
to NaN, every retry runs its full 100 iterations down to a step of
6e-21 s, and 2000 iterations a point give the same stop. Node vdd is only
the first node checked.

No single node or loop carries it. 10 fF on the level shifter's latch nodes
moved the stop to 18.4 us (the peak detector's arm latch), 20 fF on the
comparator output to 13.8 us, and 10 fF on every internal node of zcd and
peak_det to the enable edge at 12.0 us. The bench's supply without its
1 ohm and 100 pF stopped at 12.65 us. In a bench of zcd alone with a sine
at its input, two to six of eight runs stopped within 30 us with the level
shifter, the timer reset, the start latch or the hysteresis steering
removed one at a time, with the trigger's rppd made ideal, or with 50 fF on
the comparator output. Where it ran through, reltol 1e-3 needed 41% fewer
points there than reltol 1e-4.

Of the about 200 points within 50 ns of a crossing at reltol 1e-4, all but
15 lie in the 35 ns after the comparator output starts to move. Counted by
the node that moves most in each step, they follow these edges:
41 the zcd's delay chain and timer reset, 36 the peak detector's delayed
phase copies, 34 the comparator output (with the 15 before it switches),
28 the switch drivers, 18 the arm latches, 16 the phases, 15 samp and
sampb, and 11 the level shifter.

chgtol 1e-16 makes the step control follow those edges, and reltol 1e-3
then runs to the end, but without a gain:

| options | analysis time, s | points accepted | rejected | thd_pct | f_mhz | v2_amp_mv | pk ripple, mV |
|---|---|---|---|---|---|---|---|
| reltol 1e-4, 5 ns (the configuration) | 416 | 28261 | 8087 | 0.2055 | 0.9958 | 207.10 | 13.0 |
| reltol 1e-3, chgtol 1e-16, 5 ns | 445 | 30493 | 9218 | 0.2057 | 0.9958 | 207.09 | 13.0 |
| reltol 1e-3, chgtol 1e-16, 10 ns | 416 | 25259 | 9612 | 0.2011 | 0.9950 | 207.03 | 8.5 |

chgtol 1e-15 stopped at 18.9 us. Not fixed: the options stay as they are.
Run: development copies of tran at tt_3v3_27 and a bench of zcd alone.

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

## Model

### Model 8% fast at ff_3v6_85

The model bench at ff_3v6_85 gave 1.0561 MHz at code 32 against 1.1483 MHz
on transistors (f_err_pct 8.0). The fit's run at code 0 is the case of
"Amplitude not held at code 0 at ff_3v6_85": v1 starts near 1.89 MHz and
slows to 1.403 MHz as its envelope grows towards 805 mV, so a_s comes out
35% long and b_s 28% short. The frequency at code 0 settles to 0.1% only
54 us into the run, which sets the code-0 record at 60 us. Fix: ib1's floor
at 1.5 uA, given under that entry, holds the sine near 200 mV at code 0, and
the sign-off run of f6e85ea gave 1.878 MHz at code 0 and f_err_pct 1.47 at
ff_3v6_85. Run: make model CORNER=ff_3v6_85, then the sign-off run.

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

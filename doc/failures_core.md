# Design failures: oscillator core

## Translinear loop starved

The first cut sized M1 and M3 as half copies of M2 and M4. M2 then ran at
32 nA with X 0.22 V below Y. With X at Y the loop pairs M3 with M2
(VSG3 = VGS2) and M1 with M4 (VGS1 = VSG4), each an nMOS against a pMOS,
and M2 carries about 0.3 V more body effect than M1. Fix: M3 long and M1
wide, so that both pairs matched at 7 uA at tt. The matching held at one
corner only, and the stack was later replaced (see "Centre 34 mV above
vcmi"). Run: build/dev/core t.sp (op of one cccii at Y = 1.35 V).

## Frequency 28% low

The first oscillation ran at 0.72 MHz. The Y-to-X follow gain of the
gate-input stack was 0.82-0.88, not 1, because M1 and M2 have their bulk
at vss. Fix at the time: every Z output mirror scaled by kz = 1.32 to
restore I_Z = V_Y/(R + RB). The present stack follows with a gain of 0.993,
so kz is 1 again. Run: core.sp at tt_3v3_27.

## Core current over budget

With kz = 1.32 the three conveyors drew 137 uA. Fix: the bias rail legs run
at 0.75 uA and the Z- copies at a quarter of the M2 and M4 current, in one
finger of the output mirror. With kz = 1 a conveyor draws 35 uA and the
core 94 uA at tt. Run: core.sp (core_ua).

## Sine rail-limited

With IB1 fixed at 7.5 uA the amplitude grew with a 5 us time constant to
0.9 V, where the period stretched to 1.45 us. The excess phase of the X-to-Z
mirrors undamps the loop, so the balance sits below IB2 (4.4-5.2 uA over the
corners with the buffer loads). With the buffers in place of the 1 pF loads
a fixed IB1 of 5.6 uA ran away to 640 mV. Fix: core.sp closes a proportional
amplitude loop on IB1 from the vector length of a and b. Run: core.sp at
tt_3v3_27.

## Centre 34 mV above vcmi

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
(build/dev/core coreop.sp) and cccii_window at the three corners.

## Z and Y offsets after the stack change

B then sat 6-9 mV above vcmi. The Z- copies gave 2-3% too much current,
because each copy's drain sits 0.6-1.6 V further from its rail than its
diode's, and M8 (one 5 um finger) against its 1.25 um rail diode left
100-200 nA in the Y input. Fix: M6 and M8 in four fingers of the rail
diode's width, and every copy 1-6% narrower than its diode. The Y current
left (-100 to +40 nA, from the channel-length modulation of xmb3) puts B
3.8 mV high at ss_3v0_m20. Run: op1.sp and coreop.sp at the three corners.

## HD2 1.0% with the new stack

With M4 = M2 in the old ratio the X-to-Z HD2 was 1.0%. M2 carries body
effect from X and M4 does not, so the class-AB pair is balanced only when
M4 is stronger. Fix: M3 and M4 1.8 times wider (sweep 1.0-3.0, null near
1.8): HD2 0.08-0.11%, HD3 0.04-0.13%. Run: cccii_hd at the three corners.

## DC level read over part of a cycle

core.sp averaged a and b over a fixed 5 us, 4.7 cycles at 0.94 MHz, which
misreads the DC level by several mV. Fix: the average runs between rising
crossings, over three whole cycles. Run: core.sp at tt_3v3_27.

## Frequency with the real loads

With a buffer input on A and B in place of 1 pF the core ran 6% fast with
the new conveyors. Fix: the cap_array unit is 0.1316 pF and C(32) is
10.52 pF, keeping C(0)/C(32) = 0.60 and C(63)/C(32) = 1.39. Run: core.sp
at tt_3v3_27 (f_mhz 0.9998).

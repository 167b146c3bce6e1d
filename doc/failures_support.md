# Design failures: buf, vcm_gen, bias

## Level shifter powered up enabled

The bias bench at ss_3v0_m20 showed en_h rising to 1.64 V and ib2 reaching
5.9 uA during the supply ramp, with en held low. While vddl is still below
threshold, neither pull-down of the cross-coupled level shifter conducts, and
the two pMOS loads race as vdd rises. A 54 fF cap_cmim from sx to vdd and one
from sy to vss now bias the latch into the disabled state. After the fix,
en_h stays below 0.10 V and ib2 below 4 nA during the ramp at all three
corners (bias bench).

## vcm off the centre of the Y window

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

## vcmi loop gain flattened above 100 MHz

With the output buffers' compensation (1.45 pF, 4.7 kOhm), the vcmi loop
gain levelled off at about -6 dB from 100 MHz to 300 MHz, because its light
load (3.3 kOhm, tens of fF) leaves the left-half-plane zero of Rz uncancelled.
Rz is now 1.3 kOhm, close to 1/gm of the output device, with Cc = 1 pF. The
loop gain is now -13 dB at 100 MHz and -20 dB at 300 MHz, and the phase
margin is 88-91 degrees (development copy of the stab bench).

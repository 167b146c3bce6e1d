* ishquadosc enabled with aref 50 mV below vcm, aref raised to vcm + 200 mV later
.include ../circuits/ishquadosc.spice

.param code = 32 next = 32 tcode = 1
.param ten = 12u
.param aref0 = -0.05 aref1 = 0.2 tref = 40u
* With aref at vcm the sampler's own offset of a few mV can leave a small sine
* running, so aref starts below vcm: the loop then stops the sine at every
* corner, and the timer must restart it once aref has risen.
* supplies ramp from rest and the run starts there (uic), because the
* operating point with en low does not always converge
vvdd sup 0 pwl(0 0 0.3u {vdd})
vvddl supl 0 pwl(0 0 0.3u {vddl})
.include fixture.inc

.control
set wr_singlescale
set wr_vecnames
save v(v1) v(v2) v(vcm) v(arefs) v(xdut.run_h)
tran 2n 75u 0 5n uic
rusage time
wrdata restart.dat v(v1) v(v2) v(vcm) v(arefs) v(xdut.run_h)
.endc
.end

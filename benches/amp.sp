* ishquadosc settled amplitude at code 32, one mismatch sample a run
* 50 us after enable: the slowest mismatch samples at ss_3v0_m20 settle to 2% by then
.include ../circuits/ishquadosc.spice

.param code = 32 next = 32 tcode = 1
.param ten = 12u
.param aref0 = 0.2 aref1 = 0.2 tref = 1
* supplies ramp from rest and the run starts there (uic), because the
* operating point with en low does not always converge
vvdd sup 0 pwl(0 0 0.3u {vdd})
vvddl supl 0 pwl(0 0 0.3u {vddl})
.include fixture.inc

.control
set wr_singlescale
set wr_vecnames
save v(v1) v(v2) v(vcm) v(enable)
tran 2n 62u 0 5n uic
rusage time
wrdata amp.dat v(v1) v(v2) v(vcm) v(enable)
.endc
.end

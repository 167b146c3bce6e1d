* ishquadosc whole circuit, enable to settled sine at code 32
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
save v(v1) v(v2) v(vcm) v(enable) v(sup) v(supl) i(vvdd) i(vvddl) v(xdut.pk)
tran 2n 60u 0 5n uic
rusage time
wrdata tran.dat v(v1) v(v2) v(vcm) v(enable) v(sup) v(supl) i(vvdd) i(vvddl) v(xdut.pk)
.endc
.end

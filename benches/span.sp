* ishquadosc untrimmed frequency and amplitude at codes 0 and 63
.include ../circuits/ishquadosc.spice

.param code = 0 next = 0 tcode = 1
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
+ v(xdut.xosc.xc1_bp0) v(xdut.xosc.xc1_bp1) v(xdut.xosc.xc1_bp2) v(xdut.xosc.xc1_bp3) v(xdut.xosc.xc1_bp4) v(xdut.xosc.xc1_bp5)
+ v(xdut.xosc.xc2_bp0) v(xdut.xosc.xc2_bp1) v(xdut.xosc.xc2_bp2) v(xdut.xosc.xc2_bp3) v(xdut.xosc.xc2_bp4) v(xdut.xosc.xc2_bp5)
tran 2n 70u 0 5n uic
rusage time
wrdata span_code0.dat v(v1) v(v2) v(vcm) v(enable)
+ v(xdut.xosc.xc1_bp0) v(xdut.xosc.xc1_bp1) v(xdut.xosc.xc1_bp2) v(xdut.xosc.xc1_bp3) v(xdut.xosc.xc1_bp4) v(xdut.xosc.xc1_bp5)
+ v(xdut.xosc.xc2_bp0) v(xdut.xosc.xc2_bp1) v(xdut.xosc.xc2_bp2) v(xdut.xosc.xc2_bp3) v(xdut.xosc.xc2_bp4) v(xdut.xosc.xc2_bp5)
alterparam code = 63
reset
save v(v1) v(v2) v(vcm)
tran 2n 70u 0 5n uic
rusage time
wrdata span_code63.dat v(v1) v(v2) v(vcm)
.endc
.end

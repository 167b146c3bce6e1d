* ishquadosc vdd before vddl with en low, then enable, then code 32 to 31 while running
.include ../circuits/ishquadosc.spice

.param ten = 22u
* the code changes 36 us after enable, once the envelope has settled, and the
* amplitude loop takes about 30 us to settle again
.param code = 32 next = 31 tcode = 58u
.param aref0 = 0.2 aref1 = 0.2 tref = 1
vvdd sup 0 pwl(0 0 5u {vdd})
vvddl supl 0 pwl(0 0 10u 0 12u {vddl})
.include fixture.inc

.control
set wr_singlescale
set wr_vecnames
save v(v1) v(v2) v(vcm) v(enable) v(sup) v(supl) v(cs5) v(xdut.a) v(xdut.b)
+ v(xdut.xosc.xc1_bp0) v(xdut.xosc.xc1_bp1) v(xdut.xosc.xc1_bp2) v(xdut.xosc.xc1_bp3) v(xdut.xosc.xc1_bp4) v(xdut.xosc.xc1_bp5)
+ v(xdut.xosc.xc2_bp0) v(xdut.xosc.xc2_bp1) v(xdut.xosc.xc2_bp2) v(xdut.xosc.xc2_bp3) v(xdut.xosc.xc2_bp4) v(xdut.xosc.xc2_bp5)
tran 2n 94u 0 5n uic
wrdata powerup.dat v(v1) v(v2) v(vcm) v(enable) v(sup) v(supl) v(cs5) v(xdut.a) v(xdut.b)
+ v(xdut.xosc.xc1_bp0) v(xdut.xosc.xc1_bp1) v(xdut.xosc.xc1_bp2) v(xdut.xosc.xc1_bp3) v(xdut.xosc.xc1_bp4) v(xdut.xosc.xc1_bp5)
+ v(xdut.xosc.xc2_bp0) v(xdut.xosc.xc2_bp1) v(xdut.xosc.xc2_bp2) v(xdut.xosc.xc2_bp3) v(xdut.xosc.xc2_bp4) v(xdut.xosc.xc2_bp5)
rusage time
.endc
.end

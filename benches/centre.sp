* ishquadosc amplitude against a 20 mV shift of node a's centre, code 32
.include ../circuits/ishquadosc.spice

.param code = 32 next = 32 tcode = 1
.param ten = 12u
.param aref0 = 0.2 aref1 = 0.2 tref = 1
.param ishift = 0
vvdd sup 0 pwl(0 0 0.3u {vdd})
vvddl supl 0 pwl(0 0 0.3u {vddl})
.include fixture.inc

* Current into node b from the bench. b integrates it, so the core settles
* where cccii2's x carries it back, and a's centre moves by ishift * (r + rb2),
* 1.36 uA for about 20 mV.
iinj 0 xdut.b {ishift}

.control
set wr_singlescale
set wr_vecnames
save v(v1) v(v2) v(vcm) v(enable) v(xdut.a) v(xdut.vcmi)
tran 2n 55u 0 5n uic
rusage time
wrdata centre_0.dat v(v1) v(v2) v(vcm) v(enable) v(xdut.a) v(xdut.vcmi)
alterparam ishift = 1.36u
reset
save v(v1) v(v2) v(vcm) v(enable) v(xdut.a) v(xdut.vcmi)
tran 2n 55u 0 5n uic
rusage time
wrdata centre_1.dat v(v1) v(v2) v(vcm) v(enable) v(xdut.a) v(xdut.vcmi)
.endc
.end

* ishquadosc whole circuit, enable to settled sine at code 32
.include ../circuits/ishquadosc.spice

.param code = 32 next = 32 tcode = 1
.param ten = 1u
.param aref0 = 0.2 aref1 = 0.2 tref = 1
vvdd sup 0 {vdd}
vvddl supl 0 {vddl}
.include fixture.inc

.control
set wr_singlescale
set wr_vecnames
save v(v1) v(v2) v(vcm) v(enable) v(sup) v(supl) i(vvdd) i(vvddl) v(xdut.pk)
tran 2n 80u 0 5n
wrdata tran.dat v(v1) v(v2) v(vcm) v(enable) v(sup) v(supl) i(vvdd) i(vvddl) v(xdut.pk)
.endc
.end

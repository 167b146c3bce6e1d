* ishquadosc untrimmed frequency at codes 0 and 63
.include ../circuits/ishquadosc.spice

.param code = 0 next = 0 tcode = 1
.param ten = 1u
.param aref0 = 0.2 aref1 = 0.2 tref = 1
vvdd sup 0 {vdd}
vvddl supl 0 {vddl}
.include fixture.inc

.control
set wr_singlescale
set wr_vecnames
save v(v1) v(v2) v(vcm)
tran 2n 30u 0 5n
wrdata span_code0.dat v(v1) v(v2) v(vcm)
alterparam code = 63
reset
save v(v1) v(v2) v(vcm)
tran 2n 30u 0 5n
wrdata span_code63.dat v(v1) v(v2) v(vcm)
.endc
.end

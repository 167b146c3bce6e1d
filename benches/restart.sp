* ishquadosc enabled with aref at vcm, aref raised to vcm + 200 mV later
.include ../circuits/ishquadosc.spice

.param code = 32 next = 32 tcode = 1
.param ten = 1u
.param aref0 = 0 aref1 = 0.2 tref = 30u
vvdd sup 0 {vdd}
vvddl supl 0 {vddl}
.include fixture.inc

.control
set wr_singlescale
set wr_vecnames
save v(v1) v(v2) v(vcm) v(arefs) v(xdut.run_h)
tran 2n 90u 0 5n
wrdata restart.dat v(v1) v(v2) v(vcm) v(arefs) v(xdut.run_h)
.endc
.end

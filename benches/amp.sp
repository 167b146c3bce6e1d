* ishquadosc settled amplitude at code 32, one mismatch sample a run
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
save v(v1) v(v2) v(vcm) v(enable)
tran 2n 60u 0 5n
wrdata amp.dat v(v1) v(v2) v(vcm) v(enable)
.endc
.end

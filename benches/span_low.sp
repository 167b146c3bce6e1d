* ishquadosc untrimmed frequency at code 63 alone, where the code is slowest,
* with a 2 ns step limit: with fast MOS at 3.6 V in the cold the run stopped
* with 'Timestep too small' at 5 and 7 ns
.include ../circuits/ishquadosc.spice

.param code = 63 next = 63 tcode = 1
.param ten = 12u
.param aref0 = 0.2 aref1 = 0.2 tref = 1
* supplies ramp from rest and the run starts there (uic), as in span
vvdd sup 0 pwl(0 0 0.3u {vdd})
vvddl supl 0 pwl(0 0 0.3u {vddl})
.include fixture.inc

.control
set wr_singlescale
set wr_vecnames
save v(v1) v(v2) v(vcm)
tran 2n 70u 0 2n uic
rusage time
wrdata span_code63.dat v(v1) v(v2) v(vcm)
.endc
.end

* ishquadosc whole circuit, development run with the loop's nodes
.include ../circuits/ishquadosc.spice
.param code = 32 next = 32 tcode = 1
.param ten = 12u
.param aref0 = 0.2 aref1 = 0.2 tref = 1
vvdd sup 0 pwl(0 0 0.3u {vdd})
vvddl supl 0 pwl(0 0 0.3u {vddl})
.include fixture.inc
.control
set wr_singlescale
set wr_vecnames
save @n.xdut.xosc.xcc1.xmib.nsg13_hv_nmos[ids] @n.xdut.xosc.xcc2.xmib.nsg13_hv_nmos[ids] v(xdut.vcmi) v(v1) v(v2) v(vcm) v(enable) v(sup) v(supl) i(vvdd) i(vvddl) v(xdut.pk) v(xdut.pn) v(xdut.pref) v(xdut.pcm) v(xdut.xagc.o) v(xdut.xagc.ci) v(xdut.run_h) v(xdut.xagc.pm) v(xdut.a)
tran 2n 70u 0 5n uic
wrdata tran.dat @n.xdut.xosc.xcc1.xmib.nsg13_hv_nmos[ids] @n.xdut.xosc.xcc2.xmib.nsg13_hv_nmos[ids] v(xdut.vcmi) v(v1) v(v2) v(vcm) v(enable) v(sup) v(supl) i(vvdd) i(vvddl) v(xdut.pk) v(xdut.pn) v(xdut.pref) v(xdut.pcm) v(xdut.xagc.o) v(xdut.xagc.ci) v(xdut.run_h) v(xdut.xagc.pm) v(xdut.a)
.endc
.end

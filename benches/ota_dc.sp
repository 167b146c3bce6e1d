agc_ota dc balance
.param vcm={0.452*vdd}
vdd vdd 0 {vdd}
vrun run_h 0 {vdd}
vrunb run_hb 0 0
iagc 0 aib 6u
vpk pk 0 {vcm+0.2}
vpn pn 0 {vcm-0.2}
vpref pref 0 {vcm+0.2}
vpcm pcm 0 {vcm}
vs ib1 ib1d 0
xdio ib1d ib1d 0 0 sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xagc pk pn pref pcm ib1 aib run_h run_hb vdd 0 agc_ota
vo xagc.o 0 {0.6*vdd}
.control
op
print v(xagc.a) v(xagc.b) i(vo) i(vs) i(vpk) i(vpn) i(vpref) i(vpcm)
.endc
.end

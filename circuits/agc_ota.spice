.subckt agc_ota pk pn pref pcm ib1 ib en_h en_hb vdd vss

* bias
xmb ib ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ receiver diode, 6 ua
xmbq pt ib vss vss sg13_hv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 1.5 ua, a quarter
xmbp pt pt vdd vdd sg13_hv_pmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* differential-difference input
* Three equal pmos pairs sum (pk - pref) + (pcm - pn) + (pcm - pref), that is
* (pk - pn) - 2 (pref - pcm), twice the amplitude error. At balance the second
* and third pairs sit at +200 and -200 mv, so their curvatures cancel. rppd
* legs of 390 kohm set 2 us a pair and keep +-200 mv linear, about the whole
* start-up error, so the integrator is hardly ever slew-limited. rppd rather
* than rhigh, whose value at -20 c halved the loop gain where the core is slowest.
xmt1 s1 pt vdd vdd sg13_hv_pmos w=0.5u l=10u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ 0.37 ua
xmt2 s2 pt vdd vdd sg13_hv_pmos w=0.5u l=10u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmt3 s3 pt vdd vdd sg13_hv_pmos w=0.5u l=10u as=0.15p ad=0.15p ps=1.6u pd=1.6u

xr1a s1 e1a vss rppd w=0.5u l=750u
xr1b s1 e1b vss rppd w=0.5u l=750u
xm1a a pk e1a e1a sg13_hv_pmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ 32 um2: 0.8 mv sigma
xm1b b pref e1b e1b sg13_hv_pmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u

xr2a s2 e2a vss rppd w=0.5u l=750u
xr2b s2 e2b vss rppd w=0.5u l=750u
xm2a a pcm e2a e2a sg13_hv_pmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm2b b pn e2b e2b sg13_hv_pmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u

xr3a s3 e3a vss rppd w=0.5u l=750u
xr3b s3 e3b vss rppd w=0.5u l=750u
xm3a a pcm e3a e3a sg13_hv_pmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm3b b pref e3b e3b sg13_hv_pmos w=4u l=8u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* output mirrors, o takes i(a) - i(b)
* Each mirror runs at 0.55 ua with vov near 0.3 v on 100-160 um2, about 0.5%
* of current sigma, which is 1.4 mv of amplitude at the 1 us of the pairs.
xmna a a vss vss sg13_hv_nmos w=4u l=40u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmnac c a vss vss sg13_hv_nmos w=4u l=40u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmpc c c vdd vdd sg13_hv_pmos w=6u l=20u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmpo o c vdd vdd sg13_hv_pmos w=6u l=20u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmnb b b vss vss sg13_hv_nmos w=4u l=40u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmnbo o b vss vss sg13_hv_nmos w=4u l=40u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* proportional-integral network
* ib1 follows o at about 7 ua/v (a dc sweep at the three corners), so rz =
* 2 mohm gives about 29 ua of ib1 per volt of amplitude error at 27 c, and
* c_int of 4.5 pf puts the zero near 18 khz. The core's envelope reacts to
* ib1 several times faster at ff_3v6_85 than at ss_3v0_m20, so rz is rhigh:
* its temperature coefficient lowers the gain by a third at 85 c and raises
* it by a fifth at -20 c.
xrz1 o z1 vss rhigh w=0.5u l=184u
xrz2 z1 z2 vss rhigh w=0.5u l=184u
xrz3 z2 z3 vss rhigh w=0.5u l=184u
xrz4 z3 ci vss rhigh w=0.5u l=184u
* c_int returned to vss: on vr its current ran through the divider's 650 kohm
* and moved the v-to-i's reference with it. The preset charges it through the
* divider in about 1.5 us, inside the time en is held low.
xci1 ci vss cap_cmim w=38.7u l=38.7u
xci2 ci vss cap_cmim w=38.7u l=38.7u

* preset while en_h is low
xmpo1 o en_hb vr vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpo2 o en_h vr vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpc1 ci en_hb vr vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpc2 ci en_h vr vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* reference divider, vr = 0.6 vdd, 2.4 ua: 330 kohm charges c_int in 1.5 us
xrd1 vdd d1 vss rhigh w=0.5u l=50u
xrd2 d1 d2 vss rhigh w=0.5u l=50u
xrd3 d2 d3 vss rhigh w=0.5u l=50u
xrd4 d3 vr vss rhigh w=0.5u l=50u
xrd5 vr d5 vss rhigh w=0.5u l=50u
xrd6 d5 d6 vss rhigh w=0.5u l=50u
xrd7 d6 d7 vss rhigh w=0.5u l=50u
xrd8 d7 d8 vss rhigh w=0.5u l=50u
xrd9 d8 d9 vss rhigh w=0.5u l=50u
xrd10 d9 vss vss rhigh w=0.5u l=50u

* v-to-i pair
* 5.25 ua tail; 100 kohm rppd legs keep +-0.5 v of o linear, inside the ota's
* output swing at 3.0 v, and set about 7 ua/v of ib1
xmvt vt ib vss vss sg13_hv_nmos w=1.75u l=2u as=0.53p ad=0.53p ps=3.9u pd=3.9u
xrva vt va vss rppd w=0.5u l=192u
xrvb vt vb vss rppd w=0.5u l=192u
xmva pm o va vss sg13_hv_nmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmvb pbd vr vb vss sg13_hv_nmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
* dummy diode, same drain voltage as the active side
xmvd pbd pbd vdd vdd sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* fixed part, 0.75 ua: ib1 spans 1.5 to 12 ua, 6.75 ua at the preset. On the
* extracted core ib1 balances near 3.5 ua at code 0 and ff_3v6_85, so a 3 ua
* floor let the sine run away there.
xmfx pm ib vss vss sg13_hv_nmos w=2u l=16u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* output mirror, 1:2
xmpd pm pm vdd vdd sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmpo3 ib1 pm vdd vdd sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmpo4 ib1 pm vdd vdd sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u

.ends agc_ota

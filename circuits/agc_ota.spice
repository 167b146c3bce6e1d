.subckt agc_ota pk pref ib1 ib en_h en_hb vdd vss

* bias
xmb ib ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 1.5 ua, a quarter of ib: four diode-sized devices in series
xmt1 tail ib t1 vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmt2 t1 ib t2 vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmt3 t2 ib t3 vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmt4 t3 ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* input pair
* gm 4 us at 0.75 ua, vov 0.37 v keeps +-0.5 v of error linear
xm1 oa pref tail vss sg13_hv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm2 ob pk tail vss sg13_hv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* 16:1 output mirrors
* The mirrors scale the pair's gm down to 0.25 us. With the 1.6 Mohm zero
* resistor the envelope loop crosses over near 17 khz, well below the 1 us
* sampling, and the zero sits at 10 khz on the 10 pf integrator.
xm3 oa oa vdd vdd sg13_hv_pmos w=4u l=8u ng=8 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm4 ob ob vdd vdd sg13_hv_pmos w=4u l=8u ng=8 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm5 o oa vdd vdd sg13_hv_pmos w=0.5u l=16u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xm6 nm ob vdd vdd sg13_hv_pmos w=0.5u l=16u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* cascoded sink: the output sits near vr, 1.3 v above the diode, and a
* plain mirror would leave a 6 mv systematic offset
xm7c nm nm nc vss sg13_hv_nmos w=0.5u l=8u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xm7 nc nc vss vss sg13_hv_nmos w=0.5u l=8u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xm8c o nm oc vss sg13_hv_nmos w=0.5u l=8u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xm8 oc nc vss vss sg13_hv_nmos w=0.5u l=8u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* zero resistor, 1.6 mohm
xrz1 o z1 vss rhigh w=0.5u l=68u
xrz2 z1 z2 vss rhigh w=0.5u l=68u
xrz3 z2 z3 vss rhigh w=0.5u l=68u
xrz4 z3 z4 vss rhigh w=0.5u l=68u
xrz5 z4 z5 vss rhigh w=0.5u l=68u
xrz6 z5 z6 vss rhigh w=0.5u l=68u
xrz7 z6 z7 vss rhigh w=0.5u l=68u
xrz8 z7 ci vss rhigh w=0.5u l=68u

* integrator, 10 pf returned to vr
* C_int sits on vr rather than vss, so the preset switches only empty it
* and need no low-impedance reference.
xci1 ci vr cap_cmim w=40.8u l=40.8u
xci2 ci vr cap_cmim w=40.8u l=40.8u
xci3 ci vr cap_cmim w=40.8u l=40.8u
xci4 ci vr cap_cmim w=40.8u l=40.8u

* preset while en_h is low
xmpo1 o en_hb vr vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpo2 o en_h vr vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpc1 ci en_hb vr vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpc2 ci en_h vr vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* reference divider, vr = 0.6 vdd, 1.1 ua
xrd1 vdd d1 vss rhigh w=0.5u l=100u
xrd2 d1 d2 vss rhigh w=0.5u l=100u
xrd3 d2 d3 vss rhigh w=0.5u l=100u
xrd4 d3 vr vss rhigh w=0.5u l=100u
xrd5 vr d5 vss rhigh w=0.5u l=100u
xrd6 d5 d6 vss rhigh w=0.5u l=100u
xrd7 d6 d7 vss rhigh w=0.5u l=100u
xrd8 d7 d8 vss rhigh w=0.5u l=100u
xrd9 d8 d9 vss rhigh w=0.5u l=100u
xrd10 d9 vss vss rhigh w=0.5u l=100u

* v-to-i pair
* 4.5 ua tail, six times the fixed part: four triple-finger devices in series
xmvt1 vt ib vt1 vss sg13_hv_nmos w=6u l=2u ng=3 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmvt2 vt1 ib vt2 vss sg13_hv_nmos w=6u l=2u ng=3 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmvt3 vt2 ib vt3 vss sg13_hv_nmos w=6u l=2u ng=3 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmvt4 vt3 ib vss vss sg13_hv_nmos w=6u l=2u ng=3 as=1.8p ad=1.8p ps=12.6u pd=12.6u
* Two units against three: at o = vr the tail gives 1.8 ua of its 4.5 ua,
* so the preset of ib1 is 0.85x ib2, near the core's balance, without any
* matched reference voltage.
xmva1 pm o vt vss sg13_hv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmva2 pm o vt vss sg13_hv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmvb1 pbd vr vt vss sg13_hv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmvb2 pbd vr vt vss sg13_hv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmvb3 pbd vr vt vss sg13_hv_nmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* dummy diode, same drain voltage as the active side
xmvd pbd pbd vdd vdd sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* fixed part, 0.75 ua: the lower clamp of ib1 is 0.25x ib2
xmfx pm ib vss vss sg13_hv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* output mirror, 1:2
* vov 0.35 v at 6 ua
xmpd pm pm vdd vdd sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmpo3 ib1 pm vdd vdd sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmpo4 ib1 pm vdd vdd sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u

.ends agc_ota

.subckt osc_core a b vcmi atap ib1 ib2 ib3 en_h dis_l code0 code1 code2 code3 code4 code5 vdd vddl vss

* conveyors
xcc1 a x1 a vcmi ib1 vdd vss cccii
xcc2 a x2 b a ib2 vdd vss cccii
xcc3 b x3 vcmi a ib3 vdd vss cccii

* r and r3 10 kohm, r1 11 kohm: rppd, one interdigitated array
* r1 is 10% longer than r, so that ib1 balances above ib2 and the damping keeps
* its authority at code 0 with ib1 at its lower clamp
xr x2 vcmi vss rppd w=2u l=77u
xr1 x1 vcmi vss rppd w=2u l=84.7u
xr3 x3 vcmi vss rppd w=2u l=77u

* c1 at b, c2 at a
xc1 b code0 code1 code2 code3 code4 code5 dis_l vddl vss cap_array
xc2 a code0 code1 code2 code3 code4 code5 dis_l vddl vss cap_array

* enable inverter
xmep en_hb en_h vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmen en_hb en_h vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* vddl detector: det is high while vddl is below about 0.7 v
* the long pmos load sets the standby current and, against the input, the trip point
xmdp det vss vdd vdd sg13_hv_pmos w=0.5u l=100u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ about 0.4 ua
xmdn det vddl vss vss sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ trips near vgs 0.65 v against the load
xmbp detb det vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmbn detb det vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* hold a and b at vss while vddl is absent, so the off lv drains see no bias
xmha a det vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmhb b det vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* clamps while en_h is low and vddl is present
xmca1 a en_hb ca vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmca2 ca detb atap vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmcb1 b en_hb cb vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmcb2 cb detb vcmi vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

.ends osc_core

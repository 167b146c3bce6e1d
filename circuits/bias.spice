.subckt bias ibias en ib2 ib3 ibuf1 ibuf2 ivcm izcd iagc en_h en_hb dis_l vdd vddl vss

* input diode, always conducting
xmi1 ibias ibias vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 5 ua each, as the receivers
xmi2 ibias ibias vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* nmos to pmos turn
xmn1 nd ibias vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 5 ua
xmns pg en_h nd vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ opens the turn while disabled
xmpd pg pg vdd vdd sg13_hv_pmos w=2u l=4u m=5 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ unit 1 ua, vov 0.3 v
xmpu pg en_h vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ outputs off while disabled
cw_pg pg vss 50f $ wire load, gate line to every output

* outputs, 1 ua units
xmo1 ib2 pg vdd vdd sg13_hv_pmos w=2u l=4u m=6 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 6 ua
xmo2 ib3 pg vdd vdd sg13_hv_pmos w=2u l=4u m=6 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 6 ua
xmo3 ibuf1 pg vdd vdd sg13_hv_pmos w=2u l=4u m=5 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 5 ua
xmo4 ibuf2 pg vdd vdd sg13_hv_pmos w=2u l=4u m=5 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 5 ua
xmo5 ivcm pg vdd vdd sg13_hv_pmos w=2u l=4u m=5 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 5 ua
xmo6 izcd pg vdd vdd sg13_hv_pmos w=2u l=4u m=3 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 3 ua
xmo7 iagc pg vdd vdd sg13_hv_pmos w=2u l=4u m=6 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 6 ua

* disable in the vddl domain
xml1 dis_l en vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xml2 dis_l en vddl vddl sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
cw_dis dis_l vss 30f $ wire load, to the capacitor arrays

* vddl detector, high while vddl is absent
* the long pmos sets about 0.5 ua while vddl is up, so the trip point sits well below 1.08 v
xmd1 det vddl vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmd2 det vddl vdd vdd sg13_hv_pmos w=0.5u l=50u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* level shifter
* the pull-downs see only 1.08 v on their gates, so the cross-coupled pair is long and weak
xms1 sx en vss vss sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xms2 sy dis_l vss vss sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xms3 sy det vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ en_h low without vddl
xms4 sx sy vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xms5 sy sx vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* sx rides up with vdd and sy stays at vss while the supplies ramp, so the latch powers up disabled
xcs1 vdd sx cap_cmim w=6u l=6u $ 54 ff
xcs2 sy vss cap_cmim w=6u l=6u $ 54 ff

* output drivers
xmb1 en_hb sy vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmb2 en_hb sy vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb3 en_h en_hb vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb4 en_h en_hb vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
cw_en_h en_h vss 50f $ wire load, to every block
cw_en_hb en_hb vss 30f $ wire load
.ends

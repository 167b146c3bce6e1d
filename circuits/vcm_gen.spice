.subckt vcm_core vcm vcmi vcm_fb vcmi_fb atap ib en_h vdd vss

* enable
xmi1 enb en_h vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmi2 enb en_h vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* replica divider
* xmrp and xmrn stand for the conveyor's input stack (two copies, 3 ua each) and the
* matched sources xmst and xmsn for its m6 and m8. with equal resistors above and below
* they put ctr within 25 mv of the middle of the conveyor's y window at every corner.
* while running, 5 of the 6 ua come from the bias, so the replica's vsg follows the conveyor's
* rather than the supply. while disabled, xrtd and xrbd take over and hold about 5 ua.
xrt1 vdd rt1 vss rhigh w=1u l=103u $ 140 kohm
xrt2 rt1 rt2 vss rhigh w=1u l=103u
xrt3 rt2 rt3 vss rhigh w=1u l=103u
xrt4 rt3 rt vss rhigh w=1u l=103u $ 560 kohm in all, 1 ua
xmtd rtd en_h vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ on while disabled
xrtd rtd rt vss rhigh w=1u l=103u $ 140 kohm
xmst rt pb vdd vdd sg13_hv_pmos w=50u l=4u as=15p ad=15p ps=100.6u pd=100.6u $ 5 ua, long because its vsd differs from xmnr's
xmrp atap atap rt rt sg13_hv_pmos w=2.5u l=2u m=2 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ long, well at source
xrmu atap ctr vss rhigh w=1u l=9.8u $ 13.3 kohm, atap about 100 mv above the centre
xrmd ctr ng vss rhigh w=1u l=9.8u $ 13.3 kohm
xmrn ng ng nb vss sg13_hv_nmos w=40u l=1u m=2 as=12p ad=12p ps=80.6u pd=80.6u $ weak inversion, body at vss
xmsn nb nn vss vss sg13_hv_nmos w=52u l=8u as=15.6p ad=15.6p ps=104.6u pd=104.6u $ 5 ua, vdsat 0.12 v
xrb1 nb rb1 vss rhigh w=1u l=103u $ 140 kohm
xrb2 rb1 rb2 vss rhigh w=1u l=103u
xrb3 rb2 rb3 vss rhigh w=1u l=103u
xrb4 rb3 vss vss rhigh w=1u l=103u $ 560 kohm in all
xrbd nb rbd vss rhigh w=1u l=103u $ 140 kohm
xmbd rbd enb vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ on while disabled
cw_ctr ctr vss 10f $ wire load

* low-vov nmos rail for xmsn
xmnr nn pb vdd vdd sg13_hv_pmos w=50u l=4u as=15p ad=15p ps=100.6u pd=100.6u $ 5 ua
xmnd nn nn vss vss sg13_hv_nmos w=52u l=8u as=15.6p ad=15.6p ps=104.6u pd=104.6u $ vov 0.12 v at 5 ua
xmns nn enb vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ rail off while disabled

* hold the outputs at the centre while disabled
xmsa ctr enb vcm vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmsb ctr enb vcmi vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* bias
xmb0 ib ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ receiver diode, 5 ua
xmb1 pb ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb2 pb pb vdd vdd sg13_hv_pmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u $ unit, vov 0.19 v at 5 ua
xmbs pb en_h vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ mirrors off while disabled

* vcm amplifier
xat1 tail1 pb vdd vdd sg13_hv_pmos w=10u l=1u m=6 as=3p ad=3p ps=20.6u pd=20.6u $ 30 ua
xa1 na1 ctr tail1 tail1 sg13_hv_pmos w=40u l=0.5u as=12p ad=12p ps=80.6u pd=80.6u $ gm 0.25 ms at 15 ua
xa2 nb1 vcm_fb tail1 tail1 sg13_hv_pmos w=40u l=0.5u as=12p ad=12p ps=80.6u pd=80.6u
xa3 nb1 nb1 vss vss sg13_hv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u $ vov 0.15 v at 15 ua
xa4 na1 nb1 vss vss sg13_hv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xa5 vcm na1 vss vss sg13_hv_nmos w=44u l=0.5u as=13.2p ad=13.2p ps=88.6u pd=88.6u $ gm 1.5 ms at 110 ua
xa6 vcm pb vdd vdd sg13_hv_pmos w=10u l=1u m=22 as=3p ad=3p ps=20.6u pd=20.6u $ 110 ua
xas na1 enb vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ output device off while disabled
* both 10 pf loads return here, so the miller loop is slower than the output buffers'
xac nza vcm cap_cmim w=34.6u l=34.6u $ 1.8 pf, ugf about 13 mhz
xar na1 nza vss rppd w=1u l=30u $ 8 kohm, zero on the 20 pf output pole

* vcmi amplifier
xbt1 tail2 pb vdd vdd sg13_hv_pmos w=10u l=1u m=6 as=3p ad=3p ps=20.6u pd=20.6u $ 30 ua
xb1 na2 ctr tail2 tail2 sg13_hv_pmos w=40u l=0.5u as=12p ad=12p ps=80.6u pd=80.6u $ gm 0.25 ms at 15 ua
xb2 nb2 vcmi_fb tail2 tail2 sg13_hv_pmos w=40u l=0.5u as=12p ad=12p ps=80.6u pd=80.6u
xb3 nb2 nb2 vss vss sg13_hv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u $ vov 0.15 v at 15 ua
xb4 na2 nb2 vss vss sg13_hv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u
xb5 vcmi na2 vss vss sg13_hv_nmos w=36u l=0.5u as=10.8p ad=10.8p ps=72.6u pd=72.6u $ 90 ua
xb6 vcmi pb vdd vdd sg13_hv_pmos w=10u l=1u m=18 as=3p ad=3p ps=20.6u pd=20.6u $ 90 ua
xbs na2 enb vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ output device off while disabled
xbc nzb vcmi cap_cmim w=25.8u l=25.8u $ 1 pf, ugf about 22 mhz
xbr na2 nzb vss rppd w=1u l=5u $ 1.3 kohm, near 1/gm so the light load sees no zero

cw_vcm vcm vss 20f $ wire load
cw_vcmi vcmi vss 20f $ wire load
.ends

* the loops are closed here so that the stability bench can open them at vcm_fb and vcmi_fb
.subckt vcm_gen vcm vcmi atap ib en_h vdd vss
xcore vcm vcmi vcm vcmi atap ib en_h vdd vss vcm_core
.ends

.subckt buf_amp inp inn out ib vdd vss

* bias
xmb0 ib ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ receiver diode, 5 ua
xmb1 pb ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ copy of ib for the pmos diode
xmb2 pb pb vdd vdd sg13_hv_pmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u $ unit, vov 0.19 v at 5 ua

* tail, 6 units
xmt tail pb vdd vdd sg13_hv_pmos w=10u l=1u m=6 as=3p ad=3p ps=20.6u pd=20.6u $ 30 ua

* input pair
* wells tied to the tail to keep vsg free of body effect at the top of the input range
xm1 n1 inp tail tail sg13_hv_pmos w=40u l=0.5u as=12p ad=12p ps=80.6u pd=80.6u $ gm 0.25 ms at 15 ua
xm2 n2 inn tail tail sg13_hv_pmos w=40u l=0.5u as=12p ad=12p ps=80.6u pd=80.6u

* first stage load
xm3 n2 n2 vss vss sg13_hv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u $ vov 0.15 v at 15 ua
xm4 n1 n2 vss vss sg13_hv_nmos w=6u l=0.5u as=1.8p ad=1.8p ps=12.6u pd=12.6u

* output stage
* width ratio 44/6 against 110/15 ua keeps the systematic offset near zero
xm5 out n1 vss vss sg13_hv_nmos w=44u l=0.5u as=13.2p ad=13.2p ps=88.6u pd=88.6u $ gm 1.5 ms at 110 ua
xm6 out pb vdd vdd sg13_hv_pmos w=10u l=1u m=22 as=3p ad=3p ps=20.6u pd=20.6u $ 110 ua

* miller compensation
* rz puts the left-half-plane zero on the output pole of a 10 pf load
xcc nz out cap_cmim w=31u l=31u $ 1.45 pf, ugf about 18 mhz
xrz n1 nz vss rppd w=1u l=18u $ 4.7 kohm

* output off without bias
* without ib, n1 floats and xm5 would pull the output, and through the 10 kohm
* loads the vcm pin, towards vss while the ip is powered down
xms sn ib vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 1.2 ua copy of ib, three times the load
xml sn vss vdd vdd sg13_hv_pmos w=0.5u l=100u as=0.15p ad=0.15p ps=1.6u pd=1.6u $ weak load, about 0.4 ua
xmo n1 sn vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds xm5 off

cw_out out vss 20f $ wire load
cw_n1 n1 vss 5f $ wire load
.ends

* follower
* the amplifier is its own subcircuit so that the stability bench can open the loop at inn
.subckt buf in out ib vdd vss
xamp in out out ib vdd vss buf_amp
.ends

.subckt cccii y x zp zn ib vdd vss

* bias input and low-vov bias rails
xmib ib ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ receiver diode, 6 ua
xmb1 pb ib vss vss sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 3 ua, half of the diode
xmb2 pb pb vdd vdd sg13_hv_pmos w=20u l=2u as=6p ad=6p ps=40.6u pd=40.6u $ vov 0.14 v at 3 ua
xmb3 nb pb vdd vdd sg13_hv_pmos w=20u l=2u as=6p ad=6p ps=40.6u pd=40.6u $ copy for the nmos rail
xmb4 nb nb vss vss sg13_hv_nmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u $ vov 0.14 v at 3 ua

* translinear loop
xm1 vdd y s1 vss sg13_hv_nmos w=1.5u l=1u as=0.45p ad=0.45p ps=3.6u pd=3.6u $ narrow: runs at the vgs of m2, whose body effect is larger
xm3 vss y s3 s3 sg13_hv_pmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u $ half of m4 at half its current
xm2 dp s3 x vss sg13_hv_nmos w=5u l=1u as=1.5p ad=1.5p ps=10.6u pd=10.6u $ gm 80 us at 6 ua
xm4 dn s1 x x sg13_hv_pmos w=20u l=1u as=6p ad=6p ps=40.6u pd=40.6u $ gm 80 us at 6 ua
xm6 s3 pb vdd vdd sg13_hv_pmos w=20u l=2u as=6p ad=6p ps=40.6u pd=40.6u $ vdsat 0.14 v at 3 ua
xm8 s1 nb vss vss sg13_hv_nmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u $ vdsat 0.14 v at 3 ua

* m2 current to z+ (source) and z- (sink)
xm10 dp dp vdd vdd sg13_hv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u $ vov 0.22 v at 6 ua, short for the x-z pole
xm11 zp dp vdd vdd sg13_hv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xm12 cn dp vdd vdd sg13_hv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ half current to the z- copy
xm13 cn cn vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm14 zn cn vss vss sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ long for output resistance

* m4 current to z+ (sink) and z- (source)
xm15 dn dn vss vss sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ vov 0.22 v at 6 ua
xm16 zp dn vss vss sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ long for output resistance
xm17 cp dn vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ half current to the z- copy
xm18 cp cp vdd vdd sg13_hv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm19 zn cp vdd vdd sg13_hv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u

.ends cccii

.subckt cccii y x zp zn ib vdd vss

* bias input and low-vov bias rails
xmib ib ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ receiver diode
xmb1 pb ib vss vss sg13_hv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 0.75 ua, an eighth of the diode
xmb2 pb pb vdd vdd sg13_hv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u $ vov 0.14 v at 0.75 ua
xmb3 nb pb vdd vdd sg13_hv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u $ copy for the nmos rail
xmb4 nb nb vss vss sg13_hv_nmos w=1.25u l=2u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ vov 0.14 v at 0.75 ua

* translinear loop
xm1 vdd y s1 vss sg13_hv_nmos w=40u l=1u as=12p ad=12p ps=80.6u pd=80.6u $ weak inversion, vgs equal to the vsg of m4
xm3 vss y s3 s3 sg13_hv_pmos w=2.5u l=2u as=0.75p ad=0.75p ps=5.6u pd=5.6u $ long: vsg equal to the vgs of m2 with its body effect
xm2 dp s3 x vss sg13_hv_nmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u $ rb = 1/(gm2 + gm4) = 5 kohm at 7 ua
xm4 dn s1 x x sg13_hv_pmos w=30u l=1u as=9p ad=9p ps=60.6u pd=60.6u $ m2 and m4 set rb
xm6 s3 pb vdd vdd sg13_hv_pmos w=20u l=2u as=6p ad=6p ps=40.6u pd=40.6u $ vdsat 0.14 v at 3 ua, 4x the rail diode
xm8 s1 nb vss vss sg13_hv_nmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u $ vdsat 0.14 v at 3 ua, 4x the rail diode

* ac-coupled load on s3. it lowers the m3 follower gain to that of m1, whose
* body effect is larger, and so cancels most of the class-ab hd2 at x
xcf s3 sf cap_cmim w=36u l=36u $ 2 pf, 80 kohm at 1 mhz
xrf sf vss vss rhigh w=0.5u l=210u $ about 0.6 mohm against 1/gm3 of 75 kohm

* z outputs are kz = 1.32 times the loop current. the y-to-x gain is only about
* 0.85 (m1 and m2 body effect) and the load on s3 takes a further 5%, so the
* ratio restores i_z = v_y/(r + rb) for r = 10 kohm

* m2 current to z+ (source) and z- (sink)
xm10 dp dp vdd vdd sg13_hv_pmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ vov 0.2 v at 7 ua, short for the x-z pole
xm11 zp dp vdd vdd sg13_hv_pmos w=10.55u l=1u ng=5 as=3.17p ad=3.17p ps=21.7u pd=21.7u $ five fingers 5% wider than the four of m10: kz = 1.32
xm12 cn dp vdd vdd sg13_hv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ one finger: quarter current to the z- copy
xm13 cn cn vss vss sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ one finger of m15
xm14 zn cn vss vss sg13_hv_nmos w=5.275u l=2u ng=5 as=1.58p ad=1.58p ps=11.2u pd=11.2u $ kz = 1.32, long for output resistance

* m4 current to z+ (sink) and z- (source)
xm15 dn dn vss vss sg13_hv_nmos w=4u l=2u ng=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ vov 0.2 v at 7 ua
xm16 zp dn vss vss sg13_hv_nmos w=5.275u l=2u ng=5 as=1.58p ad=1.58p ps=11.2u pd=11.2u $ kz = 1.32, long for output resistance
xm17 cp dn vss vss sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ one finger: quarter current to the z- copy
xm18 cp cp vdd vdd sg13_hv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ one finger of m10
xm19 zn cp vdd vdd sg13_hv_pmos w=10.55u l=1u ng=5 as=3.17p ad=3.17p ps=21.7u pd=21.7u $ kz = 1.32

.ends cccii

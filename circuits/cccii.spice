.subckt cccii y x zp zn ib vdd vss

* bias input and low-vov bias rails
xmib ib ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ receiver diode
xmb1 pb ib vss vss sg13_hv_nmos w=1u l=8u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 0.75 ua, an eighth of the diode
xmb2 pb pb vdd vdd sg13_hv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u $ vov 0.14 v at 0.75 ua
xmb3 nb pb vdd vdd sg13_hv_pmos w=5u l=2u as=1.5p ad=1.5p ps=10.6u pd=10.6u $ copy for the nmos rail
xmb4 nb nb vss vss sg13_hv_nmos w=1.25u l=2u as=0.375p ad=0.375p ps=3.1u pd=3.1u $ vov 0.14 v at 0.75 ua

* translinear loop
* y sits on the sources of the diodes m1 and m3, so each loop pair is of one type
* with the same source voltage: m1 and m2 share their body effect, and x follows y
* with no n-to-p offset at any corner
xm1 g1 g1 y vss sg13_hv_nmos w=3.2u l=1u ng=2 as=0.96p ad=0.96p ps=7u pd=7u $ two fingers of m2
xm3 g3 g3 y y sg13_hv_pmos w=21.6u l=1u ng=2 as=6.48p ad=6.48p ps=43.8u pd=43.8u $ two fingers of m4
xm2 dp g1 x vss sg13_hv_nmos w=8u l=1u ng=5 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ 2.5 x m1: 7 ua, rb = 1/(gm2 + gm4) = 4.7 kohm
xm4 dn g3 x x sg13_hv_pmos w=54u l=1u ng=5 as=16.2p ad=16.2p ps=108.6u pd=108.6u $ 2.5 x m3, 1.8x the strength of m2 for the least hd2
xm6 g1 pb vdd vdd sg13_hv_pmos w=20u l=2u ng=4 as=6p ad=6p ps=40.6u pd=40.6u $ vdsat 0.14 v at 3 ua, 4x the rail diode
xm8 g3 nb vss vss sg13_hv_nmos w=5u l=2u ng=4 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ vdsat 0.14 v at 3 ua, 4x the rail diode

* x-to-z mirrors, kz = 1
* each copy is narrowed by 1-6% against its diode, because its drain sits 0.6-1.6 v
* further from the rail and channel-length modulation adds that much current

* m2 current to z+ (source) and z- (sink)
xm10 dp dp vdd vdd sg13_hv_pmos w=8u l=1u ng=4 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ short for the x-z pole
xm11 zp dp vdd vdd sg13_hv_pmos w=7.92u l=1u ng=4 as=2.376p ad=2.376p ps=16.44u pd=16.44u
xm12 cn dp vdd vdd sg13_hv_pmos w=1.955u l=1u as=0.5865p ad=0.5865p ps=4.51u pd=4.51u $ one finger: quarter current to the z- copy
xm13 cn cn vss vss sg13_hv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u $ one finger of m14
xm14 zn cn vss vss sg13_hv_nmos w=3.88u l=2u ng=4 as=1.164p ad=1.164p ps=8.36u pd=8.36u $ long for output resistance

* m4 current to z+ (sink) and z- (source)
xm15 dn dn vss vss sg13_hv_nmos w=4u l=2u ng=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm16 zp dn vss vss sg13_hv_nmos w=3.86u l=2u ng=4 as=1.158p ad=1.158p ps=8.32u pd=8.32u $ long for output resistance
xm17 cp dn vss vss sg13_hv_nmos w=0.925u l=2u as=0.2775p ad=0.2775p ps=2.45u pd=2.45u $ one finger: quarter current to the z- copy
xm18 cp cp vdd vdd sg13_hv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ one finger of m19
xm19 zn cp vdd vdd sg13_hv_pmos w=7.92u l=1u ng=4 as=2.376p ad=2.376p ps=16.44u pd=16.44u

.ends cccii

.subckt cap_array top code0 code1 code2 code3 code4 code5 dis_l vddl vss

* fixed part, set on the extracted core so that code 32 runs at 1 mhz at tt
* with the buffer inputs on a and b
xc0 top vss cap_cmim w=9.29u l=9.29u m=42
xc0t top vss cap_cmim w=6.8u l=6.8u $ fraction of a unit

* binary bits, 0.131 pf unit
xcb0 top bp0 cap_cmim w=9.29u l=9.29u m=1
xcb1 top bp1 cap_cmim w=9.29u l=9.29u m=2
xcb2 top bp2 cap_cmim w=9.29u l=9.29u m=4
xcb3 top bp3 cap_cmim w=9.29u l=9.29u m=8
xcb4 top bp4 cap_cmim w=9.29u l=9.29u m=16
xcb5 top bp5 cap_cmim w=9.29u l=9.29u m=32
xms0 bp0 g0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ width at the floor
xms1 bp1 g1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u $ width at the floor
xms2 bp2 g2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xms3 bp3 g3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms4 bp4 g4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u $ width with bit weight
xms5 bp5 g5 vss vss sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u $ ron 180 ohm at ss, against 4 pf

* gate of bit k is code_k or dis_l
xmnp0a nb0a code0 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnp0b g0b dis_l nb0a vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnn0a g0b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmnn0b g0b dis_l vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmip0 g0 g0b vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmin0 g0 g0b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

xmnp1a nb1a code1 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnp1b g1b dis_l nb1a vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnn1a g1b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmnn1b g1b dis_l vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmip1 g1 g1b vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmin1 g1 g1b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

xmnp2a nb2a code2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnp2b g2b dis_l nb2a vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnn2a g2b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmnn2b g2b dis_l vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmip2 g2 g2b vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmin2 g2 g2b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

xmnp3a nb3a code3 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnp3b g3b dis_l nb3a vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnn3a g3b code3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmnn3b g3b dis_l vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmip3 g3 g3b vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmin3 g3 g3b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

xmnp4a nb4a code4 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnp4b g4b dis_l nb4a vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnn4a g4b code4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmnn4b g4b dis_l vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmip4 g4 g4b vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmin4 g4 g4b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

xmnp5a nb5a code5 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnp5b g5b dis_l nb5a vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnn5a g5b code5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmnn5b g5b dis_l vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmip5 g5 g5b vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmin5 g5 g5b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

.ends cap_array

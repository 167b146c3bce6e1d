* three fingers of one pmos, the middle one drawn with drain and source the other way,
* a second device on the same gate with another width, and a capacitor
.subckt cell a b g vdd vss
X0 a g vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 vdd g a vdd sg13_hv_pmos ad=3p pd=8u as=1p ps=4u w=2u l=1u pre_layout=0
X2 a g vdd vdd sg13_hv_pmos ad=2p pd=6u as=3p ps=8u w=2u l=1u pre_layout=0
X3 b g vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=1u pre_layout=0
X4 a vss cap_cmim l=9.29u w=9.29u
C0 a vss 1.5f
.ends cell

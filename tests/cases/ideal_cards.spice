* test input for tests/test_schematics.py: a cell with kit devices, a wire load
* and ideal elements; lines 6, 7, 8, 9 and 11 must be found
.subckt idealcell a b vdd vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u
xc1 a vss cap_cmim w=5u l=5u
cl a vss 54f
rb b vss 10k
sw1 a b vdd vss swmod
xcn a vss nokit_cap c=1p
cw_a a vss 5f $ wire load
cx b vss 5f $ not a wire load's name
+ ic=0
.ends idealcell

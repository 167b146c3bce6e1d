.subckt peak_det v1 aref samp sampb pk pref vdd vss

* master phase, delayed
* The master turns on two inverter delays after samp falls, so the slave
* is open before the master starts tracking from the trough of v1.
xmi1n x1 samp vss vss sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmi1p x1 samp vdd vdd sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmi2n x2 x1 vss vss sg13_hv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmi2p x2 x1 vdd vdd sg13_hv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* v1 master
* ron about 10 kohm at 1.8 v, 2 ns with the master cap
xmm1n v1 x1 m1 vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* pmos as wide as the nmos: the channel charges roughly cancel near 1.8 v
xmm1p v1 x2 m1 vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 0.2 pf
xcm1 m1 vss cap_cmim w=11.5u l=11.5u

* v1 slave
xms1n m1 samp pk vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms1p m1 sampb pk vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* The slave equals the master: pk moves by Cm/(Cm + Cs) of the error each
* cycle, and a 1 pF slave would put that pole near 30 kHz, inside the loop.
xcs1 pk vss cap_cmim w=11.5u l=11.5u

* aref master
xmm2n aref x1 m2 vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmm2p aref x2 m2 vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcm2 m2 vss cap_cmim w=11.5u l=11.5u

* aref slave
xms2n m2 samp pref vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms2p m2 sampb pref vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcs2 pref vss cap_cmim w=11.5u l=11.5u

.ends peak_det

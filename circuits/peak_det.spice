.subckt peak_det v1 aref vcm samp run_h pk pn pref pcm vdd vss

* two-phase non-overlapping clock
* pa follows samp low (v2 below vcm), pb samp high. Each phase waits for the
* other's delayed copy, which falls only after that phase's p-gate has risen,
* so no master conducts together with its slave.
xmsi1n sb samp vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmsi1p sb samp vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

xmna1 pa samp vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmna2 pa pbd vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpa1 na1 samp vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpa2 pa pbd na1 vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmnb1 pb sb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmnb2 pb pad vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmpb1 nb1 sb vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmpb2 pb pad nb1 vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* delayed copies, long channels for a few ns of gap
xmda1n pai pa vss vss sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmda1p pai pa vdd vdd sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmda2n pad pai vss vss sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmda2p pad pai vdd vdd sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb1n pbi pb vss vss sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmdb1p pbi pb vdd vdd sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb2n pbd pbi vss vss sg13_hv_nmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmdb2p pbd pbi vdd vdd sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* switch drives
* While run_h is low every sampler conducts, so pk and pn sit at v1, pref at
* aref and pcm at vcm when the loop starts. ga_p and gb_p are nors of the
* phase and the stop, ga_n and gb_n their inverses.
xmri1n stop run_h vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmri1p stop run_h vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

xmgan1 ga_p pa vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmgan2 ga_p stop vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmgap1 nga pa vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmgap2 ga_p stop nga vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmgai1 ga_n ga_p vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmgai2 ga_n ga_p vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

xmgbn1 gb_p pb vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmgbn2 gb_p stop vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmgbp1 ngb pb vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmgbp2 gb_p stop ngb vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmgbi1 gb_n gb_p vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmgbi2 gb_n gb_p vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* v1 at its peak (v2 rising): master on pa, slave on pb
* ron about 10 kohm at 1.8 v, 2 ns with the master cap
xmkmn v1 ga_n mk vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* pmos as wide as the nmos: the channel charges roughly cancel near mid supply
xmkmp v1 ga_p mk vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 0.3 pf: the buffer takes the kick on the v1 pin within a few ns
xckm mk vss cap_cmim w=14.1u l=14.1u
xmksn mk gb_n pk vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmksp mk gb_p pk vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 0.1 pf slave, with about 50 ff of ota gate: pk takes 67% of a step each
* cycle. Without it the gate's own source would carry the held charge away.
xcks pk vss cap_cmim w=8u l=8u

* v1 at its trough (v2 falling): master on pb, slave on pa
xmnmn v1 gb_n mn vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnmp v1 gb_p mn vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcnm mn vss cap_cmim w=14.1u l=14.1u
xmnsn mn ga_n pn vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmnsp mn ga_p pn vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcns pn vss cap_cmim w=8u l=8u

* aref and vcm at v1's peak, as pk, so that vcm's ripple meets both alike
* While run_h is low the aref master takes vcm instead, so pref = pcm and
* pk = pn: the ota starts from zero error rather than from the full 400 mv.
xmrmn aref pa mr vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrmp aref pai mr vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrcn mr stop mc vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrcp mr run_h mc vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcrm mr vss cap_cmim w=14.1u l=14.1u
xmrsn mr gb_n pref vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrsp mr gb_p pref vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcrs pref vss cap_cmim w=8u l=8u

xmcmn vcm ga_n mc vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcmp vcm ga_p mc vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xccm mc vss cap_cmim w=14.1u l=14.1u
xmcsn mc gb_n pcm vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcsp mc gb_p pcm vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xccs pcm vss cap_cmim w=8u l=8u

cw_pa pad vss 5f $ wire load
cw_stop stop vss 20f $ wire load, to ten switch gates
cw_pb pbd vss 5f $ wire load
.ends peak_det

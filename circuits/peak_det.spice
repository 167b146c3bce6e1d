.subckt peak_det v1 aref vcm samp run_h pk pn pref pcm arm_h arm_hb vdd vss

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
xmrmn aref ga_n mr vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrmp aref ga_p mr vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcrm mr vss cap_cmim w=14.1u l=14.1u
xmrsn mr gb_n pref vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrsp mr gb_p pref vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 3 pf slave: pref takes 9% of a step each cycle, so a change of aref reaches
* the loop through an 11 us lag, which takes the overshoot of the loop's zero
* out of its response to the reference
xcrs pref vss cap_cmim w=44.7u l=44.7u
* Until arm_h rises pref is tied to aref directly: vcm still moves by a few
* hundred mV as the core is released, and the slow pref would lag it.
xmrbn aref arm_hb pref vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrbp aref arm_h pref vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

xmcmn vcm ga_n mc vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcmp vcm ga_p mc vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xccm mc vss cap_cmim w=14.1u l=14.1u
xmcsn mc gb_n pcm vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmcsp mc gb_p pcm vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xccs pcm vss cap_cmim w=8u l=8u

* arm: the ota leaves its preset once the release has passed
* While run_h is low pk and pn both sit at v1, which reads as no amplitude
* against pref - pcm of 200 mv, and in the first cycles after release the
* centre of v1 still moves, which (pk - pn) reads as amplitude. A chain of
* nor latches, each set by its phase once the one before is set and all
* cleared while run_h is low, raises arm_h at the fifth phase after release,
* about two cycles on. ga_p and gb_p are the inverted phases while running.
* q0 at the first pa
xmq0n1 q0 stop vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq0n2 q0 q0b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq0p1 nq0 stop vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq0p2 q0 q0b nq0 vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq0bn1 q0b pa vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq0bn2 q0b q0 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq0bp1 nq0b pa vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq0bp2 q0b q0 nq0b vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* q1 at the next pb
xms1n1 s1 gb_p vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xms1n2 s1 q0b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xms1p1 ns1 gb_p vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xms1p2 s1 q0b ns1 vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq1n1 q1 stop vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq1n2 q1 q1b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq1p1 nq1 stop vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq1p2 q1 q1b nq1 vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq1bn1 q1b s1 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq1bn2 q1b q1 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq1bp1 nq1b s1 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq1bp2 q1b q1 nq1b vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* q2 at the next pa
xms2n1 s2 ga_p vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xms2n2 s2 q1b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xms2p1 ns2 ga_p vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xms2p2 s2 q1b ns2 vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq2n1 q2 stop vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq2n2 q2 q2b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq2p1 nq2 stop vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq2p2 q2 q2b nq2 vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq2bn1 q2b s2 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq2bn2 q2b q2 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq2bp1 nq2b s2 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq2bp2 q2b q2 nq2b vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* q3 at the next pb
xms3n1 s3 gb_p vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xms3n2 s3 q2b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xms3p1 ns3 gb_p vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xms3p2 s3 q2b ns3 vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq3n1 q3 stop vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq3n2 q3 q3b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq3p1 nq3 stop vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq3p2 q3 q3b nq3 vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq3bn1 q3b s3 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq3bn2 q3b q3 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq3bp1 nq3b s3 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq3bp2 q3b q3 nq3b vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* arm_h at the next pa
xms4n1 s4 ga_p vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xms4n2 s4 q3b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xms4p1 ns4 ga_p vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xms4p2 s4 q3b ns4 vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq4n1 arm_h stop vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq4n2 arm_h q4b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq4p1 nq4 stop vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq4p2 arm_h q4b nq4 vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq4bn1 q4b s4 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq4bn2 q4b arm_h vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmq4bp1 nq4b s4 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq4bp2 q4b arm_h nq4b vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmain arm_hb arm_h vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmaip arm_hb arm_h vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

cw_pa pad vss 5f $ wire load
cw_stop stop vss 20f $ wire load
cw_pb pbd vss 5f $ wire load
.ends peak_det

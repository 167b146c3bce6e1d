.subckt zcd in ref clk_osc samp sampb run_h run_hb ib en_h vdd vddl vss

* bias
xmb ib ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* two copies of the 3 ua diode for each 6 ua tail
xmt1 tail ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmt2 tail ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmt3 tail2 ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmt4 tail2 ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* first preamplifier
* near weak inversion at 3 ua, gm about 60 us
xm1 da in tail vss sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm2 db ref tail vss sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* vov 0.7 v, gain about 6, pole near 90 mhz
xm3 da da vdd vdd sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm4 db db vdd vdd sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* hysteresis
* A 0.19 ua current steered by samp into the diode on the losing side holds
* the state: +-i_h/gm1, about +-3 mv at the input.
xmh1 vdd tp h1 vdd sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmh2 h1 tp h2 vdd sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmh3 h2 tp h3 vdd sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmh4 h3 tp hs vdd sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* The steering takes the delayed copies of samp: switched at samp's own edge,
* its gates kicked da and db while the output was still near the threshold,
* and at ff_3v6_85 samp fell back for 2 ns.
xmha da sd hs vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmhb db sdb hs vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* second preamplifier
xm21 ha db tail2 vss sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm22 hb da tail2 vss sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xm23 ha ha vdd vdd sg13_hv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm24 hb hb vdd vdd sg13_hv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* output stage
* twice the diode currents, 12 ua in all, to swing the output in under 10 ns
xm7 e hb vdd vdd sg13_hv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm8 out ha vdd vdd sg13_hv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm9 e e vss vss sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm10 out e vss vss sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* holds the output low while ib is off, so no inverter idles at mid supply
xm11 out en_hb_int vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* enable inverse
xmei1 en_hb_int en_h vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmei2 en_hb_int en_h vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* sample phases
xmi1n n1 out vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmi1p n1 out vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmi2n n2 n1 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmi2p n2 n1 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* drivers for the eight peak detector switches
xmi3n samp n1 vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmi3p samp n1 vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* sampb is also held low while en_h is low: both peak detector stages then
* conduct, and pk and pref are defined when the bias is off.
xmi4n sampb n2 vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmi5n sampb en_hb_int vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* series pair, twice the inverter width
xmi4p sampb n2 sbp vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmi5p sbp en_hb_int vdd vdd sg13_hv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* level shift to vddl
* The hv pull-downs take the vdd-domain gates and only ever see vddl on
* their drains, so no lv device sees more than vddl. The second pull-down
* takes n1, not sampb, because sampb is held low while en_h is low.
xmls1 l1 samp vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmls2 l2 n1 vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* weak against the hv pull-downs
xmlp1 l1 l2 vddl vddl sg13_lv_pmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmlp2 l2 l1 vddl vddl sg13_lv_pmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xmlon clk_osc l1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmlop clk_osc l1 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* equal load on l2
xmldn ldum l2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmldp ldum l2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* With its own drains alone ldum flipped within two time points at each fall of
* l2, and at 3.6 v in the cold (ff, and sf at vddl 1.08 v) the step across it
* failed to converge. The capacitor slows that flip to a few ns.
cldum ldum vss 54f

* edge delay
* long channels, about 10 ns a stage
xmd1n d1 samp vss vss sg13_hv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmd1p d1 samp vdd vdd sg13_hv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmd2n d2 d1 vss vss sg13_hv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmd2p d2 d1 vdd vdd sg13_hv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmd3n sdb d2 vss vss sg13_hv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmd3p sdb d2 vdd vdd sg13_hv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmd4n sd sdb vss vss sg13_hv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmd4p sd sdb vdd vdd sg13_hv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* missing-edge timer
* 0.75 ua charge current: four diode-sized devices in series, a quarter of ib
xmtn1 tp ib tn1 vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmtn2 tn1 ib tn2 vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmtn3 tn2 ib tn3 vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmtn4 tn3 ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmtp1 tp tp vdd vdd sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmtp2 t tp vdd vdd sg13_hv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* 1.2 pf, 3 us to the upper trigger threshold
xct t vss cap_cmim w=28u l=28u
* reset for a few ns after each samp edge
xmrr1 t samp rr vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmrr2 rr sdb vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmrf1 t sampb rf vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmrf2 rf sd vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmren t en_hb_int vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* While the pulse is on, a 1.5 ua sink outweighs the charge current and
* walks t down across the trigger's hysteresis, which sets the pulse width.
xmds t fire ds vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdi1 ds ib di1 vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmdi2 di1 ib vss vss sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* schmitt trigger
xms1n sn t vss vss sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms2n f0 t sn vss sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms3n vdd f0d sn vss sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xms1p sp t vdd vdd sg13_hv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xms2p f0 t sp vdd sg13_hv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xms3p vss f0d sp vdd sg13_hv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* The feedback pair sees f0 through 100 kohm and 54 ff, so the regenerative
* edge takes about 5 ns. Fed straight from f0, the edge on the slow ramp of t
* collapsed the simulator's time step, also with 54 ff on f0. The pulse lasts
* about 1.5 us, so the added delay does not matter.
xrf0 f0 f0d vss rppd w=0.5u l=192u
xcf0 f0d vss cap_cmim w=6u l=6u
* f0, fire and both latch nodes carry 54 ff, and fire has long channels, so
* every edge that follows t's slow ramp takes 3 to 25 ns and holds enough
* charge for the simulator's step control to see it. With about 5 ff there,
* fire and the start latch flipped inside one 1.2 ns step at the pulse's
* start, and the run stopped with the time step collapsed.
xcf0s f0 vss cap_cmim w=6u l=6u
xmfn fire f0 vss vss sg13_hv_nmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmfp fire f0 vdd vdd sg13_hv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcfire fire vss cap_cmim w=6u l=6u

* start latch
* Set by the first timer pulse after enable and cleared while disabled. Until
* it is set the core stays clamped, for about 3 us, while vcm, vcmi and the
* conveyor bias settle: releasing it together with vcm_gen kicked node A to
* the rail.
xml1p1 ls1 en_hb_int vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xml1p2 started stb ls1 vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xml1n1 started en_hb_int vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xml1n2 started stb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xml2p1 ls2 fire vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xml2p2 stb started ls2 vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xml2n1 stb fire vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xml2n2 stb started vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xcst started vss cap_cmim w=6u l=6u
xcstb stb vss cap_cmim w=6u l=6u

* run gating
xmg1n run_hb en_h gn vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmg2n gn f0 gn2 vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmg3n gn2 started vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmg1p run_hb en_h vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmg2p run_hb f0 vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmg3p run_hb started vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmrn run_h run_hb vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmrp run_h run_hb vdd vdd sg13_hv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u

.ends zcd

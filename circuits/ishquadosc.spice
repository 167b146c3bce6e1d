.subckt ishquadosc vdd vss vddl en ibias aref code0 code1 code2 code3 code4 code5 v1 v2 vcm clk_osc

* bias and enable
xbias ibias en ib2 ib3 ibuf1 ibuf2 ivcm izcd iagc en_h en_hb dis_l vdd vddl vss bias

* common mode
xvcm vcm vcmi atap ivcm en_h vdd vss vcm_gen

* oscillator
xosc a b vcmi atap ib1 ib2 ib3 run_h dis_l code0 code1 code2 code3 code4 code5 vdd vddl vss osc_core

* output buffers
xbuf1 a v1 ibuf1 vdd vss buf
xbuf2 b v2 ibuf2 vdd vss buf

* amplitude loop
xzcd v2 vcm clk_osc samp sampb run_h run_hb izcd en_h vdd vddl vss zcd
xpk v1 aref vcm samp run_h pk pn pref pcm arm_h arm_hb vdd vss peak_det
xagc pk pn pref pcm ib1 iagc arm_h arm_hb vdd vss agc_ota

* wire loads
cw_v1 v1 vss 30f $ wire load, buffer to pin
cw_v2 v2 vss 30f $ wire load, buffer to pin and zcd
cw_vcm vcm vss 50f $ wire load, vcm spine
cw_vcmi vcmi vss 40f $ wire load, core ground spine
cw_samp samp vss 10f $ wire load
.ends

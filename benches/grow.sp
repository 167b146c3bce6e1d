osc_core with its detector and agc_ota, released from a sine of about 20 mV
.param vcm={0.452*vdd}
.param code=32 kick=0.02

* supplies, bias currents from the bench
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
ven en_h 0 pwl(0 0 1u 0 1.001u {vdd})
venb en_hb 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vdis dis_l 0 pwl(0 {vddl} 1u {vddl} 1.001u 0)
ib2 vdd ib2 pwl(0 0 1u 0 1.001u 6u)
ib3 vdd ib3 pwl(0 0 1u 0 1.001u 6u)
ibuf1 vdd ibuf1 pwl(0 0 1u 0 1.001u 5u)
ibuf2 vdd ibuf2 pwl(0 0 1u 0 1.001u 5u)
izcd vdd izcd pwl(0 0 1u 0 1.001u 3u)
iagc vdd iagc pwl(0 0 1u 0 1.001u 6u)
* drain capacitance of the bias block's outputs
cib2 ib2 0 50f
cib3 ib3 0 50f
cibuf1 ibuf1 0 50f
cibuf2 ibuf2 0 50f
cizcd izcd 0 50f
ciagc iagc 0 50f

* common mode, the clamp's tap 20 mV above it, and the reference
vvcm vcms 0 {vcm}
rvcm vcms vcm 50
rvcmi vcms vcmi 50
vatap ataps 0 {vcm+kick}
ratap ataps atap 1k
varef arefs 0 {vcm+0.2}
raref arefs aref 1k

* code bits
vc0 code0 0 {vddl*(floor(code/1) - 2*floor(code/2))}
vc1 code1 0 {vddl*(floor(code/2) - 2*floor(code/4))}
vc2 code2 0 {vddl*(floor(code/4) - 2*floor(code/8))}
vc3 code3 0 {vddl*(floor(code/8) - 2*floor(code/16))}
vc4 code4 0 {vddl*(floor(code/16) - 2*floor(code/32))}
vc5 code5 0 {vddl*(floor(code/32) - 2*floor(code/64))}

xosc a b vcmi atap ib1 ib2 ib3 run_h dis_l code0 code1 code2 code3 code4 code5 vdd vddl 0 osc_core
xbuf1 a v1 ibuf1 vdd 0 buf
xbuf2 b v2 ibuf2 vdd 0 buf
xzcd v2 vcm clk_osc samp sampb run_h run_hb izcd en_h vdd vddl 0 zcd
xpk v1 aref vcm samp run_h pk pn pref pcm arm_h arm_hb vdd 0 peak_det
xagc pk pn pref pcm ib1 iagc arm_h arm_hb vdd 0 agc_ota

* loads
rl1 v1 vcm 10k
cl1 v1 vcm 10p
rl2 v2 vcm 10k
cl2 v2 vcm 10p
cclk clk_osc 0 5f

.control
save v(a) v(v1) v(run_h)
tran 2n 30u 0 5n
meas tran trel when v(run_h)=1.2 rise=1
let tr1 = trel + 1.5u
meas tran amax max v(a) from=$&trel to=$&tr1
meas tran amin min v(a) from=$&trel to=$&tr1
meas tran vend_max max v(v1) from=27u to=30u
meas tran vend_min min v(v1) from=27u to=30u
let released_mv = 1000*(amax - amin)/2
let v1_end_mv = 1000*(vend_max - vend_min)/2
let release_us = trel*1e6
echo "release_us = $&release_us"
echo "released_mv = $&released_mv"
echo "v1_end_mv = $&v1_end_mv"
rusage time
.endc
.end

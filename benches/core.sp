osc_core with its output buffers as loads, codes 32, 0 and 63
.param vcm={0.452*vdd}
.param code=32

* supplies, ib sources and buffers from their own rails so that vdd shows the core alone
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
vvddl vddl 0 {vddl}
vvib vib 0 {vdd}
ib2 vib ib2 6u
ib3 vib ib3 6u

* proportional amplitude loop in place of the peak detector and agc_ota. a and b
* are in quadrature with equal amplitude, so their vector length is the amplitude
* without ripple. 100 ua/v holds it within 30 mv of 200 mv at every corner and
* code; ib1 is clamped to 2-14 ua and rests at 7 ua while en_h is low.
bib1 vib ib1 i = v(en_h) < 1 ? 7u : max(2u, min(14u, 7u + 100u*(0.2 - sqrt((v(a)-v(vcmi))*(v(a)-v(vcmi)) + (v(b)-v(vcmi))*(v(b)-v(vcmi))))))

* ideal common mode and clamp tap
vvcmi vcmi 0 {vcm}
vatap atap 0 {vcm+0.1}

* enable at 1 us
ven en_h 0 pwl(0 0 1u 0 1.001u {vdd})
vdis dis_l 0 pwl(0 {vddl} 1u {vddl} 1.001u 0)

* code bits
vc0 code0 0 {vddl*(floor(code/1) - 2*floor(code/2))}
vc1 code1 0 {vddl*(floor(code/2) - 2*floor(code/4))}
vc2 code2 0 {vddl*(floor(code/4) - 2*floor(code/8))}
vc3 code3 0 {vddl*(floor(code/8) - 2*floor(code/16))}
vc4 code4 0 {vddl*(floor(code/16) - 2*floor(code/32))}
vc5 code5 0 {vddl*(floor(code/32) - 2*floor(code/64))}

xcore a b vcmi atap ib1 ib2 ib3 en_h dis_l code0 code1 code2 code3 code4 code5 vdd vddl 0 osc_core

* output buffers with the read-out load returned to the common mode
iba vib iba 5u
ibb vib ibb 5u
xbufa a v1 iba vddb 0 buf
xbufb b v2 ibb vddb 0 buf
rl1 v1 vcmi 10k
cl1 v1 vcmi 10p
rl2 v2 vcmi 10k
cl2 v2 vcmi 10p
cw1 v1 0 30f $ wire load
cw2 v2 0 30f $ wire load

.control
save v(a) v(b) v(vcmi) i(vvdd) i(vvddl) i(vvib)
tran 5n 40u 0 5n
let t0 = 35u

* crossing levels, then averages over whole cycles
meas tran va_est avg v(a) from=$&t0 to=40u
meas tran vb_est avg v(b) from=$&t0 to=40u
meas tran ta1 when v(a)=$&va_est rise=1 from=$&t0
meas tran ta4 when v(a)=$&va_est rise=4 from=$&t0
meas tran tb1 when v(b)=$&vb_est rise=1 from=$&t0
meas tran tb4 when v(b)=$&vb_est rise=4 from=$&t0
meas tran va_avg avg v(a) from=$&ta1 to=$&ta4
meas tran vb_avg avg v(b) from=$&tb1 to=$&tb4
meas tran ta1 when v(a)=$&va_avg rise=1 from=$&t0
meas tran ta4 when v(a)=$&va_avg rise=4 from=$&t0
meas tran tb1 when v(b)=$&vb_avg rise=1 from=$&ta1

meas tran va_max max v(a) from=$&t0 to=40u
meas tran va_min min v(a) from=$&t0 to=40u
meas tran vb_max max v(b) from=$&t0 to=40u
meas tran vb_min min v(b) from=$&t0 to=40u
meas tran idd avg i(vvdd) from=$&t0 to=40u
* supply current while en_h is low, clamps on
meas tran iddq avg i(vvdd) from=0.5u to=0.9u
meas tran iddl avg i(vvddl) from=$&t0 to=40u
meas tran iib avg i(vvib) from=$&t0 to=40u
let period = (ta4 - ta1)/3
let f_mhz = 1e-6/period
let phase_deg = 360*(tb1 - ta1)/period
let v1_amp_mv = 1000*(va_max - va_min)/2
let v2_amp_mv = 1000*(vb_max - vb_min)/2
let core_ua = -1e6*idd
let vddl_ua = -1e6*iddl
let core_clamped_ua = -1e6*iddq
let ib1_ua = -1e6*iib - 22
let vcmi_v = v(vcmi)[0]
let v1_dc_mv = 1000*(va_avg - vcmi_v)
let v2_dc_mv = 1000*(vb_avg - vcmi_v)
echo "f_mhz = $&f_mhz"
echo "phase_deg = $&phase_deg"
echo "v1_amp_mv = $&v1_amp_mv"
echo "v2_amp_mv = $&v2_amp_mv"
echo "core_ua = $&core_ua"
echo "vddl_ua = $&vddl_ua"
echo "core_clamped_ua = $&core_clamped_ua"
echo "v1_dc_mv = $&v1_dc_mv"
echo "v2_dc_mv = $&v2_dc_mv"
echo "ib1_ua = $&ib1_ua"

* frequency at the ends of the code range
set vlevel = $&vcmi_v
alterparam code=0
reset
tran 5n 20u 0 5n
meas tran tc1 when v(a)=$vlevel rise=1 from=10u
meas tran tc4 when v(a)=$vlevel rise=4 from=10u
let f_code0_mhz = 3e-6/(tc4 - tc1)
echo "f_code0_mhz = $&f_code0_mhz"
alterparam code=63
reset
tran 5n 20u 0 5n
meas tran tc1 when v(a)=$vlevel rise=1 from=10u
meas tran tc4 when v(a)=$vlevel rise=4 from=10u
let f_code63_mhz = 3e-6/(tc4 - tc1)
echo "f_code63_mhz = $&f_code63_mhz"
.endc
.end

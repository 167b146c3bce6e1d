osc_core at code 32 with bench sources
.param vcm={0.452*vdd}

* supplies, ib sources from their own rail so that vdd shows the core alone
* ib1 sits below ib2 because the excess phase of the x-z mirrors already undamps the loop
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvib vib 0 {vdd}
ib1 vib ib1 5.6u
ib2 vib ib2 6u
ib3 vib ib3 6u

* ideal common mode and clamp tap
vvcmi vcmi 0 {vcm}
vatap atap 0 {vcm+0.1}

* enable at 1 us
ven en_h 0 pwl(0 0 1u 0 1.001u {vdd})
vdis dis_l 0 pwl(0 {vddl} 1u {vddl} 1.001u 0)

* code 32
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 {vddl}

xcore a b vcmi atap ib1 ib2 ib3 en_h dis_l code0 code1 code2 code3 code4 code5 vdd vddl 0 osc_core

* buffer inputs
cla a 0 1p
clb b 0 1p

.control
save v(a) v(b) v(vcmi) i(vvdd) i(vvddl)
tran 5n 40u 0 5n
let t0 = 35u
meas tran va_avg avg v(a) from=$&t0 to=40u
meas tran vb_avg avg v(b) from=$&t0 to=40u
meas tran va_max max v(a) from=$&t0 to=40u
meas tran va_min min v(a) from=$&t0 to=40u
meas tran vb_max max v(b) from=$&t0 to=40u
meas tran vb_min min v(b) from=$&t0 to=40u
meas tran ta1 when v(a)=$&va_avg rise=1 from=$&t0
meas tran ta4 when v(a)=$&va_avg rise=4 from=$&t0
meas tran tb1 when v(b)=$&vb_avg rise=1 from=$&ta1
meas tran idd avg i(vvdd) from=$&t0 to=40u
* supply current while en_h is low, clamps on
meas tran iddq avg i(vvdd) from=0.5u to=0.9u
meas tran iddl avg i(vvddl) from=$&t0 to=40u
let period = (ta4 - ta1)/3
let f_mhz = 1e-6/period
let phase_deg = 360*(tb1 - ta1)/period
let v1_amp_mv = 1000*(va_max - va_min)/2
let v2_amp_mv = 1000*(vb_max - vb_min)/2
let core_ua = -1e6*idd
let vddl_ua = -1e6*iddl
let core_clamped_ua = -1e6*iddq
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
.endc
.end

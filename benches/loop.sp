amplitude loop blocks: zcd, peak_det and agc_ota against ideal quadrature sources

.param vcm=1.55 amp=0.2 amplow=0.02 amphigh=0.4
.param ton=2u tsine=8u tstop1=20u tstart1=30u tlow=45u thigh=60u

* supplies, one source a block for its current
vdd vdd 0 {vdd}
vddz vdd vddz 0
vddp vdd vddp 0
vdda vdd vdda 0
vddl vddl 0 {vddl}

* enable and bias currents, on together
ven ens 0 pwl(0 0 {ton} 0 {ton+1n} {vdd})
ren ens en_h 1k
* enable net from the bias block
cen en_h 0 20f
izcd 0 zib pwl(0 0 {ton} 0 {ton+1n} 3u)
iagc 0 aib pwl(0 0 {ton} 0 {ton+1n} 6u)

* quadrature sources
* The sine starts once the comparator's start latch has released run_h. The
* envelope stops for the timeout case, then drops and rises to drive ib1
* into both clamps.
vamp aenv 0 pwl(0 0 {tsine} 0 {tsine+10n} {amp} {tstop1} {amp} {tstop1+10n} 0 {tstart1} 0 {tstart1+10n} {amp}
+ {tlow} {amp} {tlow+10n} {amplow} {thigh} {amplow} {thigh+10n} {amphigh})
b1 v1s 0 v = {vcm} + v(aenv)*cos(2*pi*1e6*time)
b2 v2s 0 v = {vcm} + v(aenv)*sin(2*pi*1e6*time)
r1 v1s v1 50
r2 v2s v2 50
vvcm vcms 0 {vcm}
rvcm vcms vcm 50
varef arefs 0 {vcm+0.2}
raref arefs aref 1k

* blocks
xzcd v2 vcm clk_osc samp sampb run_h run_hb zib en_h vddz vddl 0 zcd
xpk v1 aref vcm samp run_h pk pn pref pcm arm_h arm_hb vddp 0 peak_det
xagc pk pn pref pcm ib1 aib arm_h arm_hb vdda 0 agc_ota

* loads
* oscillator core clamps on run_h and run_hb
crun run_h 0 50f
crunb run_hb 0 50f
xlon clkl clk_osc 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xlop clkl clk_osc vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
vib1 ib1 ib1d 0
xdio ib1d ib1d 0 0 sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

.control
save v(vdd) v(vddl) v(vcms) v(v1) v(v2) v(vcm) v(aref) v(samp) v(sampb) v(clk_osc) v(run_h) v(pk) v(pref) i(vib1) i(vddz) i(vddp) i(vdda) v(en_h) v(xzcd.t) v(xagc.o) v(xagc.ci) v(xagc.vr)
tran 2n 80u 0 2n
meas tran vddv find v(vdd) at=1u
meas tran vddlv find v(vddl) at=1u
meas tran vcmv find v(vcms) at=1u
let amp = 0.2
let half = vddv/2
let halfl = vddlv/2
let ib1 = i(vib1)

* zcd delay, 10th edges
meas tran tin_r when v(v2)=$&vcmv rise=5 from=10u
meas tran tout_r when v(samp)=half rise=1 from=tin_r
meas tran tin_f when v(v2)=$&vcmv fall=5 from=10u
meas tran tout_f when v(samp)=half fall=1 from=tin_f
meas tran tck_r when v(clk_osc)=halfl rise=1 from=tin_r
let zcd_delay_rise_ns = (tout_r - tin_r)*1e9
let zcd_delay_fall_ns = (tout_f - tin_f)*1e9
let clk_delay_rise_ns = (tck_r - tin_r)*1e9
echo "zcd_delay_rise_ns = $&zcd_delay_rise_ns"
echo "zcd_delay_fall_ns = $&zcd_delay_fall_ns"
echo "clk_delay_rise_ns = $&clk_delay_rise_ns"

* peak detector
meas tran pk_avg avg v(pk) from=16u to=19u
meas tran pk_max max v(pk) from=16u to=19u
meas tran pk_min min v(pk) from=16u to=19u
meas tran pref_avg avg v(pref) from=16u to=19u
let pk_err_mv = (pk_avg - vcmv - amp)*1e3
let pk_ripple_mv = (pk_max - pk_min)*1e3
let pref_err_mv = (pref_avg - vcmv - 0.2)*1e3
let pk_pref_mv = (pk_avg - pref_avg)*1e3
let pkdiff = v(pk) - v(pref)
meas tran pd_max max pkdiff from=16u to=19u
meas tran pd_min min pkdiff from=16u to=19u
let pk_pref_ripple_mv = (pd_max - pd_min)*1e3
echo "pk_err_mv = $&pk_err_mv"
echo "pk_ripple_mv = $&pk_ripple_mv"
echo "pref_err_mv = $&pref_err_mv"
echo "pk_pref_mv = $&pk_pref_mv"
echo "pk_pref_ripple_mv = $&pk_pref_ripple_mv"

* ib1
meas tran ib1p find ib1 at=2.3u
meas tran ib1e find ib1 at=20u
let ib1_preset_ua = ib1p*1e6
let ib1_settled_ua = ib1e*1e6
echo "ib1_preset_ua = $&ib1_preset_ua"
echo "ib1_at_20us_ua = $&ib1_settled_ua"
meas tran ib1hi find ib1 at=59.9u
meas tran ib1lo find ib1 at=79.9u
let ib1_max_ua = ib1hi*1e6
let ib1_min_ua = ib1lo*1e6
echo "ib1_max_ua = $&ib1_max_ua"
echo "ib1_min_ua = $&ib1_min_ua"

* supply currents
meas tran izav avg i(vddz) from=10u to=19u
meas tran ipav avg i(vddp) from=10u to=19u
meas tran iaav avg i(vdda) from=10u to=19u
meas tran izoff avg i(vddz) from=0.5u to=1.5u
meas tran iaoff avg i(vdda) from=0.5u to=1.5u
let idd_zcd_ua = izav*1e6
let idd_peak_det_ua = ipav*1e6
let idd_agc_ua = iaav*1e6
let idd_zcd_off_ua = izoff*1e6
let idd_agc_off_ua = iaoff*1e6
echo "idd_zcd_ua = $&idd_zcd_ua"
echo "idd_peak_det_ua = $&idd_peak_det_ua"
echo "idd_agc_ua = $&idd_agc_ua"
echo "idd_zcd_off_ua = $&idd_zcd_off_ua"
echo "idd_agc_off_ua = $&idd_agc_off_ua"

* timeout and restart
meas tran tlast when v(samp)=half cross=last from=2u to=21u
let tpulse = -1
meas tran tpulse when v(run_h)=half fall=1 from=3u
let restart_us = (tpulse - tlast)*1e6
echo "restart_us = $&restart_us"
let low = v(run_h) lt half
let npts = length(low)
let nm1 = npts - 1
let nm2 = npts - 2
let step = low[1,$&nm1] - low[0,$&nm2]
let tstep = time[1,$&nm1]
let falls = step gt 0.5
let fin = falls * (tstep gt 3u) * (tstep lt 31u)
let fafter = falls * (tstep gt 31u)
let count = mean(fin)*length(fin)
let after = mean(fafter)*length(fafter)
echo "restart_count = $&count"
echo "restart_count_after_resume = $&after"
let tr = -1
meas tran tr when v(run_h)=half rise=1 from=tpulse
let restart_width_us = (tr - tpulse)*1e6
echo "restart_width_us = $&restart_width_us"
let tp05 = tpulse + 0.5u
meas tran ib1r find ib1 at=$&tp05
let ib1_restart_ua = ib1r*1e6
echo "ib1_in_restart_ua = $&ib1_restart_ua"
.endc
.end

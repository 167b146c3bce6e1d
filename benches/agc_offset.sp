amplitude sensing and agc_ota: offset of the amplitude loop, mismatch
.param vcm={0.452*vdd}

* supplies and bias
vdd vdd 0 pwl(0 0 0.3u {vdd})
vddl vddl 0 pwl(0 0 0.3u {vddl})
ven ens 0 pwl(0 0 1u 0 1.001u {vdd})
ren ens en_h 1k
cen en_h 0 50f
izcd 0 zib pwl(0 0 1u 0 1.001u 3u)
iagc 0 aib pwl(0 0 1u 0 1.001u 6u)

* quadrature sources whose amplitude follows ib1
* The bench closes the loop in place of the core: 100 mV of amplitude for each
* uA of ib1 away from 7 uA, through a 0.5 us lag. The ota's integrator then
* sets the amplitude at which its input error is zero, 200 mV plus the loop's
* own offset. The sine starts at 6 us, after the start latch has fired.
vsense ib1 ib1d 0
xdio ib1d ib1d 0 0 sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
bamp ampi 0 v = time < 6u ? 0 : max(0.02, min(0.4, 0.2 + 1e5*(i(vsense) - 7u)))
ramp ampi amp 50k
camp amp 0 10p
b1 v1s 0 v = {vcm} + v(amp)*cos(2*pi*1e6*time)
b2 v2s 0 v = {vcm} + v(amp)*sin(2*pi*1e6*time)
r1 v1s v1 50
r2 v2s v2 50
c1 v1 0 10p
c2 v2 0 10p
vvcm vcms 0 pwl(0 0 0.3u {vcm})
rvcm vcms vcm 50
varef arefs vcms 0.2
raref arefs aref 1k

* blocks
xzcd v2 vcm clk_osc samp sampb run_h run_hb zib en_h vdd vddl 0 zcd
xpk v1 aref vcm samp run_h pk pn pref pcm vdd 0 peak_det
xagc pk pn pref pcm ib1 aib run_h run_hb vdd 0 agc_ota
crun run_h 0 50f
crunb run_hb 0 50f
cclk clk_osc 0 5f

.control
save v(xzcd.da) v(xzcd.db) v(xzcd.out) v(xpk.pa) v(xpk.pb) v(xpk.pad) v(xpk.pbd) v(xpk.stop) v(xpk.sb) v(run_h) v(pk) v(pn) v(pref) v(pcm) v(vcm) v(v1) v(v2) v(samp) v(amp) v(xpk.ga_n) v(xpk.ga_p) v(xpk.gb_n) v(xpk.gb_p) v(vdd) i(vsense)
set wr_singlescale
set wr_vecnames
tran 2n 60u 0 2n uic
meas tran amp_end avg v(amp) from=55u to=60u
meas tran amp_mid avg v(amp) from=45u to=50u
meas tran ib1_end avg i(vsense) from=55u to=60u
let offset_mv = 1000*(amp_end - 0.2)
let drift_mv = 1000*(amp_end - amp_mid)
let ib1_ua = 1e6*ib1_end
echo "offset_mv = $&offset_mv"
echo "drift_mv = $&drift_mv"
echo "ib1_ua = $&ib1_ua"
meas tran pkav avg v(pk) from=55u to=60u
meas tran pnav avg v(pn) from=55u to=60u
meas tran prefav avg v(pref) from=55u to=60u
meas tran pcmav avg v(pcm) from=55u to=60u
meas tran vcmav avg v(vcm) from=55u to=60u
let dk = 1000*(pkav - vcmav - amp_end)
let dn = 1000*(pnav - vcmav + amp_end)
let dr = 1000*(prefav - vcmav - 0.2)
let dc = 1000*(pcmav - vcmav)
echo "pk_err_mv = $&dk"
echo "pn_err_mv = $&dn"
echo "pref_err_mv = $&dr"
echo "pcm_err_mv = $&dc"
wrdata ao.dat v(v2) v(vcm) v(v1) v(xzcd.da) v(xzcd.db) v(xzcd.out) v(pk) v(samp) v(xpk.pa) v(xpk.pb) v(xpk.pad) v(xpk.pbd) v(xpk.stop) v(xpk.sb) v(xpk.ga_n) v(xpk.ga_p) v(xpk.gb_n) v(xpk.gb_p) v(run_h)

* non-overlap of the sampling phases
* A phase conducts while its nmos gate is above 0.4 v or its pmos gate is more
* than 0.4 v below vdd; 0.4 v lies below every corner's threshold.
let vtop = v(vdd) - 0.4
let ona = (v(xpk.ga_n) gt 0.4) + (v(xpk.ga_p) lt vtop)
let onb = (v(xpk.gb_n) gt 0.4) + (v(xpk.gb_p) lt vtop)
let both = (ona gt 0)*(onb gt 0)*(time gt 10u)
let overlap_pts = vecmax(both)
echo "pd_overlap = $&overlap_pts"
.endc
.end

amplitude sensing and agc_ota: offset of the amplitude loop, and the sampling phases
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
* The bench closes the loop in place of the core, whose envelope integrates the
* damping: the amplitude moves at 20 mV/us for each uA of ib1 away from 7 uA,
* near the core's rate at ff_3v6_85, so that the loop's zero lies well below
* its crossover and the bench settles at every corner. The ota's integrator
* then sets the amplitude at
* which its input error is zero, 200 mV plus the loop's own offset. The sine
* starts at 200 mV at 6 us, after the start latch has fired, so that the
* loop settles from its preset alone.
vsense ib1 ib1d 0
xdio ib1d ib1d 0 0 sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
bgrow 0 amp i = time < 6u ? 0 : 2e-2*(i(vsense) - 7u)*(v(amp) < 0.4 ? 1 : 0)*(v(amp) > 0.02 ? 1 : 0)
camp amp 0 1p ic=0.2
b1 v1s 0 v = {vcm} + (time < 6u ? 0 : v(amp))*cos(2*pi*1e6*time)
b2 v2s 0 v = {vcm} + (time < 6u ? 0 : v(amp))*sin(2*pi*1e6*time)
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
xpk v1 aref vcm samp run_h pk pn pref pcm arm_h arm_hb vdd 0 peak_det
xagc pk pn pref pcm ib1 aib arm_h arm_hb vdd 0 agc_ota
crun run_h 0 50f
crunb run_hb 0 50f
cclk clk_osc 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(amp) v(vdd) v(xpk.ga_n) v(xpk.ga_p) v(xpk.gb_n) v(xpk.gb_p)
tran 2n 65u 0 2n uic
rusage time
wrdata agc_offset.dat v(amp) v(vdd) v(xpk.ga_n) v(xpk.ga_p) v(xpk.gb_n) v(xpk.gb_p)
.endc
.end

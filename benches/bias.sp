bias start-up from a supply ramp, then enable
vsup vsupply 0 pwl(0 0 5u {vdd})
rsup vsupply vdd 1
vsupl vsupplyl 0 pwl(0 0 5u {vddl})
rsupl vsupplyl vddl 1

* bench current with its shunt
iref 0 ibias 10u
rref ibias 0 10meg

* enable through 1 kohm, 1 ns edge
ven ensrc 0 pwl(0 0 10u 0 10.001u {vddl})
ren ensrc en 1k

xbias ibias en ib2 ib3 ibuf1 ibuf2 ivcm izcd iagc en_h en_hb dis_l vdd vddl 0 bias

* receivers
va1 ib2 r1 0
xr1 r1 r1 0 0 sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
va2 ib3 r2 0
xr2 r2 r2 0 0 sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
va3 ibuf1 r3 0
xr3 r3 r3 0 0 sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
va4 ibuf2 r4 0
xr4 r4 r4 0 0 sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
va5 ivcm r5 0
xr5 r5 r5 0 0 sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
va6 izcd r6 0
xr6 r6 r6 0 0 sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
va7 iagc r7 0

* amplitude loop output stage, held at its preset: every input on one level
vpk pk 0 1.7
vagcs vdd vdda 0
xagc pk pk pk pk ib1 r7 en_h en_hb vdda 0 agc_ota
va8 ib1 r8 0
xr8 r8 r8 0 0 sg13_hv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* enable loads
cl_en_h en_h 0 100f
cl_en_hb en_hb 0 50f
cl_dis dis_l 0 200f

.control
save en en_h en_hb dis_l vsup#branch vsupl#branch va1#branch va2#branch va3#branch va4#branch va5#branch va6#branch va7#branch va8#branch vagcs#branch
tran 5n 20u 0 20n
let i1 = va1#branch
let i2 = va2#branch
let i7 = va7#branch
let i8 = va8#branch
let iout = va1#branch + va2#branch + va3#branch + va4#branch + va5#branch + va6#branch + va7#branch
let iown = -vsup#branch - iout - vsupl#branch - vagcs#branch
meas tran f1 find i1 at=19.9u
meas tran f2 find i2 at=19.9u
meas tran f7 find i7 at=19.9u
meas tran f8 find i8 at=19.9u
let e1 = abs(i1 - f1)/f1
let e2 = abs(i2 - f2)/f2
let e7 = abs(i7 - f7)/f7
let e8 = abs(i8 - f8)/f8
meas tran t1 when e1=0.1 cross=last
meas tran t2 when e2=0.1 cross=last
meas tran t7 when e7=0.1 cross=last
meas tran t8 when e8=0.1 cross=last
meas tran own_on find iown at=19.9u
meas tran own_off find iown at=9u
meas tran ioff find i1 at=9u
meas tran enh_max max v(en_h) from=0 to=9.9u
meas tran ipre max i1 from=0 to=9.9u
meas tran enh_off find v(en_h) at=9u
meas tran enh_on find v(en_h) at=19.9u
meas tran disl_off find v(dis_l) at=9u
let tl = t1
if t2 > tl
  let tl = t2
end
if t7 > tl
  let tl = t7
end
if t8 > tl
  let tl = t8
end
let start = (tl - 10u)*1e6
let ib2_ua = f1*1e6
let ib3_ua = f2*1e6
let iagc_ua = f7*1e6
let own_ua = own_on*1e6
let own_off_ua = own_off*1e6
let ib2_off_ua = ioff*1e6
echo "start_us = $&start"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "iagc_ua = $&iagc_ua"
let ib1_ua = f8*1e6
echo "ib1_preset_ua = $&ib1_ua"
echo "bias_own_ua = $&own_ua"
echo "bias_own_off_ua = $&own_off_ua"
echo "ib2_off_ua = $&ib2_off_ua"
echo "en_h_off_v = $&enh_off"
let ipre_ua = ipre*1e6
echo "en_h_ramp_max_v = $&enh_max"
echo "ib2_ramp_max_ua = $&ipre_ua"
echo "en_h_on_v = $&enh_on"
echo "dis_l_off_v = $&disl_off"
.endc
.end

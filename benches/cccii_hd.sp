cccii x-to-z harmonic distortion at the oscillator swing
.include ../circuits/cccii.spice
.param vcm={0.452*vdd}
vdd vdd 0 {vdd}
ib vdd ib 6u
vy y 0 sin({vcm} 0.2 1meg)
vcm vcmi 0 {vcm}
xcc y x zp zn ib vdd 0 cccii
xr x vcmi 0 rppd w=2u l=77u
vzp zp vcmi 0
vzn zn vcmi 0

.control
save i(vzp) i(vzn) v(x) v(y) v(vcmi)
* skip 2 us of start
tran 1n 5.999u 2u 1n
linearize i(vzp) i(vzn) v(x) v(y) v(vcmi)
let w = 2*pi*1meg
let tt = time
let izp = i(vzp)
let izn = i(vzn)
let vxy = v(x) - v(y)
* x current as its drop on r
let ix = v(x) - v(vcmi)

* fourier sums over four whole cycles
let c1p = mean(izp*cos(w*tt))
let s1p = mean(izp*sin(w*tt))
let c2p = mean(izp*cos(2*w*tt))
let s2p = mean(izp*sin(2*w*tt))
let c3p = mean(izp*cos(3*w*tt))
let s3p = mean(izp*sin(3*w*tt))
let c1n = mean(izn*cos(w*tt))
let s1n = mean(izn*sin(w*tt))
let c2n = mean(izn*cos(2*w*tt))
let s2n = mean(izn*sin(2*w*tt))
let c3n = mean(izn*cos(3*w*tt))
let s3n = mean(izn*sin(3*w*tt))
let c1x = mean(ix*cos(w*tt))
let s1x = mean(ix*sin(w*tt))
let c2x = mean(ix*cos(2*w*tt))
let s2x = mean(ix*sin(2*w*tt))
let c3x = mean(ix*cos(3*w*tt))
let s3x = mean(ix*sin(3*w*tt))
let h1p = sqrt(c1p^2 + s1p^2)
let h1n = sqrt(c1n^2 + s1n^2)
let hd2_pct = 100*sqrt(c2p^2 + s2p^2)/h1p
let hd3_pct = 100*sqrt(c3p^2 + s3p^2)/h1p
let hd2n_pct = 100*sqrt(c2n^2 + s2n^2)/h1n
let hd3n_pct = 100*sqrt(c3n^2 + s3n^2)/h1n
let hd2x_pct = 100*sqrt(c2x^2 + s2x^2)/sqrt(c1x^2 + s1x^2)
let hd3x_pct = 100*sqrt(c3x^2 + s3x^2)/sqrt(c1x^2 + s1x^2)
let iz_pk_ua = 2e6*h1p
let vxy_pk_mv = 1000*(vecmax(vxy) - vecmin(vxy))/2
echo "hd2_pct = $&hd2_pct"
echo "hd3_pct = $&hd3_pct"
echo "hd2n_pct = $&hd2n_pct"
echo "hd3n_pct = $&hd3n_pct"
echo "hd2x_pct = $&hd2x_pct"
echo "hd3x_pct = $&hd3x_pct"
echo "iz_pk_ua = $&iz_pk_ua"
echo "vxy_pk_mv = $&vxy_pk_mv"
.endc
.end

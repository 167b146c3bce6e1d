cccii y window
.include ../circuits/cccii.spice
vdd vdd 0 {vdd}
ib vdd ib 6u
vy y 0 1.5

* vcmi follows y, so x carries no current and the sweep shows the headroom
ecm vcmi 0 y 0 1
xcc y x zp zn ib vdd 0 cccii
xr x vcmi 0 rppd w=2u l=77u
vzp zp vcmi 0
vzn zn vcmi 0

.control
save v(y) v(x)
save @n.xcc.xm2.nsg13_hv_nmos[vds] @n.xcc.xm2.nsg13_hv_nmos[vdss]
save @n.xcc.xm4.nsg13_hv_pmos[vds] @n.xcc.xm4.nsg13_hv_pmos[vdss]
save @n.xcc.xm6.nsg13_hv_pmos[vds] @n.xcc.xm6.nsg13_hv_pmos[vdss]
save @n.xcc.xm8.nsg13_hv_nmos[vds] @n.xcc.xm8.nsg13_hv_nmos[vdss]
save @n.xcc.xm11.nsg13_hv_pmos[vds] @n.xcc.xm11.nsg13_hv_pmos[vdss]
save @n.xcc.xm12.nsg13_hv_pmos[vds] @n.xcc.xm12.nsg13_hv_pmos[vdss]
save @n.xcc.xm14.nsg13_hv_nmos[vds] @n.xcc.xm14.nsg13_hv_nmos[vdss]
save @n.xcc.xm16.nsg13_hv_nmos[vds] @n.xcc.xm16.nsg13_hv_nmos[vdss]
save @n.xcc.xm17.nsg13_hv_nmos[vds] @n.xcc.xm17.nsg13_hv_nmos[vdss]
save @n.xcc.xm19.nsg13_hv_pmos[vds] @n.xcc.xm19.nsg13_hv_pmos[vdss]
dc vy 0.6 2.6 0.005

* saturation margin: smallest vds - vdsat over the listed devices
let margin = 10 + 0*v(y)
let m = abs(@n.xcc.xm2.nsg13_hv_nmos[vds]) - abs(@n.xcc.xm2.nsg13_hv_nmos[vdss])
let margin = (margin lt m)*margin + (margin ge m)*m
let m = abs(@n.xcc.xm4.nsg13_hv_pmos[vds]) - abs(@n.xcc.xm4.nsg13_hv_pmos[vdss])
let margin = (margin lt m)*margin + (margin ge m)*m
let m = abs(@n.xcc.xm6.nsg13_hv_pmos[vds]) - abs(@n.xcc.xm6.nsg13_hv_pmos[vdss])
let margin = (margin lt m)*margin + (margin ge m)*m
let m = abs(@n.xcc.xm8.nsg13_hv_nmos[vds]) - abs(@n.xcc.xm8.nsg13_hv_nmos[vdss])
let margin = (margin lt m)*margin + (margin ge m)*m
let m = abs(@n.xcc.xm11.nsg13_hv_pmos[vds]) - abs(@n.xcc.xm11.nsg13_hv_pmos[vdss])
let margin = (margin lt m)*margin + (margin ge m)*m
let m = abs(@n.xcc.xm12.nsg13_hv_pmos[vds]) - abs(@n.xcc.xm12.nsg13_hv_pmos[vdss])
let margin = (margin lt m)*margin + (margin ge m)*m
let m = abs(@n.xcc.xm14.nsg13_hv_nmos[vds]) - abs(@n.xcc.xm14.nsg13_hv_nmos[vdss])
let margin = (margin lt m)*margin + (margin ge m)*m
let m = abs(@n.xcc.xm16.nsg13_hv_nmos[vds]) - abs(@n.xcc.xm16.nsg13_hv_nmos[vdss])
let margin = (margin lt m)*margin + (margin ge m)*m
let m = abs(@n.xcc.xm17.nsg13_hv_nmos[vds]) - abs(@n.xcc.xm17.nsg13_hv_nmos[vdss])
let margin = (margin lt m)*margin + (margin ge m)*m
let m = abs(@n.xcc.xm19.nsg13_hv_pmos[vds]) - abs(@n.xcc.xm19.nsg13_hv_pmos[vdss])
let margin = (margin lt m)*margin + (margin ge m)*m

* widest run of points with every device 50 mV into saturation
let n = length(v(y))
let yv = v(y)
let ok = margin gt 0.05
let best = 0
let bstart = 0
let run = 0
let i = 0
while i lt n
  if ok[i] gt 0
    let run = run + 1
    if run gt best
      let best = run
      let bstart = i - run + 1
    end
  else
    let run = 0
  end
  let i = i + 1
end
let iend = bstart + best - 1
let ic = floor((bstart + iend)/2)

* follow error against the slope at the centre of that run
let vx = v(x)
let g = (vx[ic+2] - vx[ic-2])/(yv[ic+2] - yv[ic-2])
let err = vx - vx[ic] - g*(yv - yv[ic])
let lo = ic
while lo gt bstart
  if abs(err[lo-1]) gt 5m
    break
  end
  let lo = lo - 1
end
let hi = ic
while hi lt iend
  if abs(err[hi+1]) gt 5m
    break
  end
  let hi = hi + 1
end
let y_lo_v = yv[lo]
let y_hi_v = yv[hi]
let window_mv = 1000*(y_hi_v - y_lo_v)
let y_mid_v = (y_lo_v + y_hi_v)/2
let gain = g
let offset_mv = 1000*(vx[ic] - yv[ic])
let swing_mv = 400
echo "y_lo_v = $&y_lo_v"
echo "y_hi_v = $&y_hi_v"
echo "y_mid_v = $&y_mid_v"
echo "window_mv = $&window_mv"
echo "swing_mv = $&swing_mv"
echo "follow_gain = $&gain"
echo "offset_mv = $&offset_mv"
.endc
.end

buf and vcm_gen buffers, loop gain and output impedance
vsup vsupply 0 {vdd}
rsup vsupply vdd 1
ven en_h 0 {vdd}

* buf, loop opened at the inverting input
vcmb vcmb 0 1.5
rvcm vcmb vcmr 10
iib1 0 ib1 5u
vin1 ina 0 1.5
rin1 ina in1 10k
xamp in1 fb1 out1 ib1 vdd 0 buf_amp
rl1 out1 vcmr 10k
cl1 out1 vcmr 10p
lbrk1 out1 fb1 1k
cbrk1 fb1 inj1 1
vinj1 inj1 0 dc 0 ac 1

* buf, closed, as placed at the top
iib2 0 ib2 5u
rin2 ina in2 10k
xbuf in2 out2 ib2 vdd 0 buf
rl2 out2 vcmr 10k
cl2 out2 vcmr 10p

* vcm_gen with the vcm loop opened
* each output load returns through 1 uf so that no dc flows while its ac load stays in place
iib3 0 ib3 5u
xvcma vcm3 vcmi3 fb3 vcmi3 atap3 ib3 en_h vdd 0 vcm_core
rla3 vcm3 ra3 10k
cla3 vcm3 ra3 10p
cda3 ra3 0 1u
rlb3 vcm3 rb3 10k
clb3 vcm3 rb3 10p
cdb3 rb3 0 1u
rx3 vcmi3 rx3 3.33k
cdx3 rx3 0 1u
lbrk3 vcm3 fb3 1k
cbrk3 fb3 inj3 1
vinj3 inj3 0 dc 0 ac 1

* vcm_gen with the vcmi loop opened
iib4 0 ib4 5u
xvcmb vcm4 vcmi4 vcm4 fb4 atap4 ib4 en_h vdd 0 vcm_core
rla4 vcm4 ra4 10k
cla4 vcm4 ra4 10p
cda4 ra4 0 1u
rlb4 vcm4 rb4 10k
clb4 vcm4 rb4 10p
cdb4 rb4 0 1u
rx4 vcmi4 rx4 3.33k
cdx4 rx4 0 1u
lbrk4 vcmi4 fb4 1k
cbrk4 fb4 inj4 1
vinj4 inj4 0 dc 0 ac 1

* vcm_gen closed, test current into vcm
iib5 0 ib5 5u
xvcm5 vcm5 vcmi5 atap5 ib5 en_h vdd 0 vcm_gen
rla5 vcm5 ra5 10k
cla5 vcm5 ra5 10p
cda5 ra5 0 1u
rlb5 vcm5 rb5 10k
clb5 vcm5 rb5 10p
cdb5 rb5 0 1u
rx5 vcmi5 rx5 3.33k
cdx5 rx5 0 1u
itest5 0 vcm5 dc 0 ac 1

* vcm_gen closed, test current into vcmi
iib6 0 ib6 5u
xvcm6 vcm6 vcmi6 atap6 ib6 en_h vdd 0 vcm_gen
rla6 vcm6 ra6 10k
cla6 vcm6 ra6 10p
cda6 ra6 0 1u
rlb6 vcm6 rb6 10k
clb6 vcm6 rb6 10p
cdb6 rb6 0 1u
rx6 vcmi6 rx6 3.33k
cdx6 rx6 0 1u
itest6 0 vcmi6 dc 0 ac 1

.control
op
echo "vcm_v = $&v(vcm5)"
echo "vcmi_v = $&v(vcmi5)"
echo "atap_v = $&v(atap5)"
save out1 fb1 vcm3 fb3 vcmi4 fb4 vcm5 vcmi6
ac dec 40 1k 1g

let lg1 = -v(out1)/v(fb1)
let db1 = db(lg1)
let ph1 = 180/pi*cph(lg1)
meas ac ugf1 when db1=0
meas ac pa1 find ph1 at=ugf1
meas ac g2m find db1 at=2e6

let lg3 = -v(vcm3)/v(fb3)
let db3 = db(lg3)
let ph3 = 180/pi*cph(lg3)
meas ac ugf3 when db3=0
meas ac pa3 find ph3 at=ugf3

let lg4 = -v(vcmi4)/v(fb4)
let db4 = db(lg4)
let ph4 = 180/pi*cph(lg4)
meas ac ugf4 when db4=0
meas ac pa4 find ph4 at=ugf4

let z5 = mag(v(vcm5))
let z6 = mag(v(vcmi6))
meas ac zvcm find z5 at=1e6
meas ac zvcmi find z6 at=1e6

let buf_pm = 180 + pa1
let buf_ugf = ugf1/1e6
let buf_lg2 = 10^(g2m/20)
let vcma_pm = 180 + pa3
let vcmb_pm = 180 + pa4
let vcm_pm = vcma_pm
if vcmb_pm < vcma_pm
  let vcm_pm = vcmb_pm
end
let vcm_ugf = ugf3/1e6
let vcmi_ugf = ugf4/1e6
echo "buf_pm_deg = $&buf_pm"
echo "buf_ugf_mhz = $&buf_ugf"
echo "buf_loop_gain_2mhz = $&buf_lg2"
echo "vcm_pm_deg = $&vcm_pm"
echo "vcm_loop_pm_deg = $&vcma_pm"
echo "vcmi_loop_pm_deg = $&vcmb_pm"
echo "vcm_ugf_mhz = $&vcm_ugf"
echo "vcmi_ugf_mhz = $&vcmi_ugf"
echo "zout_vcm_ohm = $&zvcm"
echo "zout_vcmi_ohm = $&zvcmi"
.endc
.end

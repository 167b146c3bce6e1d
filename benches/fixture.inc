rvdd sup vdd 1
rvddl supl vddl 1
* decoupling at the pins, as on the board
cvdd vdd 0 100p
cvddl vddl 0 20p

* bench bias current with its leakage
iibias sup ibias 10u
ribias ibias 0 10meg

* enable and code from vddl logic cells, each through 1 kohm
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
ven enable 0 pwl(0 0 {ten} 0 {ten+1n} {vddl})
xden end enable vddl 0 sg13g2_buf_1
ren end en 1k

* code, changing from code to next at tcode
.param bit0 = {floor(code/1) - 2*floor(code/2)}
.param next0 = {floor(next/1) - 2*floor(next/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param next1 = {floor(next/2) - 2*floor(next/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param next2 = {floor(next/4) - 2*floor(next/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param next3 = {floor(next/8) - 2*floor(next/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param next4 = {floor(next/16) - 2*floor(next/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param next5 = {floor(next/32) - 2*floor(next/64)}
vcode0 cs0 0 pwl(0 {vddl*bit0} {tcode} {vddl*bit0} {tcode+1n} {vddl*next0})
vcode1 cs1 0 pwl(0 {vddl*bit1} {tcode} {vddl*bit1} {tcode+1n} {vddl*next1})
vcode2 cs2 0 pwl(0 {vddl*bit2} {tcode} {vddl*bit2} {tcode+1n} {vddl*next2})
vcode3 cs3 0 pwl(0 {vddl*bit3} {tcode} {vddl*bit3} {tcode+1n} {vddl*next3})
vcode4 cs4 0 pwl(0 {vddl*bit4} {tcode} {vddl*bit4} {tcode+1n} {vddl*next4})
vcode5 cs5 0 pwl(0 {vddl*bit5} {tcode} {vddl*bit5} {tcode+1n} {vddl*next5})
xdcode0 cd0 cs0 vddl 0 sg13g2_buf_1
xdcode1 cd1 cs1 vddl 0 sg13g2_buf_1
xdcode2 cd2 cs2 vddl 0 sg13g2_buf_1
xdcode3 cd3 cs3 vddl 0 sg13g2_buf_1
xdcode4 cd4 cs4 vddl 0 sg13g2_buf_1
xdcode5 cd5 cs5 vddl 0 sg13g2_buf_1
rcode0 cd0 code0 1k
rcode1 cd1 code1 1k
rcode2 cd2 code2 1k
rcode3 cd3 code3 1k
rcode4 cd4 code4 1k
rcode5 cd5 code5 1k

* amplitude reference riding on vcm
varef arefs vcm pwl(0 {aref0} {tref} {aref0} {tref+1n} {aref1})
raref arefs aref 1k

* read-out channel loads returned to vcm
rload1 v1 vcm 10k
cload1 v1 vcm 10p
rload2 v2 vcm 10k
cload2 v2 vcm 10p

* trim logic input on clk_osc
cclk clk_osc 0 5f

xdut vdd 0 vddl en ibias aref code0 code1 code2 code3 code4 code5 v1 v2 vcm clk_osc ishquadosc

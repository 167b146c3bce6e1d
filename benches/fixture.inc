rvdd sup vdd 1
rvddl supl vddl 1
* decoupling at the pins, as on the board
cvdd vdd 0 100p
cvddl vddl 0 20p

* bench bias current with its leakage
iibias sup ibias 10u
ribias ibias 0 10meg

* enable through 1 kohm
ven enable 0 pwl(0 0 {ten} 0 {ten+1n} {vddl})
ren enable en 1k

* code through 1 kohm, changing from code to next at tcode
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
rcode0 cs0 code0 1k
rcode1 cs1 code1 1k
rcode2 cs2 code2 1k
rcode3 cs3 code3 1k
rcode4 cs4 code4 1k
rcode5 cs5 code5 1k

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

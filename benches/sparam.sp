beitaperdriver small-signal S-parameters
.include circuits/beitaperdriver.spice
.param code=32

* SUPPLIES AND REFERENCE
vcc_pa vcc_pa 0 {vdd}
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vddd/2}
iref vcc iref 100u

* CODE PINS
.include benches/code_pins.inc

* PORTS
.csparam Rbase=50
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50
cpad rf_out 0 80f

xdut rf_in rf_out vcc_pa vcc vddd 0 iref code5 code4 code3 code2 code1 code0 cmp done beitaperdriver

.control
.include benches/trim.inc
* The choke carries the cells alone, without the V_CAS divider
let cells = l.xdut.xchoke.xl.lcoil#branch * 1000
echo "cells_ma = $&cells"
shell rm -f op_params.txt devices.txt
show q : vbe vbc > devices.txt
print @q.xdut.xcore.xce1_1.qnpn13g2[gm] @q.xdut.xcore.xce1_1.qnpn13g2[gpi] @q.xdut.xcore.xce1_1.qnpn13g2[gmu] @q.xdut.xcore.xce1_1.qnpn13g2[gx] @q.xdut.xcore.xce1_1.qnpn13g2[cbe] @q.xdut.xcore.xce1_1.qnpn13g2[cbc] @q.xdut.xcore.xce1_1.qnpn13g2[cbep] @q.xdut.xcore.xce1_1.qnpn13g2[cbcp] >> op_params.txt
print @q.xdut.xcore.xcb1_1.qnpn13g2[gm] @q.xdut.xcore.xcb1_1.qnpn13g2[gpi] @q.xdut.xcore.xcb1_1.qnpn13g2[gmu] @q.xdut.xcore.xcb1_1.qnpn13g2[gx] @q.xdut.xcore.xcb1_1.qnpn13g2[cbe] @q.xdut.xcore.xcb1_1.qnpn13g2[cbc] @q.xdut.xcore.xcb1_1.qnpn13g2[cbep] @q.xdut.xcore.xcb1_1.qnpn13g2[cbcp] >> op_params.txt
print @q.xdut.xcore.xce2_1.qnpn13g2[gm] @q.xdut.xcore.xce2_1.qnpn13g2[gpi] @q.xdut.xcore.xce2_1.qnpn13g2[gmu] @q.xdut.xcore.xce2_1.qnpn13g2[gx] @q.xdut.xcore.xce2_1.qnpn13g2[cbe] @q.xdut.xcore.xce2_1.qnpn13g2[cbc] @q.xdut.xcore.xce2_1.qnpn13g2[cbep] @q.xdut.xcore.xce2_1.qnpn13g2[cbcp] >> op_params.txt
print @q.xdut.xcore.xcb2_1.qnpn13g2[gm] @q.xdut.xcore.xcb2_1.qnpn13g2[gpi] @q.xdut.xcore.xcb2_1.qnpn13g2[gmu] @q.xdut.xcore.xcb2_1.qnpn13g2[gx] @q.xdut.xcore.xcb2_1.qnpn13g2[cbe] @q.xdut.xcore.xcb2_1.qnpn13g2[cbc] @q.xdut.xcore.xcb2_1.qnpn13g2[cbep] @q.xdut.xcore.xcb2_1.qnpn13g2[cbcp] >> op_params.txt
print @q.xdut.xcore.xce3_1.qnpn13g2[gm] @q.xdut.xcore.xce3_1.qnpn13g2[gpi] @q.xdut.xcore.xce3_1.qnpn13g2[gmu] @q.xdut.xcore.xce3_1.qnpn13g2[gx] @q.xdut.xcore.xce3_1.qnpn13g2[cbe] @q.xdut.xcore.xce3_1.qnpn13g2[cbc] @q.xdut.xcore.xce3_1.qnpn13g2[cbep] @q.xdut.xcore.xce3_1.qnpn13g2[cbcp] >> op_params.txt
print @q.xdut.xcore.xcb3_1.qnpn13g2[gm] @q.xdut.xcore.xcb3_1.qnpn13g2[gpi] @q.xdut.xcore.xcb3_1.qnpn13g2[gmu] @q.xdut.xcore.xcb3_1.qnpn13g2[gx] @q.xdut.xcore.xcb3_1.qnpn13g2[cbe] @q.xdut.xcore.xcb3_1.qnpn13g2[cbc] @q.xdut.xcore.xcb3_1.qnpn13g2[cbep] @q.xdut.xcore.xcb3_1.qnpn13g2[cbcp] >> op_params.txt
print @q.xdut.xcore.xce4_1.qnpn13g2[gm] @q.xdut.xcore.xce4_1.qnpn13g2[gpi] @q.xdut.xcore.xce4_1.qnpn13g2[gmu] @q.xdut.xcore.xce4_1.qnpn13g2[gx] @q.xdut.xcore.xce4_1.qnpn13g2[cbe] @q.xdut.xcore.xce4_1.qnpn13g2[cbc] @q.xdut.xcore.xce4_1.qnpn13g2[cbep] @q.xdut.xcore.xce4_1.qnpn13g2[cbcp] >> op_params.txt
print @q.xdut.xcore.xcb4_1.qnpn13g2[gm] @q.xdut.xcore.xcb4_1.qnpn13g2[gpi] @q.xdut.xcore.xcb4_1.qnpn13g2[gmu] @q.xdut.xcore.xcb4_1.qnpn13g2[gx] @q.xdut.xcore.xcb4_1.qnpn13g2[cbe] @q.xdut.xcore.xcb4_1.qnpn13g2[cbc] @q.xdut.xcore.xcb4_1.qnpn13g2[cbep] @q.xdut.xcore.xcb4_1.qnpn13g2[cbcp] >> op_params.txt

* 0.1 GHz steps resolve the group delay up to 40 GHz
sp lin 400 0.1G 40G
wrs2p sparam.s2p
.endc
.end

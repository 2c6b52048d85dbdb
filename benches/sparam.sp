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
vcode5 code5_drive 0 {vddd*(int(code/32)-2*int(code/64))}
vcode4 code4_drive 0 {vddd*(int(code/16)-2*int(code/32))}
vcode3 code3_drive 0 {vddd*(int(code/8)-2*int(code/16))}
vcode2 code2_drive 0 {vddd*(int(code/4)-2*int(code/8))}
vcode1 code1_drive 0 {vddd*(int(code/2)-2*int(code/4))}
vcode0 code0_drive 0 {vddd*(code-2*int(code/2))}
rcode5 code5_drive code5 50
rcode4 code4_drive code4 50
rcode3 code3_drive code3 50
rcode2 code2_drive code2 50
rcode1 code1_drive code1 50
rcode0 code0_drive code0 50

* PORTS
.csparam Rbase=50
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50
cpad rf_out 0 80f

xdut rf_in rf_out vcc_pa vcc vddd 0 iref code5 code4 code3 code2 code1 code0 cmp beitaperdriver

.control
* Trim search as the controller makes it, one bit a step from the reset code
let code = 0
let step = 32
while step >= 1
  let trial = code + step
  alterparam code = $&trial
  reset
  op
  if v(cmp) < v(half)
    let code = trial
  end
  let step = step / 2
end
alterparam code = $&code
reset
op
echo "trim_code = $&code"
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

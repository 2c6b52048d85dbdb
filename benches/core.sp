ndpa_core transconductance of cell 1 at 10 and 18 GHz
.param vb=1.1

* SUPPLY, CASCODE AND BIAS
vcc_pa vcc_pa 0 {vdd}
vcas_drive vcas_drive 0 {0.85*vdd}
rcas vcas_drive vcas 510   ; the V_CAS divider's output resistance
vbias_drive vbias_drive 0 {vb}
rbias vbias_drive vbias 100

* COLLECTORS INTO AN AC SHORT, EACH THROUGH ITS OWN AMMETER
vm1 vcc_pa c1 0
vm2 vcc_pa c2 0
vm3 vcc_pa c3 0
vm4 vcc_pa c4 0

* BASES THROUGH THE BASE LINE'S 50 OHM
vdrive drive 0 dc 0 ac 1
rs1 drive b1 50
rs2 b2 0 50
rs3 b3 0 50
rs4 b4 0 50

xcore b1 b2 b3 b4 c1 c2 c3 c4 vbias vcas 0 ndpa_core

.control
* Bisection on vbias for 22 mA in the four cells (1.22 mA a pair)
let low = 0.7
let high = 1.8
let target = 21.96e-3
repeat 24
  let trial = (low + high) / 2
  alterparam vb = $&trial
  reset
  op
  let total = i(vm1) + i(vm2) + i(vm3) + i(vm4)
  if total > target
    let high = trial
  else
    let low = trial
  end
end
alterparam vb = $&trial
reset
op
let cells_ma = (i(vm1) + i(vm2) + i(vm3) + i(vm4)) * 1000
let vbias_v = v(vbias)
echo "cells_ma = $&cells_ma"
echo "vbias_v = $&vbias_v"

ac lin 9 10e9 18e9
let gm = mag(i(vm1) / v(b1)) * 1000
let gm1_10g_ms = gm[0]
let gm1_18g_ms = gm[8]
echo "gm1_10g_ms = $&gm1_10g_ms"
echo "gm1_18g_ms = $&gm1_18g_ms"
.endc
.end

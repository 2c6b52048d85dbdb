beitaperdriver cell 1 alone, divider, transconductance and delay

* BIAS
* vbias is set for the pair current by a DC search below. V_CAS comes from the
* bias block's divider, so that the core's local vcas caps do their work.
.param vb=1.0
vbias vbias 0 {vb}
vsupply vcc 0 {vdd}
vddd vddd 0 {vddd}
xbias vcc vcc vddd 0 0 bias_diode vcas 0 bias
vdiode bias_diode 0 1.0

* DRIVE AND LOADS
vin b1 0 dc 0 ac 1
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vm1 vcc c1 0
vm2 vcc c2 0
vm3 vcc c3 0
vm4 vcc c4 0

xcore b1 b2 b3 b4 c1 c2 c3 c4 vbias vcas 0 ndpa_core

.control
dc vbias 0.8 1.6 0.002
meas dc vset when i(vm1)=14.667m
let bias_point = vset
alterparam vb = $&bias_point
reset
op
let unit_ma = i(vm1) / 12 * 1000
let vbias_v = v(vbias)
let cascode_v = v(vcc) - v(vcas)
echo "vbias_v = $&vbias_v"
echo "unit_ma = $&unit_ma"
echo "cascode_v = $&cascode_v"

* largest Vce of the common-emitter halves and common-base devices, each pair's own mid node
let lower = 0
let upper = 0
foreach pair 1 2 3 4 5 6 7 8 9 10 11 12
  let first = 2 * $pair - 1
  let second = 2 * $pair
  let vce = v(xcore.mid1_$pair) - v(xcore.emit1_$&first)
  let lower = (lower + vce + abs(lower - vce)) / 2
  let vce = v(xcore.mid1_$pair) - v(xcore.emit1_$&second)
  let lower = (lower + vce + abs(lower - vce)) / 2
  let vce = v(c1) - v(xcore.mid1_$pair)
  let upper = (upper + vce + abs(upper - vce)) / 2
end
echo "vce_ce_v = $&lower"
echo "vce_cb_v = $&upper"

ac lin 200 0.1G 20G
let ratio = mag(v(xcore.base1) / v(b1))
let transconductance = mag(i(vm1) / 12)
let phase = unwrap(ph(i(vm1)))
let delay = -deriv(phase) / (2 * pi)
let mid = mag(v(xcore.mid1_1) / v(b1))
let rail = mag(v(vcas) / v(b1))
meas ac ratio_2 find ratio at=2G
meas ac ratio_10 find ratio at=10G
meas ac ratio_18 find ratio at=18G
meas ac ratio_low find ratio at=0.1G
meas ac gm_2 find transconductance at=2G
meas ac gm_10 find transconductance at=10G
meas ac gm_18 find transconductance at=18G
meas ac delay_2 find delay at=2G
meas ac delay_18 find delay at=18G
meas ac mid_18 find mid at=18G
meas ac vcas_18 find rail at=18G
let gm_2_ms = gm_2 * 1000
let gm_10_ms = gm_10 * 1000
let gm_18_ms = gm_18 * 1000
let delay_2_ps = delay_2 * 1e12
let delay_18_ps = delay_18 * 1e12
echo "gm_2_ms = $&gm_2_ms"
echo "gm_10_ms = $&gm_10_ms"
echo "gm_18_ms = $&gm_18_ms"
echo "delay_2_ps = $&delay_2_ps"
echo "delay_18_ps = $&delay_18_ps"
.endc
.end

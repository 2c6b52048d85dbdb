ndpa_core loading on the line taps at 10 GHz
.param vb=1.1

* SUPPLY, CASCODE AND BIAS
vcc_pa vcc_pa 0 {vdd}
vcas_drive vcas_drive 0 {0.85*vdd}
rcas vcas_drive vcas 510
vbias_drive vbias_drive 0 {vb}
rbias vbias_drive vbias 100

* TAPS HELD BY SOURCES THAT ALSO MEASURE THEIR CURRENT
vb1 b1 0 dc 0 ac 1
vb2 b2 0 dc 0 ac 1
vb3 b3 0 dc 0 ac 1
vb4 b4 0 dc 0 ac 1
vc1 vcc_pa c1 dc 0 ac 0
vc2 vcc_pa c2 dc 0 ac 0
vc3 vcc_pa c3 dc 0 ac 0
vc4 vcc_pa c4 dc 0 ac 0

xcore b1 b2 b3 b4 c1 c2 c3 c4 vbias vcas 0 ndpa_core

.control
* Bisection on vbias for 1.22 mA a pair
let low = 0.7
let high = 1.8
repeat 24
  let trial = (low + high) / 2
  alterparam vb = $&trial
  reset
  op
  if i(vc1) + i(vc2) + i(vc3) + i(vc4) > 21.96e-3
    let high = trial
  else
    let low = trial
  end
end
alterparam vb = $&trial
reset

* Base taps driven, collectors at AC ground
ac lin 1 10e9 10e9
let scale = 1e15 / (2 * pi * 10e9)
let b1_ff = -imag(i(vb1)) * scale
let b2_ff = -imag(i(vb2)) * scale
let b3_ff = -imag(i(vb3)) * scale
let b4_ff = -imag(i(vb4)) * scale
echo "b1_ff = $&b1_ff"
echo "b2_ff = $&b2_ff"
echo "b3_ff = $&b3_ff"
echo "b4_ff = $&b4_ff"

* Collector taps driven, bases at AC ground
alter vb1 acmag = 0
alter vb2 acmag = 0
alter vb3 acmag = 0
alter vb4 acmag = 0
alter vc1 acmag = 1
alter vc2 acmag = 1
alter vc3 acmag = 1
alter vc4 acmag = 1
ac lin 1 10e9 10e9
let scale = 1e15 / (2 * pi * 10e9)
let c1_ff = imag(i(vc1)) * scale
let c2_ff = imag(i(vc2)) * scale
let c3_ff = imag(i(vc3)) * scale
let c4_ff = imag(i(vc4)) * scale
echo "c1_ff = $&c1_ff"
echo "c2_ff = $&c2_ff"
echo "c3_ff = $&c3_ff"
echo "c4_ff = $&c4_ff"
.endc
.end

dac largest step error over the code sweep

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
iref vcc iref 100u

* CODE PINS
vcode5 code5_drive 0 0
vcode4 code4_drive 0 0
vcode3 code3_drive 0 0
vcode2 code2_drive 0 0
vcode1 code1_drive 0 0
vcode0 code0_drive 0 0
rcode5 code5_drive code5 50
rcode4 code4_drive code4 50
rcode3 code3_drive code3 50
rcode2 code2_drive code2 50
rcode1 code1_drive code1 50
rcode0 code0_drive code0 50

* LOAD
* The bias diode is held at its usual vbias, so the output current is read directly.
vload vbias 0 1.1

xdac vcc vddd 0 iref nref code5 code4 code3 code2 code1 code0 vbias dac

.control
* The code pins are altered between operating points, because a reset reloads
* the extracted netlist and costs seconds a code. Every analysis opens a plot
* of its own, so the sweep's vectors are kept in const.
let current = vector(64)
let code = 0
let high = 0
op
let const.high = v(vddd)
while const.code < 64
  let rest = const.code
  foreach bit 0 1 2 3 4 5
    let level = const.high * (rest - 2 * floor(rest / 2))
    alter vcode$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let const.current[const.code] = i(vload)
  let const.code = const.code + 1
end
setplot const

let lsb = (current[63] - current[0]) / 63
let worst = 0
let code = 0
while code < 63
  let error = abs((current[code + 1] - current[code]) / lsb - 1)
  if error > worst
    let worst = error
  end
  let code = code + 1
end
let step_error_lsb = worst
let zero_code_ma = current[0] * 1000
let lsb_ua = lsb * 1e6
echo "step_error_lsb = $&step_error_lsb"
echo "zero_code_ma = $&zero_code_ma"
echo "lsb_ua = $&lsb_ua"
.endc
.end

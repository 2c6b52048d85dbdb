dac largest step error over the code sweep

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
iref vcc iref 100u

* CODE PINS
* One swept source holds the code and each pin takes its bit from it, so the
* code sweep is one DC sweep whose every point starts from the last. Swept as
* separate operating points, the 600 fingers of the extraction took 50 s a
* corner.
vcode code 0 0
bcode5 code5_drive 0 v = {vddd} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
bcode4 code4_drive 0 v = {vddd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bcode3 code3_drive 0 v = {vddd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bcode2 code2_drive 0 v = {vddd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bcode1 code1_drive 0 v = {vddd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bcode0 code0_drive 0 v = {vddd} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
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
dc vcode 0 63 1
let current = i(vload)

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

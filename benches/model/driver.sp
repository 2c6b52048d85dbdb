beitaperdriver S21 at 10 GHz against the model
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
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50
cpad rf_out 0 80f

xdut rf_in rf_out vcc_pa vcc vddd 0 iref code5 code4 code3 code2 code1 code0 cmp done beitaperdriver

.control
set trim_klu
.include benches/trim.inc
sp lin 1 10G 10G
let s21 = S_2_1
let s21_re = real(s21)
let s21_im = imag(s21)
echo "driver_s21_re = $&s21_re"
echo "driver_s21_im = $&s21_im"
.endc
.end

beitaperdriver replica settling after the largest code step
.include circuits/beitaperdriver.spice

* SUPPLIES AND REFERENCE
vcc_pa vcc_pa 0 {vdd}
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
iref vcc iref 100u

* CODE PINS
* 31 to 32 at 200 ns and back at 600 ns, 100 ps edges
vcode5 code5_drive 0 pwl(0 0 200n 0 200.1n {vddd} 600n {vddd} 600.1n 0)
vcode4 code4_drive 0 pwl(0 {vddd} 200n {vddd} 200.1n 0 600n 0 600.1n {vddd})
vcode3 code3_drive 0 pwl(0 {vddd} 200n {vddd} 200.1n 0 600n 0 600.1n {vddd})
vcode2 code2_drive 0 pwl(0 {vddd} 200n {vddd} 200.1n 0 600n 0 600.1n {vddd})
vcode1 code1_drive 0 pwl(0 {vddd} 200n {vddd} 200.1n 0 600n 0 600.1n {vddd})
vcode0 code0_drive 0 pwl(0 {vddd} 200n {vddd} 200.1n 0 600n 0 600.1n {vddd})
rcode5 code5_drive code5 50
rcode4 code4_drive code4 50
rcode3 code3_drive code3 50
rcode2 code2_drive code2 50
rcode1 code1_drive code1 50
rcode0 code0_drive code0 50

* DONE PIN
* Low, so the replica and comparator stay on
rdone done 0 50

* RF PORTS AT REST
rsource rf_in 0 50
rload rf_out 0 50
cpad rf_out 0 80f

xdut rf_in rf_out vcc_pa vcc vddd 0 iref code5 code4 code3 code2 code1 code0 cmp done beitaperdriver

.control
* The drop across the sense resistors follows the replica current
save v(vcc) v(xdut.rep) v(xdut.nref)
tran 0.2n 1000n
let sense = v(vcc) - v(xdut.rep)
meas tran low find sense at=199n
meas tran up60 find sense at=260n
meas tran up100 find sense at=300n
meas tran high find sense at=599n
meas tran down60 find sense at=660n
meas tran down100 find sense at=700n
meas tran last find sense at=999n
meas tran nref_before find v(xdut.nref) at=199n
meas tran nref_min min v(xdut.nref) from=200n to=300n
meas tran nref_max max v(xdut.nref) from=200n to=300n

* errors in LSB of the step, nref in mV
let lsb = high - low
let step_pct = 100 * lsb / low
let up60_lsb = (up60 - high) / lsb
let up100_lsb = (up100 - high) / lsb
let down60_lsb = (down60 - last) / lsb
let down100_lsb = (down100 - last) / lsb
let nref_low_mv = (nref_min - nref_before) * 1000
let nref_high_mv = (nref_max - nref_before) * 1000
echo "step_pct = $&step_pct"
echo "up60_lsb = $&up60_lsb"
echo "up100_lsb = $&up100_lsb"
echo "down60_lsb = $&down60_lsb"
echo "down100_lsb = $&down100_lsb"
echo "nref_v = $&nref_before"
echo "nref_low_mv = $&nref_low_mv"
echo "nref_high_mv = $&nref_high_mv"
.endc
.end

beitaperdriver cells-to-replica current ratio at the reset code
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

* RF PORTS AT REST
rsource rf_in 0 50
rload rf_out 0 50
cpad rf_out 0 80f

xdut rf_in rf_out vcc_pa vcc vddd 0 iref code5 code4 code3 code2 code1 code0 cmp done beitaperdriver

.control
* Some ss_hot samples of the pairs' core found no operating point: the first
* Newton iteration ends with ngspice's warning on the self-heating devices'
* power, and gmin and source stepping then fail. noopiter starts from gmin
* stepping at once.
option noopiter
op

* Cells and replica are summed at their common-base collectors. The choke's
* branch current is avoided because after gmin stepping it broke KCL by up to
* 2.6 mA in some samples.
.include benches/currents.inc
let ratio_pct = 100 * (cells / 18) / (replica / 18)
echo "ratio_pct = $&ratio_pct"
.endc
.end

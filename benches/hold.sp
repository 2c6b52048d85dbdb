beitaperdriver cells' current into hold and over temperature with the code held
.include circuits/beitaperdriver.spice
.param code=32

* SUPPLIES AND REFERENCE
vcc_pa vcc_pa 0 {vdd}
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vddd/2}
iref vcc iref 100u

* CODE AND DONE PINS
.include benches/code_pins.inc

* RF PORTS AT REST
rsource rf_in 0 50
rload rf_out 0 50
cpad rf_out 0 80f

xdut rf_in rf_out vcc_pa vcc vddd 0 iref code5 code4 code3 code2 code1 code0 cmp done beitaperdriver

* The corner's temperature, read back to choose the other end of the range
btemperature temperature 0 v=temper
rtemperature temperature 0 1k

.control
* Vectors made before the first op live in the constants plot, so they
* survive the resets below
let held = 0
let searching = 0
let corner_temp = 0
.include benches/trim.inc
.include benches/currents.inc
let held = cells * 1000
let corner_temp = v(temperature)

* LAST CYCLE BEFORE DONE
alterparam done = 0
reset
option noopiter
op
.include benches/currents.inc
let searching = cells * 1000
let balance_pct = 100 * (held / searching - 1)
echo "search_current_ma = $&searching"
echo "hold_current_ma = $&held"
echo "hold_balance_pct = $&balance_pct"

* OTHER END OF THE TEMPERATURE RANGE
* The die is swept there in equal steps of at most 5 C, each point starting
* from the last, as it warms or cools. An operating point solved afresh at the
* other end lost an ss_hot sample at 0 C with the drawn blocks, through gmin
* and source stepping and the transient operating point. The devices hold the
* sweep's last point, which is the other end.
alterparam done = 1
reset
option noopiter
if corner_temp > 50
  let other_end = 0
else
  let other_end = 85
end
let temp_steps = ceil(abs(other_end - corner_temp) / 5)
let temp_step = (other_end - corner_temp) / temp_steps
dc temp $&corner_temp $&other_end $&temp_step
.include benches/currents.inc
let drifted = cells * 1000
let drift_pct = 100 * (drifted / held - 1)
let other_temp = v(temperature)[length(v(temperature)) - 1]
echo "drift_temp_c = $&other_temp"
echo "hold_drift_ma = $&drifted"
echo "drift_pct = $&drift_pct"
.endc
.end

beitaperdriver comparator decision point against a swept replica current

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
iref vcc iref 100u

* REFERENCE DIODE
* The DAC is here for its reference diode alone, with every bit off and its
* output held where the bias diode would put it.
xdac vcc vddd 0 iref nref 0 0 0 0 0 0 vbias dac
vbias vbias 0 1.1

* COMPARATOR
* The bench current stands in for the replica's collectors, which are a current
* source to the sense resistors.
irep rep 0 22m
xcmp vcc vddd 0 nref rep cmp 0 vcc comparator

.control
* Searches in three steps, the first over 10 to 30 mA, so that another
* replica's target is still found
dc irep 10m 30m 500u
let level = v(cmp) / v(vddd)
meas dc coarse when level = 0.5
let start = coarse - 600u
let stop = coarse + 600u
set lower = $&start
set upper = $&stop

dc irep $lower $upper 40u
let level = v(cmp) / v(vddd)
meas dc medium when level = 0.5
let start = medium - 30u
let stop = medium + 30u
set lower = $&start
set upper = $&stop

* 0.0045 % of the target a step
dc irep $lower $upper 1u
let level = v(cmp) / v(vddd)
meas dc flip when level = 0.5
let decision_ma = flip * 1000
echo "decision_ma = $&decision_ma"
.endc
.end

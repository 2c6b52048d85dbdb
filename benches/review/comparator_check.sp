beitaperdriver comparator decision point, edges, hysteresis and gain

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
iref vcc iref 100u

* REFERENCE DIODE
* The DAC is here for its reference diode alone, as in the comparator bench.
xdac vcc vddd 0 iref nref 0 0 0 0 0 0 vbias dac
vbias vbias 0 1.1

* COMPARATOR
.param irep=22m
irep rep 0 dc {irep} ac 1
xcmp vcc vddd 0 nref rep cmp 0 vcc comparator

.control
* coarse search
dc irep 10m 30m 100u
let level = v(cmp) / v(vddd)
meas dc coarse when level = 0.5
let start = coarse - 120u
let stop = coarse + 120u
set lower = $&start
set upper = $&stop

* Fine search, output as a fraction of vddd
dc irep $lower $upper 40n
let level = v(cmp) / v(vddd)
meas dc flip when level = 0.5
meas dc edge_low when level = 0.1
meas dc edge_high when level = 0.9
let decision_ma = flip * 1000
let transition_pct = 100 * (edge_high - edge_low) / flip
echo "decision_ma = $&decision_ma"
echo "transition_pct = $&transition_pct"
set flipped = $&flip
let below = flip * 0.99375
let above = flip * 1.00625
set below = $&below
set above = $&above

* same search downwards, for hysteresis
dc irep $upper $lower -40n
let level = v(cmp) / v(vddd)
meas dc back when level = 0.5
let hysteresis_pct = 100 * ($flipped - back) / $flipped
echo "hysteresis_pct = $&hysteresis_pct"

* small-signal gain at the decision point
alterparam irep = $flipped
reset
op
ac lin 1 10 10
let stage1 = mag(v(xcmp.out1)) / mag(v(rep) - v(xcmp.refn))
let stage2 = mag(v(xcmp.high)) / mag(v(rep) - v(xcmp.refn))
let gain_out1 = stage1
let gain_shift = stage2
echo "gain_out1 = $&gain_out1"
echo "gain_shift = $&gain_shift"

* output one LSB either side
alterparam irep = $below
reset
op
let cmp_below = v(cmp) / v(vddd)
echo "cmp_below = $&cmp_below"
alterparam irep = $above
reset
op
let cmp_above = v(cmp) / v(vddd)
echo "cmp_above = $&cmp_above"
.endc
.end

beitaperdriver comparator response to large steps of the replica current
.param target=22m
.param lsb={target * 0.00625}

* SUPPLIES AND REFERENCE
* The comparator has a vcc source of its own, so that its current can be told
* apart from the DAC's.
vcc vcc 0 {vdd}
vcc_cmp vcc_cmp 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vddd / 2}
vlow low_rail 0 {0.1 * vddd}
vhigh high_rail 0 {0.9 * vddd}
iref vcc iref 100u

* REFERENCE DIODE
xdac vcc vddd 0 iref nref 0 0 0 0 0 0 vbias dac
vbias vbias 0 1.1

* REPLICA CURRENT
* +20 % and -20 % of target, each 300 ns long, then one LSB of the other
* sign, 1 ns edges
irep rep 0 pwl(0 {1.2 * target} 300n {1.2 * target} 301n {target - lsb}
+ 600n {target - lsb} 601n {0.8 * target} 900n {0.8 * target} 901n {target + lsb})

* COMPARATOR AND ITS LOAD
xcmp vcc_cmp vddd 0 nref rep cmp 0 vcc comparator
cload cmp 0 20f   ; flop input and wire

.options method=gear
.control
* The target is the comparator's own decision point, found at DC first
dc irep 10m 30m 100u
let level = v(cmp) / v(vddd)
meas dc coarse when level = 0.5
let start = coarse - 120u
let stop = coarse + 120u
set lower = $&start
set upper = $&stop
dc irep $lower $upper 500n
let level = v(cmp) / v(vddd)
meas dc flip when level = 0.5
set decision = $&flip
alterparam target = $decision
reset

save v(rep) v(xcmp.refn) v(cmp) v(half) v(low_rail) v(high_rail) v(vddd) i(vcc_cmp) i(vddd)
tran 50p 1200n 0 0.5n
let sense = v(xcmp.refn) - v(rep)

* A response that never comes shows as the end of its window
let half_fall = 600n
let rail_fall = 600n
let half_rise = 1200n
let rail_rise = 1200n

* falling step, +20 % to -1 LSB
meas tran cross_fall when sense = 0 fall=1 td=290n
meas tran half_fall when v(cmp) = v(half) fall=1 td=290n
meas tran rail_fall when v(cmp) = v(low_rail) fall=1 td=290n
meas tran level_fall find v(cmp) at=599n

* rising step, -20 % to +1 LSB
meas tran cross_rise when sense = 0 rise=1 td=890n
meas tran half_rise when v(cmp) = v(half) rise=1 td=890n
meas tran rail_rise when v(cmp) = v(high_rail) rise=1 td=890n
meas tran level_rise find v(cmp) at=1199n

* supply current without the replica current, cmp high and low
meas tran vcc_high avg i(vcc_cmp) from=250n to=300n
meas tran vcc_low avg i(vcc_cmp) from=850n to=900n
meas tran vddd_high avg i(vddd) from=250n to=300n
meas tran vddd_low avg i(vddd) from=850n to=900n
let own_high_ua = (-vcc_high - 1.2 * $decision) * 1e6
let own_low_ua = (-vcc_low - 0.8 * $decision) * 1e6
let logic_high_ua = -vddd_high * 1e6
let logic_low_ua = -vddd_low * 1e6

let fall_half_ns = (half_fall - cross_fall) * 1e9
let fall_rail_ns = (rail_fall - cross_fall) * 1e9
let rise_half_ns = (half_rise - cross_rise) * 1e9
let rise_rail_ns = (rail_rise - cross_rise) * 1e9
meas tran supply find v(vddd) at=1n
let level_low = level_fall / supply
let level_high = level_rise / supply
echo "fall_half_ns = $&fall_half_ns"
echo "fall_rail_ns = $&fall_rail_ns"
echo "rise_half_ns = $&rise_half_ns"
echo "rise_rail_ns = $&rise_rail_ns"
echo "level_low = $&level_low"
echo "level_high = $&level_high"
echo "own_high_ua = $&own_high_ua"
echo "own_low_ua = $&own_low_ua"
echo "logic_high_ua = $&logic_high_ua"
echo "logic_low_ua = $&logic_low_ua"
.endc
.end

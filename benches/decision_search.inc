* Decision point of cmp against the sense current irep, in three searches:
* 10 to 30 mA, so that another replica's target is still found, then 40 uA
* and 1 uA steps (0.0045% of 22 mA) about the last crossing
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

dc irep $lower $upper 1u
let level = v(cmp) / v(vddd)
meas dc flip when level = 0.5
let decision_ma = flip * 1000
echo "decision_ma = $&decision_ma"

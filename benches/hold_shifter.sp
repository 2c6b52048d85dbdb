hold_shifter switching delays at the corner's vddd

* SUPPLIES AND DONE
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vdone done_drive 0 pulse(0 {vddd} 20n 1n 1n 100n 400n)
rdone done_drive done 50

* SWITCH GATES ON HOLD AND HOLD_N
chold hold 0 5p
chold_n hold_n 0 5p

xshift vcc vddd 0 done hold hold_n hold_shifter

.control
save v(done) v(hold) v(hold_n) v(vcc) v(vddd)
tran 0.02n 240n
let input = v(vddd)[0] / 2
let output = v(vcc)[0] / 2
meas tran hold_rise trig v(done) val=$&input rise=1 targ v(hold) val=$&output rise=1
meas tran hold_n_fall trig v(done) val=$&input rise=1 targ v(hold_n) val=$&output fall=1
meas tran hold_fall trig v(done) val=$&input fall=1 targ v(hold) val=$&output fall=1
meas tran hold_n_rise trig v(done) val=$&input fall=1 targ v(hold_n) val=$&output rise=1
meas tran hold_high find v(hold) at=115n
let delays = vector(4)
let delays[0] = hold_rise
let delays[1] = hold_n_fall
let delays[2] = hold_fall
let delays[3] = hold_n_rise
let worst_delay_ns = vecmax(delays) * 1e9
let hold_high_fraction = hold_high / v(vcc)[0]
echo "worst_delay_ns = $&worst_delay_ns"
echo "hold_high_fraction = $&hold_high_fraction"
let order_rise_ns = (hold_rise - hold_n_fall) * 1e9
let order_fall_ns = (hold_n_rise - hold_fall) * 1e9
echo "order_rise_ns = $&order_rise_ns"
echo "order_fall_ns = $&order_fall_ns"
.endc
.end

beitaperdriver cascode base voltage against the common-base base current

* SUPPLIES
vcc vcc 0 {vdd}
vcc_pa vcc_pa 0 {vdd}
vddd vddd 0 {vddd}
vnref nref 0 1.0
idiode 0 vbias 2.6m

* BASE CURRENT
* Positive is drawn from vcas by the common-base bases, negative is pushed in
* when avalanche reverses it.
ibase vcas 0 0

xbias vcc vcc_pa vddd 0 nref vbias vcas 0 bias

.control
dc ibase -600u 600u 10u
let drop = v(vcc_pa) - v(vcas)
meas dc pushed when drop = 0.3
meas dc drawn when drop = 0.5
meas dc unloaded find drop at=0
let unloaded_v = unloaded
let pushed_ua = -pushed * 1e6
let drawn_ua = drawn * 1e6
echo "unloaded_v = $&unloaded_v"
echo "pushed_ua = $&pushed_ua"
echo "drawn_ua = $&drawn_ua"
.endc
.end

beitaperdriver model parameters, drive sweep of cell 4 at 10 GHz

* BIAS
* vbias is held at the calibrated value that the trim search of the cells deck
* found. The DAC and comparator would triple the run time, and one unit's base
* current under drive barely moves vbias against the feed's 60 kohm.
vcc_pa vcc_pa 0 {vdd}
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vbias vbias 0 {vbias_cal}
xbias vcc vcc_pa vddd 0 0 vbias vcas 0 bias

* STEPPED TONE AT THE BASE TAP
* 13 steps of 6 ns from 2 ns, the first two small-signal, then 1.5 dB apart from
* 0.1 V peak. The last 2 ns of each step are measured, as in the driver's own
* compression bench, so the curve holds the same bias shift under drive.
venvelope envelope 0 pwl(
+ 0 0  1.9e-09 0  2.1e-09 0.030000  8e-09 0.030000
+ 8.1e-09 0.050000  1.4e-08 0.050000  1.41e-08 0.100000  2e-08 0.100000
+ 2.01e-08 0.118850  2.6e-08 0.118850  2.61e-08 0.141254  3.2e-08 0.141254
+ 3.21e-08 0.167880  3.8e-08 0.167880  3.81e-08 0.199526  4.4e-08 0.199526
+ 4.41e-08 0.237137  5e-08 0.237137  5.01e-08 0.281838  5.6e-08 0.281838
+ 5.61e-08 0.334965  6.2e-08 0.334965  6.21e-08 0.398107  6.8e-08 0.398107
+ 6.81e-08 0.473151  7.4e-08 0.473151  7.41e-08 0.562341  8e-08 0.562341 )
bdrive b4 0 v = v(envelope) * sin(6.283185307e10 * time)

* OTHER CELLS AT REST
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vc1 vcc_pa c1 0
vc2 vcc_pa c2 0
vc3 vcc_pa c3 0

* LOAD OF CELL 4
* Every unit of the driver sees 600 ohm, its share of the taper's 20 mS.
lfeed4 vcc_pa c4 1u
cblock4 c4 out4 1u
rload out4 0 600

xcore b1 b2 b3 b4 c1 c2 c3 c4 vbias vcas 0 ndpa_core

.control
save v(b4) v(out4)
* 3 ps keeps 33 points a period for the fundamental
tran 3p 80n 0 3p
set wr_singlescale
linearize v(b4) v(out4)
wrdata drive.txt v(b4) v(out4)
.endc
.end

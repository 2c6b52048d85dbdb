.param code=32

* SUPPLIES AND REFERENCE
vcc_pa vcc_pa 0 {vdd}
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vddd/2}
iref vcc iref 100u

* CODE PINS
.include benches/code_pins.inc

* BIAS AND CALIBRATION
* The same blocks and nets as in beitaperdriver, without the lines
xdac vcc vddd 0 iref nref code5 code4 code3 code2 code1 code0 vbias dac
xbias vcc vcc_pa vddd 0 nref vbias vcas hold bias
xreplica vbias vcas rep 0 hold hold_n replica
xcomparator vcc vddd 0 nref rep cmp hold hold_n comparator
xshifter vcc vddd 0 done hold hold_n hold_shifter

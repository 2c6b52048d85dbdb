beitaperdriver output compression at 10 GHz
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

* STEPPED TONE
* The envelope is the source's EMF, so each level is twice the amplitude of its
* available power. Steps of 6 ns from 2 ns, with 0.1 ns ramps: -18 and -17 dBm
* for the small-signal gain, then 1 dB steps from -7 to 0 dBm, which hold every
* corner's compression point and its 6 dBm output. The post reads the steps from
* this pwl in run.sp and stops if they differ in length.
venvelope envelope 0 pwl(
+ 0 0  2n 0  2.1n 0.079621  8n 0.079621
+ 8.1n 0.089337  14n 0.089337  14.1n 0.282508  20n 0.282508
+ 20.1n 0.316979  26n 0.316979  26.1n 0.355656  32n 0.355656
+ 32.1n 0.399052  38n 0.399052  38.1n 0.447744  44n 0.447744
+ 44.1n 0.502377  50n 0.502377  50.1n 0.563677  56n 0.563677
+ 56.1n 0.632456  62n 0.632456 )
bdrive drive 0 v = v(envelope) * sin(6.283185307e10 * time)
rsource drive rf_in 50

* MODULATOR
rload rf_out 0 50
cpad rf_out 0 80f

xdut rf_in rf_out vcc_pa vcc vddd 0 iref code5 code4 code3 code2 code1 code0 cmp done beitaperdriver

.control
.include benches/trim.inc

* DEVICE VOLTAGES UNDER DRIVE
save v(rf_out) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4) v(xdut.xcore.mid1_1) v(xdut.xcore.emit1_1) v(xdut.xcore.emit1_2) v(xdut.xcore.mid1_2) v(xdut.xcore.emit1_3)
save v(xdut.xcore.emit1_4) v(xdut.xcore.mid1_3) v(xdut.xcore.emit1_5) v(xdut.xcore.emit1_6) v(xdut.xcore.mid1_4) v(xdut.xcore.emit1_7) v(xdut.xcore.emit1_8) v(xdut.xcore.mid1_5) v(xdut.xcore.emit1_9) v(xdut.xcore.emit1_10)
save v(xdut.xcore.mid1_6) v(xdut.xcore.emit1_11) v(xdut.xcore.emit1_12) v(xdut.xcore.mid1_7) v(xdut.xcore.emit1_13) v(xdut.xcore.emit1_14) v(xdut.xcore.mid1_8) v(xdut.xcore.emit1_15) v(xdut.xcore.emit1_16) v(xdut.xcore.mid1_9)
save v(xdut.xcore.emit1_17) v(xdut.xcore.emit1_18) v(xdut.xcore.mid1_10) v(xdut.xcore.emit1_19) v(xdut.xcore.emit1_20) v(xdut.xcore.mid1_11) v(xdut.xcore.emit1_21) v(xdut.xcore.emit1_22) v(xdut.xcore.mid1_12) v(xdut.xcore.emit1_23)
save v(xdut.xcore.emit1_24) v(xdut.xcore.mid2_1) v(xdut.xcore.emit2_1) v(xdut.xcore.emit2_2) v(xdut.xcore.mid2_2) v(xdut.xcore.emit2_3) v(xdut.xcore.emit2_4) v(xdut.xcore.mid2_3) v(xdut.xcore.emit2_5) v(xdut.xcore.emit2_6)
save v(xdut.xcore.mid3_1) v(xdut.xcore.emit3_1) v(xdut.xcore.emit3_2) v(xdut.xcore.mid3_2) v(xdut.xcore.emit3_3) v(xdut.xcore.emit3_4) v(xdut.xcore.mid4_1) v(xdut.xcore.emit4_1) v(xdut.xcore.emit4_2)
* The trim search's reset puts back the deck's own solver, so KLU is chosen
* here, after it, for the transient alone
option klu
tran 2p 62n 0 2p
* Elementwise maximum as (a + b + |a - b|) / 2 over the three devices of every pair
let vce = v(xdut.c1) - v(xdut.xcore.mid1_1)
foreach pair 1 2 3 4 5 6 7 8 9 10 11 12
  let vdev = v(xdut.c1) - v(xdut.xcore.mid1_$pair)
  let vce = (vce + vdev + abs(vce - vdev)) / 2
  let first = 2 * $pair - 1
  let second = 2 * $pair
  let vdev = v(xdut.xcore.mid1_$pair) - v(xdut.xcore.emit1_$&first)
  let vce = (vce + vdev + abs(vce - vdev)) / 2
  let vdev = v(xdut.xcore.mid1_$pair) - v(xdut.xcore.emit1_$&second)
  let vce = (vce + vdev + abs(vce - vdev)) / 2
end
foreach pair 1 2 3
  let vdev = v(xdut.c2) - v(xdut.xcore.mid2_$pair)
  let vce = (vce + vdev + abs(vce - vdev)) / 2
  let first = 2 * $pair - 1
  let second = 2 * $pair
  let vdev = v(xdut.xcore.mid2_$pair) - v(xdut.xcore.emit2_$&first)
  let vce = (vce + vdev + abs(vce - vdev)) / 2
  let vdev = v(xdut.xcore.mid2_$pair) - v(xdut.xcore.emit2_$&second)
  let vce = (vce + vdev + abs(vce - vdev)) / 2
end
foreach pair 1 2
  let vdev = v(xdut.c3) - v(xdut.xcore.mid3_$pair)
  let vce = (vce + vdev + abs(vce - vdev)) / 2
  let first = 2 * $pair - 1
  let second = 2 * $pair
  let vdev = v(xdut.xcore.mid3_$pair) - v(xdut.xcore.emit3_$&first)
  let vce = (vce + vdev + abs(vce - vdev)) / 2
  let vdev = v(xdut.xcore.mid3_$pair) - v(xdut.xcore.emit3_$&second)
  let vce = (vce + vdev + abs(vce - vdev)) / 2
end
foreach pair 1
  let vdev = v(xdut.c4) - v(xdut.xcore.mid4_$pair)
  let vce = (vce + vdev + abs(vce - vdev)) / 2
  let first = 2 * $pair - 1
  let second = 2 * $pair
  let vdev = v(xdut.xcore.mid4_$pair) - v(xdut.xcore.emit4_$&first)
  let vce = (vce + vdev + abs(vce - vdev)) / 2
  let vdev = v(xdut.xcore.mid4_$pair) - v(xdut.xcore.emit4_$&second)
  let vce = (vce + vdev + abs(vce - vdev)) / 2
end
set wr_singlescale
linearize v(rf_out) vce
wrdata compression.txt v(rf_out) vce
.endc
.end

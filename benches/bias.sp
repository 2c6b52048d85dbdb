bias vbias and V_CAS at the reset code's current

* SUPPLIES AND REFERENCE
* Every source ramps up from zero in a transient with no operating point.
* Nodesets on the thermal nodes of a block at the deck's top level do not reach
* the extraction's HBTs, and an operating point without them ends in the
* self-heating NaN at ss_hot and ff_cold, from the junction start and from zero
* alike.
vcc vcc 0 pwl(0 0 2u {vdd})
vcc_pa vcc_pa 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 2u {vddd})
vhold hold 0 0
iref vcc nref pwl(0 0 2u 100u)
xnref nref nref 0 0 sg13_hv_nmos w=150u l=12u ng=50 as=29.4p ad=28.5p ps=175.6u pd=169u   ; the DAC's reference diode

* DAC AT THE RESET CODE
* Code 32 turns on the fixed leg's 128 units and bit 5's 32, 2 uA each, folded 1 to 8 into vbias.
idac vcc vbias pwl(0 0 2u 2.56m)

xbias vcc vcc_pa vddd 0 nref vbias vcas hold bias

.control
save v(vbias) v(vcas) v(vcc_pa) v(xbias.dfeed)
tran 20n 40u uic
meas tran vbias_v find v(vbias) at=40u
meas tran vcas_v find v(vcas) at=40u
meas tran vcc_pa_v find v(vcc_pa) at=40u
meas tran dfeed_v find v(xbias.dfeed) at=40u
let vcas_error_mv = (vcas_v - 0.85 * vcc_pa_v) * 1000
let dummy_feed_mv = (dfeed_v - vbias_v) * 1000
echo "vcas_error_mv = $&vcas_error_mv"
echo "dummy_feed_mv = $&dummy_feed_mv"
.endc
.end

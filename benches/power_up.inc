* SUPPLIES AND REFERENCE
* Every supply and the reference ramp together over 100 ns from zero.
vcc_pa vcc_pa 0 pwl(0 0 100n {vdd})
vcc vcc 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
iref vcc iref pwl(0 0 100n 100u)
vhalf half 0 {vddd/2}

* RF PORTS AT REST
rsource rf_in 0 50
rload rf_out 0 50
cpad rf_out 0 80f

* The HBTs' self-heating stalls trapezoidal steps as the supplies leave zero
* at ff_cold, so the transient integrates with gear. One ff_cold sample still
* stalled on a code step at 1.12 us, and a gmin of 10 pS clears it. Open
* switches leave islands of the unpowered circuit with no path to gnd, so
* 1 Tohm from every node keeps them defined while the supplies ramp.
.options method=gear gmin=1e-11 rshunt=1e12

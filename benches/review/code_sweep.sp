beitaperdriver bias chain at DC over every code
.include circuits/beitaperdriver.spice
.param code=32

* SUPPLIES AND REFERENCE
vcc_pa vcc_pa 0 {vdd}
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
iref vcc iref 100u

* CODE PINS
.include benches/code_pins.inc

* RF PORTS AT REST
rsource rf_in 0 50
rload rf_out 0 50
cpad rf_out 0 80f

xdut rf_in rf_out vcc_pa vcc vddd 0 iref code5 code4 code3 code2 code1 code0 cmp done beitaperdriver

.control
shell rm -f sweep.txt
let code = 0
while code < 64
  alterparam code = $&code
  reset
  op

  * Cells and replica are summed at their common-base collectors, because the
  * choke's branch current can break KCL by mA after gmin stepping
  .include benches/currents.inc
  let level = v(cmp) / v(vddd)
  let vbias = v(xdut.vbias)
  let cascode = v(vcc_pa) - v(xdut.vcas)
  let margin = @n.xdut.xdac.xpout.nsg13_hv_pmos[vsat]

  * largest collector-emitter voltages
  let diode = 0
  foreach unit 1 2 3 4
    let vce = v(xdut.vbias) - v(xdut.xbias.emit_$unit)
    let diode = (diode + vce + abs(diode - vce)) / 2
  end
  let lower = 0
  foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
    let vce = v(xdut.xreplica.mid) - v(xdut.xreplica.emit_$unit)
    let lower = (lower + vce + abs(lower - vce)) / 2
  end
  let upper = v(xdut.rep) - v(xdut.xreplica.mid)

  echo $&code $&cells $&replica $&level $&vbias $&cascode $&margin $&diode $&lower $&upper >> sweep.txt
  let code = code + 1
end
.endc
.end

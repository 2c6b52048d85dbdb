beitaperdriver supply power at the trimmed code during the search, RF off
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

* RF PORTS AT REST
rsource rf_in 0 50
rload rf_out 0 50
cpad rf_out 0 80f

xdut rf_in rf_out vcc_pa vcc vddd 0 iref code5 code4 code3 code2 code1 code0 cmp done beitaperdriver

.control
.include benches/trim.inc

* SEARCH
* The trim search ends in hold, and this bench takes the power with the
* replica and comparator on, as in the search's last step
alterparam done = 0
reset
option noopiter
op

* Currents at the operating point. Cells and replica are summed at their
* common-base collectors, because the choke's branch current can break KCL by
* mA after gmin stepping. The bias diode's feed is the DAC's output PMOS.
.include benches/currents.inc
let diode = abs(@n.xdut.xdac.xpout.nsg13_hv_pmos[ids])
let cells_ma = cells * 1000
let replica_ma = replica * 1000
let diode_ma = diode * 1000
let replica_mw = replica * v(vcc) * 1000
let diode_mw = diode * v(vcc) * 1000
echo "cells_ma = $&cells_ma"
echo "replica_ma = $&replica_ma"
echo "diode_ma = $&diode_ma"
echo "replica_mw = $&replica_mw"
echo "diode_mw = $&diode_mw"
set replica_fed = $&replica_mw
set diode_fed = $&diode_mw

* SUPPLIES FROM A TRANSIENT
save v(vcc) v(vddd) i(vcc) i(vcc_pa) i(vddd) l.xdut.xchoke.xl.lcoil#branch
tran 1n 200n
meas tran ivcc avg i(vcc) from=100n to=200n
meas tran ivcc_pa avg i(vcc_pa) from=100n to=200n
meas tran ivddd avg i(vddd) from=100n to=200n
meas tran icells avg l.xdut.xchoke.xl.lcoil#branch from=100n to=200n
let supply = v(vcc)[0]
let logic = v(vddd)[0]
let vcc_mw = -ivcc * supply * 1000
let vcc_pa_mw = -ivcc_pa * supply * 1000
let vddd_uw = -ivddd * logic * 1e6
let cells_mw = icells * supply * 1000
let divider_mw = vcc_pa_mw - cells_mw
let rest_mw = vcc_mw - $replica_fed - $diode_fed
let total_mw = vcc_mw + vcc_pa_mw + vddd_uw / 1000
echo "vcc_mw = $&vcc_mw"
echo "vcc_pa_mw = $&vcc_pa_mw"
echo "vddd_uw = $&vddd_uw"
echo "cells_mw = $&cells_mw"
echo "divider_mw = $&divider_mw"
echo "rest_mw = $&rest_mw"
echo "total_mw = $&total_mw"
.endc
.end

beitaperdriver power-up calibration with the controller, into hold

.include circuits/beitaperdriver.spice

.include benches/power_up.inc

* RESET
* Reset is released at 1010 ns, halfway through a clock cycle. The bias chain
* is still drifting by several percent 100 ns after the supplies are up, so the
* power-up reset is held for 1 us.
vreset reset_drive 0 pwl(0 0 1010n 0 1010.1n {vddd})
rreset reset_drive rst_n 50

.include benches/controller.inc

xdut rf_in rf_out vcc_pa vcc vddd 0 iref code5 code4 code3 code2 code1 code0 cmp done beitaperdriver

.control
* KLU takes 51 s where the default solver takes 93 s for a sample at tt, with
* the same figures to every printed digit
option klu
save v(rst_n) v(done) v(cmp) v(half) v(vcc_pa) v(vcc) v(vddd) i(vcc_pa) i(vcc) i(vddd) l.xdut.xchoke.xl.lcoil#branch
* The run starts unpowered (uic), so no operating point is solved at zero
* supply. A step of at most 2 ns moves no figure by more than 0.004% from 1 ns.
tran 100p 1800n 0 2n uic

* The choke carries the cells' current alone, so it is measured there
let cells = l.xdut.xchoke.xl.lcoil#branch * 1000
let supply = -(i(vcc_pa) * v(vcc_pa) + i(vcc) * v(vcc) + i(vddd) * v(vddd))
meas tran precal_current_ma avg cells from=980n to=1005n
meas tran t_done when v(done)=v(half) rise=1
let last_start = t_done - 20e-9
meas tran last_cycle_ma avg cells from=$&last_start to=$&t_done

* IN HOLD
* Done rises 27 cycles after release, near 1540 ns, and the cells settle
* within 0.02% by 1700 ns
meas tran cell_current_ma avg cells from=1700n to=1800n
meas tran power_w avg supply from=1700n to=1800n
let power_mw = power_w * 1000
let cycles = floor((t_done - 1000e-9) / 20e-9)
echo "power_mw = $&power_mw"
echo "cycles = $&cycles"
.endc
.end

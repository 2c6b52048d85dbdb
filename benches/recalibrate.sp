beitaperdriver recalibration from hold after a reset pulse

.include circuits/beitaperdriver.spice

.include benches/power_up.inc

* RESET
* The power-up reset is released at 1010 ns and done rises near 1540 ns. At
* 1810 ns, in hold, rst_n falls for 1 us, which drops done and brings the
* replica and comparator back before the second search.
vreset reset_drive 0 pwl(0 0 1010n 0 1010.1n {vddd} 1810n {vddd} 1810.1n 0 2810n 0 2810.1n {vddd})
rreset reset_drive rst_n 50

.include benches/controller.inc

xdut rf_in rf_out vcc_pa vcc vddd 0 iref code5 code4 code3 code2 code1 code0 cmp done beitaperdriver

.control
option klu
save v(done) v(half) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) l.xdut.xchoke.xl.lcoil#branch
tran 100p 3600n 0 2n uic

let cells = l.xdut.xchoke.xl.lcoil#branch * 1000
meas tran t_first when v(done)=v(half) rise=1
meas tran t_second when v(done)=v(half) rise=2
meas tran first_current_ma avg cells from=1700n to=1800n
meas tran second_current_ma avg cells from=3500n to=3600n

* CODES IN HOLD
let first_code = 0
let second_code = 0
let threshold = v(half)[0]
foreach bit 5 4 3 2 1 0
  meas tran first_bit find v(code$bit) at=1790n
  meas tran second_bit find v(code$bit) at=3590n
  let weight = 2 ^ $bit
  let first_code = first_code + weight * (first_bit gt threshold)
  let second_code = second_code + weight * (second_bit gt threshold)
end
let code_step = abs(second_code - first_code)
echo "first_code = $&first_code"
echo "second_code = $&second_code"
echo "code_step = $&code_step"
.endc
.end

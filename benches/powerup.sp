beitaperdriver thin-oxide device voltages through power-up, a code step and hold

.include circuits/beitaperdriver.spice

.include benches/power_up.inc

* CODE PINS
* The reset code 32 follows vddd up. At 1 us, when the bias has settled, the
* code steps to 63, which switches five bits at once and takes the replica
* about 20% above its target.
vcode5 code5_drive 0 pwl(0 0 100n {vddd})
vcode4 code4_drive 0 pwl(0 0 1000n 0 1000.1n {vddd})
vcode3 code3_drive 0 pwl(0 0 1000n 0 1000.1n {vddd})
vcode2 code2_drive 0 pwl(0 0 1000n 0 1000.1n {vddd})
vcode1 code1_drive 0 pwl(0 0 1000n 0 1000.1n {vddd})
vcode0 code0_drive 0 pwl(0 0 1000n 0 1000.1n {vddd})
rcode5 code5_drive code5 50
rcode4 code4_drive code4 50
rcode3 code3_drive code3 50
rcode2 code2_drive code2 50
rcode1 code1_drive code1 50
rcode0 code0_drive code0 50

* DONE PIN
* done rises 200 ns after the code step, once the replica has settled, and
* the run goes on through hold
vdone done_drive 0 pwl(0 0 1200n 0 1200.1n {vddd})
rdone done_drive done 50

xdut rf_in rf_out vcc_pa vcc vddd 0 iref code5 code4 code3 code2 code1 code0 cmp done beitaperdriver

.control
* Terminals of every thin-oxide device, the sense node for the settling, and hold
save v(vcc) v(vddd) v(cmp) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
save v(xdut.xcomparator.load1) v(xdut.xcomparator.load2) v(xdut.xcomparator.cas1) v(xdut.xcomparator.cas2)
save v(xdut.xcomparator.pcas_mid) v(xdut.xcomparator.fold) v(xdut.xcomparator.out1) v(xdut.xcomparator.clamp_well)
save v(xdut.xcomparator.clamp_ref) v(xdut.xcomparator.pbias) v(xdut.xcomparator.high) v(xdut.xcomparator.highb)
save v(xdut.xdac.sfix) v(xdut.xdac.src5) v(xdut.xdac.src4) v(xdut.xdac.src3) v(xdut.xdac.src2) v(xdut.xdac.src1) v(xdut.xdac.src0)
save v(xdut.rep) v(done) v(xdut.hold) v(xdut.hold_n) v(xdut.xbias.demit)
* The run starts unpowered (uic), so no operating point is solved at zero supply
tran 100p 1500n 0 1n uic

* The dummy's follower loop also rests with no current, so its start-up is
* shown by the dummy half's emitter at the end of the power-up reset
meas tran dummy_emitter_v find v(xdut.xbias.demit) at=1000n

set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(vcc) v(vddd) v(cmp) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xcomparator.load1) v(xdut.xcomparator.load2) v(xdut.xcomparator.cas1) v(xdut.xcomparator.cas2)
+ v(xdut.xcomparator.pcas_mid) v(xdut.xcomparator.fold) v(xdut.xcomparator.out1) v(xdut.xcomparator.clamp_well)
+ v(xdut.xcomparator.clamp_ref) v(xdut.xcomparator.pbias) v(xdut.xcomparator.high) v(xdut.xcomparator.highb)
+ v(xdut.xdac.sfix) v(xdut.xdac.src5) v(xdut.xdac.src4) v(xdut.xdac.src3) v(xdut.xdac.src2) v(xdut.xdac.src1) v(xdut.xdac.src0)
+ v(xdut.rep) v(done) v(xdut.hold) v(xdut.hold_n)
.endc
.end

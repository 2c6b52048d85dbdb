replica current at the reset code, search phase

* SUPPLY AND CASCODE
vcas vcas 0 {0.8*vdd}
vhold hold 0 0
vhold_n hold_n 0 {vdd}

* BIAS DIODE AT THE RESET CODE
* The DAC's nominal 2.44 mA at code 32 into four halves of the replica's unit,
* diode-connected with the bias block's feed, so vbias follows the corner as in
* the driver and the replica is judged at its 9 to 1 ratio.
idac 0 vbias 2.44m
rstep vbias 0 1meg   ; a path for source stepping, which fails at three corners with the bare current source
xfeed vbias dbase 0 rppd w=1u l=114u
xdio_1 vbias dbase demit_1 0 npn13G2 Nx=1
xdio_2 vbias dbase demit_2 0 npn13G2 Nx=1
xdio_3 vbias dbase demit_3 0 npn13G2 Nx=1
xdio_4 vbias dbase demit_4 0 npn13G2 Nx=1
xrd_1 demit_1 0 0 rppd w=5u l=3.01u
xrd_2 demit_2 0 0 rppd w=5u l=3.01u
xrd_3 demit_3 0 0 rppd w=5u l=3.01u
xrd_4 demit_4 0 0 rppd w=5u l=3.01u
.nodeset v(xdio_1.t)=0 v(xdio_2.t)=0 v(xdio_3.t)=0 v(xdio_4.t)=0

* COLLECTORS AT THE SENSE RESISTOR'S DROP, 22 MA INTO 11.36 OHM
vsense supply 0 {vdd - 0.25}
vrep supply rep 0

* The replica sits one level down, as in the driver, because signoff reads
* xreplica.xce_1.t at the top level as a net of the flat extraction and the
* thermal nodesets would be lost.
.subckt bench vbias vcas rep hold hold_n
xreplica vbias vcas rep 0 hold hold_n replica
.ends bench
xbench vbias vcas rep hold hold_n bench
.nodeset v(xbench.xreplica.xce_1.t)=0
.nodeset v(xbench.xreplica.xce_2.t)=0
.nodeset v(xbench.xreplica.xce_3.t)=0
.nodeset v(xbench.xreplica.xce_4.t)=0
.nodeset v(xbench.xreplica.xce_5.t)=0
.nodeset v(xbench.xreplica.xce_6.t)=0
.nodeset v(xbench.xreplica.xce_7.t)=0
.nodeset v(xbench.xreplica.xce_8.t)=0
.nodeset v(xbench.xreplica.xce_9.t)=0
.nodeset v(xbench.xreplica.xce_10.t)=0
.nodeset v(xbench.xreplica.xce_11.t)=0
.nodeset v(xbench.xreplica.xce_12.t)=0
.nodeset v(xbench.xreplica.xce_13.t)=0
.nodeset v(xbench.xreplica.xce_14.t)=0
.nodeset v(xbench.xreplica.xce_15.t)=0
.nodeset v(xbench.xreplica.xce_16.t)=0
.nodeset v(xbench.xreplica.xce_17.t)=0
.nodeset v(xbench.xreplica.xce_18.t)=0
.nodeset v(xbench.xreplica.xce_19.t)=0
.nodeset v(xbench.xreplica.xce_20.t)=0
.nodeset v(xbench.xreplica.xce_21.t)=0
.nodeset v(xbench.xreplica.xce_22.t)=0
.nodeset v(xbench.xreplica.xce_23.t)=0
.nodeset v(xbench.xreplica.xce_24.t)=0
.nodeset v(xbench.xreplica.xce_25.t)=0
.nodeset v(xbench.xreplica.xce_26.t)=0
.nodeset v(xbench.xreplica.xce_27.t)=0
.nodeset v(xbench.xreplica.xce_28.t)=0
.nodeset v(xbench.xreplica.xce_29.t)=0
.nodeset v(xbench.xreplica.xce_30.t)=0
.nodeset v(xbench.xreplica.xce_31.t)=0
.nodeset v(xbench.xreplica.xce_32.t)=0
.nodeset v(xbench.xreplica.xce_33.t)=0
.nodeset v(xbench.xreplica.xce_34.t)=0
.nodeset v(xbench.xreplica.xce_35.t)=0
.nodeset v(xbench.xreplica.xce_36.t)=0
.nodeset v(xbench.xreplica.xcb_1.t)=0
.nodeset v(xbench.xreplica.xcb_2.t)=0
.nodeset v(xbench.xreplica.xcb_3.t)=0
.nodeset v(xbench.xreplica.xcb_4.t)=0
.nodeset v(xbench.xreplica.xcb_5.t)=0
.nodeset v(xbench.xreplica.xcb_6.t)=0
.nodeset v(xbench.xreplica.xcb_7.t)=0
.nodeset v(xbench.xreplica.xcb_8.t)=0
.nodeset v(xbench.xreplica.xcb_9.t)=0
.nodeset v(xbench.xreplica.xcb_10.t)=0
.nodeset v(xbench.xreplica.xcb_11.t)=0
.nodeset v(xbench.xreplica.xcb_12.t)=0
.nodeset v(xbench.xreplica.xcb_13.t)=0
.nodeset v(xbench.xreplica.xcb_14.t)=0
.nodeset v(xbench.xreplica.xcb_15.t)=0
.nodeset v(xbench.xreplica.xcb_16.t)=0
.nodeset v(xbench.xreplica.xcb_17.t)=0
.nodeset v(xbench.xreplica.xcb_18.t)=0
.nodeset v(xbench.xreplica.xced_1.t)=0
.nodeset v(xbench.xreplica.xced_2.t)=0
.nodeset v(xbench.xreplica.xced_3.t)=0
.nodeset v(xbench.xreplica.xced_4.t)=0
.nodeset v(xbench.xreplica.xcbd_1.t)=0
.nodeset v(xbench.xreplica.xcbd_2.t)=0

.control
op
let current_ma = i(vrep) * 1000
let vbias_v = v(vbias)
echo "current_ma = $&current_ma"
echo "vbias_v = $&vbias_v"
.endc
.end

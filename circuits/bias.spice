.subckt bias vcc vcc_pa vddd gnd nref vbias vcas hold

* BIAS DIODE
xfeed_1 vbias feed_1 gnd rppd w=1u l=11.40u   ; 60 kohm / 2 pairs in ten pieces, as in cell 3
xfeed_2 feed_1 feed_2 gnd rppd w=1u l=11.40u
xfeed_3 feed_2 feed_3 gnd rppd w=1u l=11.40u
xfeed_4 feed_3 feed_4 gnd rppd w=1u l=11.40u
xfeed_5 feed_4 feed_5 gnd rppd w=1u l=11.40u
xfeed_6 feed_5 feed_6 gnd rppd w=1u l=11.40u
xfeed_7 feed_6 feed_7 gnd rppd w=1u l=11.40u
xfeed_8 feed_7 feed_8 gnd rppd w=1u l=11.40u
xfeed_9 feed_8 feed_9 gnd rppd w=1u l=11.40u
xfeed_10 feed_9 base gnd rppd w=1u l=11.40u
xdio_1 vbias base emit_1 gnd npn13G2 Nx=1   ; same half unit as the cells, two pairs
xre_1 emit_1 gnd gnd rppd w=5u l=3.01u
xdio_2 vbias base emit_2 gnd npn13G2 Nx=1
xre_2 emit_2 gnd gnd rppd w=5u l=3.01u
xdio_3 vbias base emit_3 gnd npn13G2 Nx=1
xre_3 emit_3 gnd gnd rppd w=5u l=3.01u
xdio_4 vbias base emit_4 gnd npn13G2 Nx=1
xre_4 emit_4 gnd gnd rppd w=5u l=3.01u
xcbias vbias gnd cap_cmim w=50u l=50u   ; 3.7 pF

* CASCODE BASE
* A divider from vcc_pa sources and sinks the common-base base currents and keeps
* its drop by ratio. A sink from nref into one rppd followed the sheet resistance
* instead and reached 0.51 V below vcc_pa at ss_hot, so vcc and nref do not serve it.
xrcas_top vcc_pa vcas gnd rppd w=4u l=8.99u   ; 600 ohm
xrcas_bot vcas gnd gnd rppd w=4u l=52.19u   ; 3.4 kohm, 0.375 V drop at 2.5 V
xccas vcas gnd cap_cmim w=40u l=40u   ; 2.4 pF

* BASE-CURRENT DUMMY
* In hold the replica's 36 halves stop drawing base current through vbias,
* which would lift the bias diode's current by 0.6 to 3.8%. One half at the
* replica's density and feed drop runs from vddd at all times. A matched pair
* of followers sets its feed to vbias and carries its base current from a
* sense diode, and 36 times that current is drawn from vbias in hold alone.
xqd vddd dbase demit gnd npn13G2 Nx=1   ; a replica half, collector on vddd for power
xrd demit gnd gnd rppd w=5u l=3.01u   ; 170 ohm as in the halves
xdfeed_1 dfeed dfeed_1 gnd rppd w=1u l=45.6u   ; 60 kohm x 2, one half's share of the replica's feed
xdfeed_2 dfeed_1 dfeed_2 gnd rppd w=1u l=45.6u
xdfeed_3 dfeed_2 dfeed_3 gnd rppd w=1u l=45.6u
xdfeed_4 dfeed_3 dfeed_4 gnd rppd w=1u l=45.6u
xdfeed_5 dfeed_4 dfeed_5 gnd rppd w=1u l=45.6u
xdfeed_6 dfeed_5 dfeed_6 gnd rppd w=1u l=45.6u
xdfeed_7 dfeed_6 dfeed_7 gnd rppd w=1u l=45.6u
xdfeed_8 dfeed_7 dfeed_8 gnd rppd w=1u l=45.6u
xdfeed_9 dfeed_8 dfeed_9 gnd rppd w=1u l=45.6u
xdfeed_10 dfeed_9 dbase gnd rppd w=1u l=45.6u

* followers
* The diode sits on vbias and the follower on the dummy's feed. Both carry the
* base current, so their gate-source voltages cancel. Wide for weak inversion,
* which keeps the stack inside 2.375 V at ss_hot.
xfdiode dgate dgate vbias gnd sg13_hv_nmos w=40u l=2u ng=4 as=8.5p ad=7.6p ps=50u pd=44u
xfollow dsense dgate dfeed gnd sg13_hv_nmos w=40u l=2u ng=4 as=8.5p ad=7.6p ps=50u pd=44u
xpsense dsense dsense vcc vcc sg13_hv_pmos w=20u l=2u ng=2 as=4.4p ad=3.8p ps=27u pd=22u
xpcopy dgate dsense vcc vcc sg13_hv_pmos w=20u l=2u ng=2 as=4.4p ad=3.8p ps=27u pd=22u   ; 1 to 1 into the diode

* start-up
* The loop also rests with no current. While the sense carries less than
* 0.17 uA, the detector loses to the 0.67 uA pull-down and the kick device
* charges the diode's gate. Once running, kick_n sits at vcc and the kick is off.
xkick_sink kick_n nref gnd gnd sg13_hv_nmos w=1u l=12u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 0.67 uA, a third of a reference unit
xdetect kick_n dsense vcc vcc sg13_hv_pmos w=80u l=2u ng=8 as=16.4p ad=15.2p ps=104u pd=91u   ; 4 times the sense
xkick dgate kick_n vcc vcc sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sink
* The switch closes while hold is high.
xpmirror dmirror dsense vcc vcc sg13_hv_pmos w=120u l=2u ng=12 as=24p ad=23p ps=150u pd=140u   ; 6 times the sense
xnmirror dmirror dmirror gnd gnd sg13_hv_nmos w=8u l=2u ng=2 as=1.8p ad=1.5p ps=13u pd=10u
xnsink dsink dmirror gnd gnd sg13_hv_nmos w=48u l=2u ng=12 as=9.6p ad=9.1p ps=62u pd=58u   ; 6 again, 36 halves in all
xsw_sink vbias hold dsink gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; gate hold
.ends bias

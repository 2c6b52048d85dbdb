.subckt bias vcc vcc_pa gnd nref vbias vcas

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
cwire_vbias vbias gnd 150f

* CASCODE BASE
* A divider from vcc_pa sources and sinks the common-base base currents and keeps
* its drop by ratio. A sink from nref into one rppd followed the sheet resistance
* instead and reached 0.51 V below vcc_pa at ss_hot, so vcc and nref are unused here.
xrcas_top vcc_pa vcas gnd rppd w=4u l=8.99u   ; 600 ohm
xrcas_bot vcas gnd gnd rppd w=4u l=52.19u   ; 3.4 kohm, 0.375 V drop at 2.5 V
xccas vcas gnd cap_cmim w=40u l=40u   ; 2.4 pF
cwire_vcas vcas gnd 150f
.ends bias

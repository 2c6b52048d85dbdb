.subckt replica vbias vcas rep gnd hold hold_n

* HOLD SWITCHES
* The feed switch is on while hold_n is high, during a search. Its 5.7 ohm at
* ss_hot is 0.17% of the 3.3 kohm feed, which the cells' feeds do not have.
* The base switch is on while hold is high, so no current flows in hold. With
* no current mid would float up to vcas and leave 1.75 V across the halves, so
* a 10 uA sink keeps the common-base devices on and mid a Vbe under vcas.
xsw_feed vbias hold_n feed_0 gnd sg13_hv_nmos w=1600u l=0.45u ng=64 as=309p ad=304p ps=1675u pd=1624u   ; gate hold_n
xsw_base base hold gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; gate hold
xsw_mid mid hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; gate hold
xrmid mid_sink gnd gnd rhigh w=0.5u l=36.8u   ; 100 kohm

* BASE FEED
xfeed_1 feed_0 feed_1 gnd rppd w=2u l=2.305u   ; 60 kohm / 18 pairs in ten pieces, 2 um wide for the width draw
xfeed_2 feed_1 feed_2 gnd rppd w=2u l=2.305u
xfeed_3 feed_2 feed_3 gnd rppd w=2u l=2.305u
xfeed_4 feed_3 feed_4 gnd rppd w=2u l=2.305u
xfeed_5 feed_4 feed_5 gnd rppd w=2u l=2.305u
xfeed_6 feed_5 feed_6 gnd rppd w=2u l=2.305u
xfeed_7 feed_6 feed_7 gnd rppd w=2u l=2.305u
xfeed_8 feed_7 feed_8 gnd rppd w=2u l=2.305u
xfeed_9 feed_8 feed_9 gnd rppd w=2u l=2.305u
xfeed_10 feed_9 base gnd rppd w=2u l=2.305u

* UNITS
xce_1 mid base emit_1 gnd npn13G2 Nx=1   ; 36 halves of 0.61 mA, the cells' unit, as 18 pairs that leave 4 mW of the 125 mW at tt
xre_1 emit_1 gnd gnd rppd w=5u l=3.01u   ; 170 ohm as in the cells
xce_2 mid base emit_2 gnd npn13G2 Nx=1
xre_2 emit_2 gnd gnd rppd w=5u l=3.01u
xce_3 mid base emit_3 gnd npn13G2 Nx=1
xre_3 emit_3 gnd gnd rppd w=5u l=3.01u
xce_4 mid base emit_4 gnd npn13G2 Nx=1
xre_4 emit_4 gnd gnd rppd w=5u l=3.01u
xce_5 mid base emit_5 gnd npn13G2 Nx=1
xre_5 emit_5 gnd gnd rppd w=5u l=3.01u
xce_6 mid base emit_6 gnd npn13G2 Nx=1
xre_6 emit_6 gnd gnd rppd w=5u l=3.01u
xce_7 mid base emit_7 gnd npn13G2 Nx=1
xre_7 emit_7 gnd gnd rppd w=5u l=3.01u
xce_8 mid base emit_8 gnd npn13G2 Nx=1
xre_8 emit_8 gnd gnd rppd w=5u l=3.01u
xce_9 mid base emit_9 gnd npn13G2 Nx=1
xre_9 emit_9 gnd gnd rppd w=5u l=3.01u
xce_10 mid base emit_10 gnd npn13G2 Nx=1
xre_10 emit_10 gnd gnd rppd w=5u l=3.01u
xce_11 mid base emit_11 gnd npn13G2 Nx=1
xre_11 emit_11 gnd gnd rppd w=5u l=3.01u
xce_12 mid base emit_12 gnd npn13G2 Nx=1
xre_12 emit_12 gnd gnd rppd w=5u l=3.01u
xce_13 mid base emit_13 gnd npn13G2 Nx=1
xre_13 emit_13 gnd gnd rppd w=5u l=3.01u
xce_14 mid base emit_14 gnd npn13G2 Nx=1
xre_14 emit_14 gnd gnd rppd w=5u l=3.01u
xce_15 mid base emit_15 gnd npn13G2 Nx=1
xre_15 emit_15 gnd gnd rppd w=5u l=3.01u
xce_16 mid base emit_16 gnd npn13G2 Nx=1
xre_16 emit_16 gnd gnd rppd w=5u l=3.01u
xce_17 mid base emit_17 gnd npn13G2 Nx=1
xre_17 emit_17 gnd gnd rppd w=5u l=3.01u
xce_18 mid base emit_18 gnd npn13G2 Nx=1
xre_18 emit_18 gnd gnd rppd w=5u l=3.01u
xce_19 mid base emit_19 gnd npn13G2 Nx=1
xre_19 emit_19 gnd gnd rppd w=5u l=3.01u
xce_20 mid base emit_20 gnd npn13G2 Nx=1
xre_20 emit_20 gnd gnd rppd w=5u l=3.01u
xce_21 mid base emit_21 gnd npn13G2 Nx=1
xre_21 emit_21 gnd gnd rppd w=5u l=3.01u
xce_22 mid base emit_22 gnd npn13G2 Nx=1
xre_22 emit_22 gnd gnd rppd w=5u l=3.01u
xce_23 mid base emit_23 gnd npn13G2 Nx=1
xre_23 emit_23 gnd gnd rppd w=5u l=3.01u
xce_24 mid base emit_24 gnd npn13G2 Nx=1
xre_24 emit_24 gnd gnd rppd w=5u l=3.01u
xce_25 mid base emit_25 gnd npn13G2 Nx=1
xre_25 emit_25 gnd gnd rppd w=5u l=3.01u
xce_26 mid base emit_26 gnd npn13G2 Nx=1
xre_26 emit_26 gnd gnd rppd w=5u l=3.01u
xce_27 mid base emit_27 gnd npn13G2 Nx=1
xre_27 emit_27 gnd gnd rppd w=5u l=3.01u
xce_28 mid base emit_28 gnd npn13G2 Nx=1
xre_28 emit_28 gnd gnd rppd w=5u l=3.01u
xce_29 mid base emit_29 gnd npn13G2 Nx=1
xre_29 emit_29 gnd gnd rppd w=5u l=3.01u
xce_30 mid base emit_30 gnd npn13G2 Nx=1
xre_30 emit_30 gnd gnd rppd w=5u l=3.01u
xce_31 mid base emit_31 gnd npn13G2 Nx=1
xre_31 emit_31 gnd gnd rppd w=5u l=3.01u
xce_32 mid base emit_32 gnd npn13G2 Nx=1
xre_32 emit_32 gnd gnd rppd w=5u l=3.01u
xce_33 mid base emit_33 gnd npn13G2 Nx=1
xre_33 emit_33 gnd gnd rppd w=5u l=3.01u
xce_34 mid base emit_34 gnd npn13G2 Nx=1
xre_34 emit_34 gnd gnd rppd w=5u l=3.01u
xce_35 mid base emit_35 gnd npn13G2 Nx=1
xre_35 emit_35 gnd gnd rppd w=5u l=3.01u
xce_36 mid base emit_36 gnd npn13G2 Nx=1
xre_36 emit_36 gnd gnd rppd w=5u l=3.01u
xcb_1 rep vcas mid gnd npn13G2 Nx=1
xcb_2 rep vcas mid gnd npn13G2 Nx=1
xcb_3 rep vcas mid gnd npn13G2 Nx=1
xcb_4 rep vcas mid gnd npn13G2 Nx=1
xcb_5 rep vcas mid gnd npn13G2 Nx=1
xcb_6 rep vcas mid gnd npn13G2 Nx=1
xcb_7 rep vcas mid gnd npn13G2 Nx=1
xcb_8 rep vcas mid gnd npn13G2 Nx=1
xcb_9 rep vcas mid gnd npn13G2 Nx=1
xcb_10 rep vcas mid gnd npn13G2 Nx=1
xcb_11 rep vcas mid gnd npn13G2 Nx=1
xcb_12 rep vcas mid gnd npn13G2 Nx=1
xcb_13 rep vcas mid gnd npn13G2 Nx=1
xcb_14 rep vcas mid gnd npn13G2 Nx=1
xcb_15 rep vcas mid gnd npn13G2 Nx=1
xcb_16 rep vcas mid gnd npn13G2 Nx=1
xcb_17 rep vcas mid gnd npn13G2 Nx=1
xcb_18 rep vcas mid gnd npn13G2 Nx=1
.ends replica

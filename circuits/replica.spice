.subckt replica vbias vcas rep gnd hold hold_n

* HOLD SWITCHES
* The feed switch is on while hold_n is high, during a search. Its 5.7 ohm at
* ss_hot is 0.17% of the 3.3 kohm feed, which the cells' feeds do not have.
* The base switch is on while hold is high, so no current flows in hold. With
* no current a mid would float up to vcas and leave 1.75 V across its halves,
* so every pair's mid has its own switch to one 10 uA sink, which keeps the
* common-base devices on and every mid a Vbe under vcas. The switches are off
* during a search and leave the pairs' mids apart, as the cells' are.
xsw_feed vbias hold_n feed_0 gnd sg13_hv_nmos w=1600u l=0.45u ng=64 as=309p ad=304p ps=1675u pd=1624u   ; gate hold_n
xsw_base base hold gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; gate hold
xsw_mid_1 mid_1 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; gate hold, 0.56 uA a pair in hold
xsw_mid_2 mid_2 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw_mid_3 mid_3 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw_mid_4 mid_4 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw_mid_5 mid_5 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw_mid_6 mid_6 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw_mid_7 mid_7 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw_mid_8 mid_8 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw_mid_9 mid_9 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw_mid_10 mid_10 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw_mid_11 mid_11 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw_mid_12 mid_12 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw_mid_13 mid_13 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw_mid_14 mid_14 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw_mid_15 mid_15 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw_mid_16 mid_16 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw_mid_17 mid_17 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw_mid_18 mid_18 hold mid_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrmid mid_sink gnd gnd rhigh w=0.5u l=36.8u   ; 100 kohm, 10 uA for the 18 mids together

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

* PAIRS
xce_1 mid_1 base emit_1 gnd npn13G2 Nx=1   ; 36 halves of 0.61 mA, the cells' unit, as 18 pairs that leave 4 mW of the 125 mW at tt
xre_1 emit_1 gnd gnd rppd w=5u l=3.01u   ; 170 ohm as in the cells
xcpk_1 emit_1 gnd cap_cmim w=4.04u l=4.04u   ; 25 fF as in the cells, so the pair column draws and extracts as theirs
xce_2 mid_1 base emit_2 gnd npn13G2 Nx=1
xre_2 emit_2 gnd gnd rppd w=5u l=3.01u
xcpk_2 emit_2 gnd cap_cmim w=4.04u l=4.04u
xce_3 mid_2 base emit_3 gnd npn13G2 Nx=1
xre_3 emit_3 gnd gnd rppd w=5u l=3.01u
xcpk_3 emit_3 gnd cap_cmim w=4.04u l=4.04u
xce_4 mid_2 base emit_4 gnd npn13G2 Nx=1
xre_4 emit_4 gnd gnd rppd w=5u l=3.01u
xcpk_4 emit_4 gnd cap_cmim w=4.04u l=4.04u
xce_5 mid_3 base emit_5 gnd npn13G2 Nx=1
xre_5 emit_5 gnd gnd rppd w=5u l=3.01u
xcpk_5 emit_5 gnd cap_cmim w=4.04u l=4.04u
xce_6 mid_3 base emit_6 gnd npn13G2 Nx=1
xre_6 emit_6 gnd gnd rppd w=5u l=3.01u
xcpk_6 emit_6 gnd cap_cmim w=4.04u l=4.04u
xce_7 mid_4 base emit_7 gnd npn13G2 Nx=1
xre_7 emit_7 gnd gnd rppd w=5u l=3.01u
xcpk_7 emit_7 gnd cap_cmim w=4.04u l=4.04u
xce_8 mid_4 base emit_8 gnd npn13G2 Nx=1
xre_8 emit_8 gnd gnd rppd w=5u l=3.01u
xcpk_8 emit_8 gnd cap_cmim w=4.04u l=4.04u
xce_9 mid_5 base emit_9 gnd npn13G2 Nx=1
xre_9 emit_9 gnd gnd rppd w=5u l=3.01u
xcpk_9 emit_9 gnd cap_cmim w=4.04u l=4.04u
xce_10 mid_5 base emit_10 gnd npn13G2 Nx=1
xre_10 emit_10 gnd gnd rppd w=5u l=3.01u
xcpk_10 emit_10 gnd cap_cmim w=4.04u l=4.04u
xce_11 mid_6 base emit_11 gnd npn13G2 Nx=1
xre_11 emit_11 gnd gnd rppd w=5u l=3.01u
xcpk_11 emit_11 gnd cap_cmim w=4.04u l=4.04u
xce_12 mid_6 base emit_12 gnd npn13G2 Nx=1
xre_12 emit_12 gnd gnd rppd w=5u l=3.01u
xcpk_12 emit_12 gnd cap_cmim w=4.04u l=4.04u
xce_13 mid_7 base emit_13 gnd npn13G2 Nx=1
xre_13 emit_13 gnd gnd rppd w=5u l=3.01u
xcpk_13 emit_13 gnd cap_cmim w=4.04u l=4.04u
xce_14 mid_7 base emit_14 gnd npn13G2 Nx=1
xre_14 emit_14 gnd gnd rppd w=5u l=3.01u
xcpk_14 emit_14 gnd cap_cmim w=4.04u l=4.04u
xce_15 mid_8 base emit_15 gnd npn13G2 Nx=1
xre_15 emit_15 gnd gnd rppd w=5u l=3.01u
xcpk_15 emit_15 gnd cap_cmim w=4.04u l=4.04u
xce_16 mid_8 base emit_16 gnd npn13G2 Nx=1
xre_16 emit_16 gnd gnd rppd w=5u l=3.01u
xcpk_16 emit_16 gnd cap_cmim w=4.04u l=4.04u
xce_17 mid_9 base emit_17 gnd npn13G2 Nx=1
xre_17 emit_17 gnd gnd rppd w=5u l=3.01u
xcpk_17 emit_17 gnd cap_cmim w=4.04u l=4.04u
xce_18 mid_9 base emit_18 gnd npn13G2 Nx=1
xre_18 emit_18 gnd gnd rppd w=5u l=3.01u
xcpk_18 emit_18 gnd cap_cmim w=4.04u l=4.04u
xce_19 mid_10 base emit_19 gnd npn13G2 Nx=1
xre_19 emit_19 gnd gnd rppd w=5u l=3.01u
xcpk_19 emit_19 gnd cap_cmim w=4.04u l=4.04u
xce_20 mid_10 base emit_20 gnd npn13G2 Nx=1
xre_20 emit_20 gnd gnd rppd w=5u l=3.01u
xcpk_20 emit_20 gnd cap_cmim w=4.04u l=4.04u
xce_21 mid_11 base emit_21 gnd npn13G2 Nx=1
xre_21 emit_21 gnd gnd rppd w=5u l=3.01u
xcpk_21 emit_21 gnd cap_cmim w=4.04u l=4.04u
xce_22 mid_11 base emit_22 gnd npn13G2 Nx=1
xre_22 emit_22 gnd gnd rppd w=5u l=3.01u
xcpk_22 emit_22 gnd cap_cmim w=4.04u l=4.04u
xce_23 mid_12 base emit_23 gnd npn13G2 Nx=1
xre_23 emit_23 gnd gnd rppd w=5u l=3.01u
xcpk_23 emit_23 gnd cap_cmim w=4.04u l=4.04u
xce_24 mid_12 base emit_24 gnd npn13G2 Nx=1
xre_24 emit_24 gnd gnd rppd w=5u l=3.01u
xcpk_24 emit_24 gnd cap_cmim w=4.04u l=4.04u
xce_25 mid_13 base emit_25 gnd npn13G2 Nx=1
xre_25 emit_25 gnd gnd rppd w=5u l=3.01u
xcpk_25 emit_25 gnd cap_cmim w=4.04u l=4.04u
xce_26 mid_13 base emit_26 gnd npn13G2 Nx=1
xre_26 emit_26 gnd gnd rppd w=5u l=3.01u
xcpk_26 emit_26 gnd cap_cmim w=4.04u l=4.04u
xce_27 mid_14 base emit_27 gnd npn13G2 Nx=1
xre_27 emit_27 gnd gnd rppd w=5u l=3.01u
xcpk_27 emit_27 gnd cap_cmim w=4.04u l=4.04u
xce_28 mid_14 base emit_28 gnd npn13G2 Nx=1
xre_28 emit_28 gnd gnd rppd w=5u l=3.01u
xcpk_28 emit_28 gnd cap_cmim w=4.04u l=4.04u
xce_29 mid_15 base emit_29 gnd npn13G2 Nx=1
xre_29 emit_29 gnd gnd rppd w=5u l=3.01u
xcpk_29 emit_29 gnd cap_cmim w=4.04u l=4.04u
xce_30 mid_15 base emit_30 gnd npn13G2 Nx=1
xre_30 emit_30 gnd gnd rppd w=5u l=3.01u
xcpk_30 emit_30 gnd cap_cmim w=4.04u l=4.04u
xce_31 mid_16 base emit_31 gnd npn13G2 Nx=1
xre_31 emit_31 gnd gnd rppd w=5u l=3.01u
xcpk_31 emit_31 gnd cap_cmim w=4.04u l=4.04u
xce_32 mid_16 base emit_32 gnd npn13G2 Nx=1
xre_32 emit_32 gnd gnd rppd w=5u l=3.01u
xcpk_32 emit_32 gnd cap_cmim w=4.04u l=4.04u
xce_33 mid_17 base emit_33 gnd npn13G2 Nx=1
xre_33 emit_33 gnd gnd rppd w=5u l=3.01u
xcpk_33 emit_33 gnd cap_cmim w=4.04u l=4.04u
xce_34 mid_17 base emit_34 gnd npn13G2 Nx=1
xre_34 emit_34 gnd gnd rppd w=5u l=3.01u
xcpk_34 emit_34 gnd cap_cmim w=4.04u l=4.04u
xce_35 mid_18 base emit_35 gnd npn13G2 Nx=1
xre_35 emit_35 gnd gnd rppd w=5u l=3.01u
xcpk_35 emit_35 gnd cap_cmim w=4.04u l=4.04u
xce_36 mid_18 base emit_36 gnd npn13G2 Nx=1
xre_36 emit_36 gnd gnd rppd w=5u l=3.01u
xcpk_36 emit_36 gnd cap_cmim w=4.04u l=4.04u
xcb_1 rep vcas mid_1 gnd npn13G2 Nx=1   ; 1.22 mA, the pair's collector current
xcb_2 rep vcas mid_2 gnd npn13G2 Nx=1
xcb_3 rep vcas mid_3 gnd npn13G2 Nx=1
xcb_4 rep vcas mid_4 gnd npn13G2 Nx=1
xcb_5 rep vcas mid_5 gnd npn13G2 Nx=1
xcb_6 rep vcas mid_6 gnd npn13G2 Nx=1
xcb_7 rep vcas mid_7 gnd npn13G2 Nx=1
xcb_8 rep vcas mid_8 gnd npn13G2 Nx=1
xcb_9 rep vcas mid_9 gnd npn13G2 Nx=1
xcb_10 rep vcas mid_10 gnd npn13G2 Nx=1
xcb_11 rep vcas mid_11 gnd npn13G2 Nx=1
xcb_12 rep vcas mid_12 gnd npn13G2 Nx=1
xcb_13 rep vcas mid_13 gnd npn13G2 Nx=1
xcb_14 rep vcas mid_14 gnd npn13G2 Nx=1
xcb_15 rep vcas mid_15 gnd npn13G2 Nx=1
xcb_16 rep vcas mid_16 gnd npn13G2 Nx=1
xcb_17 rep vcas mid_17 gnd npn13G2 Nx=1
xcb_18 rep vcas mid_18 gnd npn13G2 Nx=1

* DUMMY COLUMNS
* A pair column at each end of the drawn row, tied off so it carries no
* current. Every device keeps a net of its own (the outer half's emitter
* serves as the common-base collector), so LVS neither merges nor drops them
* and their thermal nodes get nodesets, without which an HBT at zero bias
* stops the operating point with the self-heating NaN.
xced_1 gnd gnd emitd_1 gnd npn13G2 Nx=1   ; left column, outer half
xred_1 emitd_1 gnd gnd rppd w=5u l=3.01u
xcpkd_1 emitd_1 gnd cap_cmim w=4.04u l=4.04u
xced_2 gnd gnd emitd_2 gnd npn13G2 Nx=1
xred_2 emitd_2 gnd gnd rppd w=5u l=3.01u
xcpkd_2 emitd_2 gnd cap_cmim w=4.04u l=4.04u
xcbd_1 emitd_1 gnd gnd gnd npn13G2 Nx=1
xced_3 gnd gnd emitd_3 gnd npn13G2 Nx=1   ; right column
xred_3 emitd_3 gnd gnd rppd w=5u l=3.01u
xcpkd_3 emitd_3 gnd cap_cmim w=4.04u l=4.04u
xced_4 gnd gnd emitd_4 gnd npn13G2 Nx=1   ; outer half
xred_4 emitd_4 gnd gnd rppd w=5u l=3.01u
xcpkd_4 emitd_4 gnd cap_cmim w=4.04u l=4.04u
xcbd_2 emitd_4 gnd gnd gnd npn13G2 Nx=1
.ends replica

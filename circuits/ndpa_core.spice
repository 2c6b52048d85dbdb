.subckt ndpa_core b1 b2 b3 b4 c1 c2 c3 c4 vbias vcas gnd

* CELL 1
xcs1 b1 base1 cap_cmim w=27.71u l=27.71u   ; 97 fF a pair, divider near 0.88
xfeed1_1 vbias feed1_1 gnd rppd w=1u l=1.67u   ; 60 kohm / N pairs as ten equal pieces, so their sheet draws average
xfeed1_2 feed1_1 feed1_2 gnd rppd w=1u l=1.67u
xfeed1_3 feed1_2 feed1_3 gnd rppd w=1u l=1.67u
xfeed1_4 feed1_3 feed1_4 gnd rppd w=1u l=1.67u
xfeed1_5 feed1_4 feed1_5 gnd rppd w=1u l=1.67u
xfeed1_6 feed1_5 feed1_6 gnd rppd w=1u l=1.67u
xfeed1_7 feed1_6 feed1_7 gnd rppd w=1u l=1.67u
xfeed1_8 feed1_7 feed1_8 gnd rppd w=1u l=1.67u
xfeed1_9 feed1_8 feed1_9 gnd rppd w=1u l=1.67u
xfeed1_10 feed1_9 base1 gnd rppd w=1u l=1.67u
xce1_1 mid1_1 base1 emit1_1 gnd npn13G2 Nx=1   ; 0.61 mA a half; the two halves of a pair draw their areas apart and run further from high injection, which halves the cells-to-replica sigma
xre1_1 emit1_1 gnd gnd rppd w=5u l=3.01u   ; 170 ohm, twice the pair's 85 ohm, keeps the pair's transconductance
xcpk1_1 emit1_1 gnd cap_cmim w=4.04u l=4.04u   ; 25 fF across RE (4.3 ps) lifts the unit toward 18 GHz against the lines' loss, flat within 1 dB at every corner
xce1_2 mid1_1 base1 emit1_2 gnd npn13G2 Nx=1
xre1_2 emit1_2 gnd gnd rppd w=5u l=3.01u
xcpk1_2 emit1_2 gnd cap_cmim w=4.04u l=4.04u
xce1_3 mid1_2 base1 emit1_3 gnd npn13G2 Nx=1
xre1_3 emit1_3 gnd gnd rppd w=5u l=3.01u
xcpk1_3 emit1_3 gnd cap_cmim w=4.04u l=4.04u
xce1_4 mid1_2 base1 emit1_4 gnd npn13G2 Nx=1
xre1_4 emit1_4 gnd gnd rppd w=5u l=3.01u
xcpk1_4 emit1_4 gnd cap_cmim w=4.04u l=4.04u
xce1_5 mid1_3 base1 emit1_5 gnd npn13G2 Nx=1
xre1_5 emit1_5 gnd gnd rppd w=5u l=3.01u
xcpk1_5 emit1_5 gnd cap_cmim w=4.04u l=4.04u
xce1_6 mid1_3 base1 emit1_6 gnd npn13G2 Nx=1
xre1_6 emit1_6 gnd gnd rppd w=5u l=3.01u
xcpk1_6 emit1_6 gnd cap_cmim w=4.04u l=4.04u
xce1_7 mid1_4 base1 emit1_7 gnd npn13G2 Nx=1
xre1_7 emit1_7 gnd gnd rppd w=5u l=3.01u
xcpk1_7 emit1_7 gnd cap_cmim w=4.04u l=4.04u
xce1_8 mid1_4 base1 emit1_8 gnd npn13G2 Nx=1
xre1_8 emit1_8 gnd gnd rppd w=5u l=3.01u
xcpk1_8 emit1_8 gnd cap_cmim w=4.04u l=4.04u
xce1_9 mid1_5 base1 emit1_9 gnd npn13G2 Nx=1
xre1_9 emit1_9 gnd gnd rppd w=5u l=3.01u
xcpk1_9 emit1_9 gnd cap_cmim w=4.04u l=4.04u
xce1_10 mid1_5 base1 emit1_10 gnd npn13G2 Nx=1
xre1_10 emit1_10 gnd gnd rppd w=5u l=3.01u
xcpk1_10 emit1_10 gnd cap_cmim w=4.04u l=4.04u
xce1_11 mid1_6 base1 emit1_11 gnd npn13G2 Nx=1
xre1_11 emit1_11 gnd gnd rppd w=5u l=3.01u
xcpk1_11 emit1_11 gnd cap_cmim w=4.04u l=4.04u
xce1_12 mid1_6 base1 emit1_12 gnd npn13G2 Nx=1
xre1_12 emit1_12 gnd gnd rppd w=5u l=3.01u
xcpk1_12 emit1_12 gnd cap_cmim w=4.04u l=4.04u
xce1_13 mid1_7 base1 emit1_13 gnd npn13G2 Nx=1
xre1_13 emit1_13 gnd gnd rppd w=5u l=3.01u
xcpk1_13 emit1_13 gnd cap_cmim w=4.04u l=4.04u
xce1_14 mid1_7 base1 emit1_14 gnd npn13G2 Nx=1
xre1_14 emit1_14 gnd gnd rppd w=5u l=3.01u
xcpk1_14 emit1_14 gnd cap_cmim w=4.04u l=4.04u
xce1_15 mid1_8 base1 emit1_15 gnd npn13G2 Nx=1
xre1_15 emit1_15 gnd gnd rppd w=5u l=3.01u
xcpk1_15 emit1_15 gnd cap_cmim w=4.04u l=4.04u
xce1_16 mid1_8 base1 emit1_16 gnd npn13G2 Nx=1
xre1_16 emit1_16 gnd gnd rppd w=5u l=3.01u
xcpk1_16 emit1_16 gnd cap_cmim w=4.04u l=4.04u
xce1_17 mid1_9 base1 emit1_17 gnd npn13G2 Nx=1
xre1_17 emit1_17 gnd gnd rppd w=5u l=3.01u
xcpk1_17 emit1_17 gnd cap_cmim w=4.04u l=4.04u
xce1_18 mid1_9 base1 emit1_18 gnd npn13G2 Nx=1
xre1_18 emit1_18 gnd gnd rppd w=5u l=3.01u
xcpk1_18 emit1_18 gnd cap_cmim w=4.04u l=4.04u
xce1_19 mid1_10 base1 emit1_19 gnd npn13G2 Nx=1
xre1_19 emit1_19 gnd gnd rppd w=5u l=3.01u
xcpk1_19 emit1_19 gnd cap_cmim w=4.04u l=4.04u
xce1_20 mid1_10 base1 emit1_20 gnd npn13G2 Nx=1
xre1_20 emit1_20 gnd gnd rppd w=5u l=3.01u
xcpk1_20 emit1_20 gnd cap_cmim w=4.04u l=4.04u
xce1_21 mid1_11 base1 emit1_21 gnd npn13G2 Nx=1
xre1_21 emit1_21 gnd gnd rppd w=5u l=3.01u
xcpk1_21 emit1_21 gnd cap_cmim w=4.04u l=4.04u
xce1_22 mid1_11 base1 emit1_22 gnd npn13G2 Nx=1
xre1_22 emit1_22 gnd gnd rppd w=5u l=3.01u
xcpk1_22 emit1_22 gnd cap_cmim w=4.04u l=4.04u
xce1_23 mid1_12 base1 emit1_23 gnd npn13G2 Nx=1
xre1_23 emit1_23 gnd gnd rppd w=5u l=3.01u
xcpk1_23 emit1_23 gnd cap_cmim w=4.04u l=4.04u
xce1_24 mid1_12 base1 emit1_24 gnd npn13G2 Nx=1
xre1_24 emit1_24 gnd gnd rppd w=5u l=3.01u
xcpk1_24 emit1_24 gnd cap_cmim w=4.04u l=4.04u
xcb1_1 c1 vcas mid1_1 gnd npn13G2 Nx=1   ; 1.22 mA, the pair's collector current
xcb1_2 c1 vcas mid1_2 gnd npn13G2 Nx=1
xcb1_3 c1 vcas mid1_3 gnd npn13G2 Nx=1
xcb1_4 c1 vcas mid1_4 gnd npn13G2 Nx=1
xcb1_5 c1 vcas mid1_5 gnd npn13G2 Nx=1
xcb1_6 c1 vcas mid1_6 gnd npn13G2 Nx=1
xcb1_7 c1 vcas mid1_7 gnd npn13G2 Nx=1
xcb1_8 c1 vcas mid1_8 gnd npn13G2 Nx=1
xcb1_9 c1 vcas mid1_9 gnd npn13G2 Nx=1
xcb1_10 c1 vcas mid1_10 gnd npn13G2 Nx=1
xcb1_11 c1 vcas mid1_11 gnd npn13G2 Nx=1
xcb1_12 c1 vcas mid1_12 gnd npn13G2 Nx=1
xcvcas1 vcas gnd cap_cmim w=25u l=25u   ; 0.94 pF beside the common-base devices, against the rail's inductance

* CELL 2
xcs2 b2 base2 cap_cmim w=13.86u l=13.86u
xfeed2_1 vbias feed2_1 gnd rppd w=1u l=7.51u
xfeed2_2 feed2_1 feed2_2 gnd rppd w=1u l=7.51u
xfeed2_3 feed2_2 feed2_3 gnd rppd w=1u l=7.51u
xfeed2_4 feed2_3 feed2_4 gnd rppd w=1u l=7.51u
xfeed2_5 feed2_4 feed2_5 gnd rppd w=1u l=7.51u
xfeed2_6 feed2_5 feed2_6 gnd rppd w=1u l=7.51u
xfeed2_7 feed2_6 feed2_7 gnd rppd w=1u l=7.51u
xfeed2_8 feed2_7 feed2_8 gnd rppd w=1u l=7.51u
xfeed2_9 feed2_8 feed2_9 gnd rppd w=1u l=7.51u
xfeed2_10 feed2_9 base2 gnd rppd w=1u l=7.51u
xce2_1 mid2_1 base2 emit2_1 gnd npn13G2 Nx=1
xre2_1 emit2_1 gnd gnd rppd w=5u l=3.01u
xcpk2_1 emit2_1 gnd cap_cmim w=4.04u l=4.04u
xce2_2 mid2_1 base2 emit2_2 gnd npn13G2 Nx=1
xre2_2 emit2_2 gnd gnd rppd w=5u l=3.01u
xcpk2_2 emit2_2 gnd cap_cmim w=4.04u l=4.04u
xce2_3 mid2_2 base2 emit2_3 gnd npn13G2 Nx=1
xre2_3 emit2_3 gnd gnd rppd w=5u l=3.01u
xcpk2_3 emit2_3 gnd cap_cmim w=4.04u l=4.04u
xce2_4 mid2_2 base2 emit2_4 gnd npn13G2 Nx=1
xre2_4 emit2_4 gnd gnd rppd w=5u l=3.01u
xcpk2_4 emit2_4 gnd cap_cmim w=4.04u l=4.04u
xce2_5 mid2_3 base2 emit2_5 gnd npn13G2 Nx=1
xre2_5 emit2_5 gnd gnd rppd w=5u l=3.01u
xcpk2_5 emit2_5 gnd cap_cmim w=4.04u l=4.04u
xce2_6 mid2_3 base2 emit2_6 gnd npn13G2 Nx=1
xre2_6 emit2_6 gnd gnd rppd w=5u l=3.01u
xcpk2_6 emit2_6 gnd cap_cmim w=4.04u l=4.04u
xcb2_1 c2 vcas mid2_1 gnd npn13G2 Nx=1
xcb2_2 c2 vcas mid2_2 gnd npn13G2 Nx=1
xcb2_3 c2 vcas mid2_3 gnd npn13G2 Nx=1
xcvcas2 vcas damp2 cap_cmim w=14u l=14u   ; 0.29 pF
xrdamp2 damp2 gnd gnd rppd w=10u l=0.62u   ; 20 ohm damps the vcas rail's inductance against the local cap

* CELL 3
xcs3 b3 base3 cap_cmim w=11.31u l=11.31u
xfeed3_1 vbias feed3_1 gnd rppd w=1u l=11.40u
xfeed3_2 feed3_1 feed3_2 gnd rppd w=1u l=11.40u
xfeed3_3 feed3_2 feed3_3 gnd rppd w=1u l=11.40u
xfeed3_4 feed3_3 feed3_4 gnd rppd w=1u l=11.40u
xfeed3_5 feed3_4 feed3_5 gnd rppd w=1u l=11.40u
xfeed3_6 feed3_5 feed3_6 gnd rppd w=1u l=11.40u
xfeed3_7 feed3_6 feed3_7 gnd rppd w=1u l=11.40u
xfeed3_8 feed3_7 feed3_8 gnd rppd w=1u l=11.40u
xfeed3_9 feed3_8 feed3_9 gnd rppd w=1u l=11.40u
xfeed3_10 feed3_9 base3 gnd rppd w=1u l=11.40u
xce3_1 mid3_1 base3 emit3_1 gnd npn13G2 Nx=1
xre3_1 emit3_1 gnd gnd rppd w=5u l=3.01u
xcpk3_1 emit3_1 gnd cap_cmim w=4.04u l=4.04u
xce3_2 mid3_1 base3 emit3_2 gnd npn13G2 Nx=1
xre3_2 emit3_2 gnd gnd rppd w=5u l=3.01u
xcpk3_2 emit3_2 gnd cap_cmim w=4.04u l=4.04u
xce3_3 mid3_2 base3 emit3_3 gnd npn13G2 Nx=1
xre3_3 emit3_3 gnd gnd rppd w=5u l=3.01u
xcpk3_3 emit3_3 gnd cap_cmim w=4.04u l=4.04u
xce3_4 mid3_2 base3 emit3_4 gnd npn13G2 Nx=1
xre3_4 emit3_4 gnd gnd rppd w=5u l=3.01u
xcpk3_4 emit3_4 gnd cap_cmim w=4.04u l=4.04u
xcb3_1 c3 vcas mid3_1 gnd npn13G2 Nx=1
xcb3_2 c3 vcas mid3_2 gnd npn13G2 Nx=1
xcvcas3 vcas damp3 cap_cmim w=14u l=14u
xrdamp3 damp3 gnd gnd rppd w=10u l=0.62u

* CELL 4
xcs4 b4 base4 cap_cmim w=8.00u l=8.00u
xfeed4_1 vbias feed4_1 gnd rppd w=1u l=23.07u
xfeed4_2 feed4_1 feed4_2 gnd rppd w=1u l=23.07u
xfeed4_3 feed4_2 feed4_3 gnd rppd w=1u l=23.07u
xfeed4_4 feed4_3 feed4_4 gnd rppd w=1u l=23.07u
xfeed4_5 feed4_4 feed4_5 gnd rppd w=1u l=23.07u
xfeed4_6 feed4_5 feed4_6 gnd rppd w=1u l=23.07u
xfeed4_7 feed4_6 feed4_7 gnd rppd w=1u l=23.07u
xfeed4_8 feed4_7 feed4_8 gnd rppd w=1u l=23.07u
xfeed4_9 feed4_8 feed4_9 gnd rppd w=1u l=23.07u
xfeed4_10 feed4_9 base4 gnd rppd w=1u l=23.07u
xce4_1 mid4_1 base4 emit4_1 gnd npn13G2 Nx=1
xre4_1 emit4_1 gnd gnd rppd w=5u l=3.01u
xcpk4_1 emit4_1 gnd cap_cmim w=4.04u l=4.04u
xce4_2 mid4_1 base4 emit4_2 gnd npn13G2 Nx=1
xre4_2 emit4_2 gnd gnd rppd w=5u l=3.01u
xcpk4_2 emit4_2 gnd cap_cmim w=4.04u l=4.04u
xcb4_1 c4 vcas mid4_1 gnd npn13G2 Nx=1
xcvcas4 vcas damp4 cap_cmim w=14u l=14u
xrdamp4 damp4 gnd gnd rppd w=10u l=0.62u
.ends ndpa_core

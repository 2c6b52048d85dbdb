.subckt replica vbias vcas rep gnd

* BASE FEED
xfeed_1 vbias feed_1 gnd rppd w=2u l=2.305u   ; 60 kohm / 18 in ten pieces, 2 um wide for the width draw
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
xce_1 mid base emit_1 gnd npn13G2 Nx=1   ; 18 units leave 4 mW of the 125 mW at tt
xre_1 emit_1 gnd gnd rppd w=10u l=3.00u
xce_2 mid base emit_2 gnd npn13G2 Nx=1
xre_2 emit_2 gnd gnd rppd w=10u l=3.00u
xce_3 mid base emit_3 gnd npn13G2 Nx=1
xre_3 emit_3 gnd gnd rppd w=10u l=3.00u
xce_4 mid base emit_4 gnd npn13G2 Nx=1
xre_4 emit_4 gnd gnd rppd w=10u l=3.00u
xce_5 mid base emit_5 gnd npn13G2 Nx=1
xre_5 emit_5 gnd gnd rppd w=10u l=3.00u
xce_6 mid base emit_6 gnd npn13G2 Nx=1
xre_6 emit_6 gnd gnd rppd w=10u l=3.00u
xce_7 mid base emit_7 gnd npn13G2 Nx=1
xre_7 emit_7 gnd gnd rppd w=10u l=3.00u
xce_8 mid base emit_8 gnd npn13G2 Nx=1
xre_8 emit_8 gnd gnd rppd w=10u l=3.00u
xce_9 mid base emit_9 gnd npn13G2 Nx=1
xre_9 emit_9 gnd gnd rppd w=10u l=3.00u
xce_10 mid base emit_10 gnd npn13G2 Nx=1
xre_10 emit_10 gnd gnd rppd w=10u l=3.00u
xce_11 mid base emit_11 gnd npn13G2 Nx=1
xre_11 emit_11 gnd gnd rppd w=10u l=3.00u
xce_12 mid base emit_12 gnd npn13G2 Nx=1
xre_12 emit_12 gnd gnd rppd w=10u l=3.00u
xce_13 mid base emit_13 gnd npn13G2 Nx=1
xre_13 emit_13 gnd gnd rppd w=10u l=3.00u
xce_14 mid base emit_14 gnd npn13G2 Nx=1
xre_14 emit_14 gnd gnd rppd w=10u l=3.00u
xce_15 mid base emit_15 gnd npn13G2 Nx=1
xre_15 emit_15 gnd gnd rppd w=10u l=3.00u
xce_16 mid base emit_16 gnd npn13G2 Nx=1
xre_16 emit_16 gnd gnd rppd w=10u l=3.00u
xce_17 mid base emit_17 gnd npn13G2 Nx=1
xre_17 emit_17 gnd gnd rppd w=10u l=3.00u
xce_18 mid base emit_18 gnd npn13G2 Nx=1
xre_18 emit_18 gnd gnd rppd w=10u l=3.00u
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

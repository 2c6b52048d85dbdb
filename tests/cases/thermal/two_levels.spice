.subckt pair c b e gnd
xlow mid b e gnd npn13G2 Nx=1
xhigh c vcas mid gnd npn13g2 nx=1
rbias vcas gnd 1k
.ends pair

.subckt top c1 c2 b e gnd
xa c1 b e gnd pair
xb c2 b e
+ gnd pair
mswitch c1 b gnd gnd sg13_lv_nmos w=1u l=0.13u
xdiode b gnd gnd
+ npn13G2 Nx=4 ; diode-connected, continued
.ends top

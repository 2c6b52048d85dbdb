* two blocks of fingers as Magic writes them
.subckt pair out in tail gnd vcc
X0 out in tail gnd sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X1 tail in out gnd sg13_hv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=4u pre_layout=0
X2 out in tail gnd sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=2u l=2u pre_layout=0
X3 out out vcc vcc sg13_hv_pmos ad=1p pd=4u as=1p ps=4u
+ w=3u l=1u pre_layout=0
X4 in out gnd rppd l=10u w=2u b=0
C0 out gnd 1.5f
.ends pair

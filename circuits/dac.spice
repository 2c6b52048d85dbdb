.subckt dac vcc vddd gnd iref nref code5 code4 code3 code2 code1 code0 vbias

* REFERENCE DIODE
xrpin iref nref gnd rppd w=2u l=10u   ; keeps the pad off the mirror gates
xnref nref nref gnd gnd sg13_hv_nmos w=150u l=12u ng=50 as=29.4p ad=28.5p ps=175.6u pd=169u   ; 50 units of 3u/12u, large for the comparator's ratio

* LOCAL REFERENCE
* The bits switch against a diode of their own, one mirror away from nref, so
* their gate kicks stay off the comparator's reference and settle within 10 ns.
xnmid pmid nref gnd gnd sg13_hv_nmos w=150u l=12u ng=50 as=29.4p ad=28.5p ps=175.6u pd=169u   ; 100 uA
xpmid pmid pmid vcc vcc sg13_hv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xpcopy local pmid vcc vcc sg13_hv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xnlocal local local gnd gnd sg13_hv_nmos w=50u l=4u ng=50 as=9.8p ad=9.5p ps=71.6u pd=69u   ; 50 units of 1u/4u, short for speed

* SINKS
xsfix pgate local sfix gnd sg13_hv_nmos w=128u l=4u ng=128 as=24.62p ad=24.32p ps=179.2u pd=176.6u   ; 128 units, 0.8 of target
xs5 pgate local src5 gnd sg13_hv_nmos w=32u l=4u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u
xs4 pgate local src4 gnd sg13_hv_nmos w=16u l=4u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xs3 pgate local src3 gnd sg13_hv_nmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xs2 pgate local src2 gnd sg13_hv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xs1 pgate local src1 gnd sg13_hv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xs0 pgate local src0 gnd sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SWITCHES
* Thin-oxide switches are fully on at 1.08 V. The fixed part has its own switch,
* always on, so that every leg loses the same source drop and the weights stay exact.
xwfix sfix vddd gnd gnd sg13_lv_nmos w=256u l=0.13u ng=128 as=49.24p ad=48.64p ps=309.2u pd=304.6u
xw5 src5 code5 gnd gnd sg13_lv_nmos w=64u l=0.13u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xw4 src4 code4 gnd gnd sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xw3 src3 code3 gnd gnd sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xw2 src2 code2 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xw1 src1 code1 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xw0 src0 code0 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FOLDING MIRROR
xpdio pgate pgate vcc vcc sg13_hv_pmos w=200u l=1u ng=4 as=53p ad=38p ps=302.1u pd=201.5u
xpout vbias pgate vcc vcc sg13_hv_pmos w=1600u l=1u ng=32 as=319p ad=304p ps=1713u pd=1612u   ; 1 to 8
.ends dac

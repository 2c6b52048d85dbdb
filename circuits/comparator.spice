.subckt comparator vcc vddd gnd nref rep cmp hold hold_n

* SENSE AND REFERENCE RESISTORS
* The sense resistor is ten pieces of the reference's length, so both run at the
* same field at balance. Their widths set the ratio of 110 (22 mA to 200 uA).
* Kelvin-connect rep at the replica collectors: 0.1 ohm of wire is 0.8% of it.
xrsense_1 vcc rep gnd rppd w=66.12u l=28.61u   ; 11.36 ohm in all, 110 to 1 against the reference
xrsense_2 vcc rep gnd rppd w=66.12u l=28.61u
xrsense_3 vcc rep gnd rppd w=66.12u l=28.61u
xrsense_4 vcc rep gnd rppd w=66.12u l=28.61u
xrsense_5 vcc rep gnd rppd w=66.12u l=28.61u
xrsense_6 vcc rep gnd rppd w=66.12u l=28.61u
xrsense_7 vcc rep gnd rppd w=66.12u l=28.61u
xrsense_8 vcc rep gnd rppd w=66.12u l=28.61u
xrsense_9 vcc rep gnd rppd w=66.12u l=28.61u
xrsense_10 vcc rep gnd rppd w=66.12u l=28.61u
xrref vcc refn gnd rppd w=6u l=28.61u   ; 1249 ohm

* REFERENCE SINK
xnrs nsrc nsink gnd gnd sg13_hv_nmos w=300u l=12u ng=100 as=57.9p ad=57p ps=344.6u pd=338u   ; 100 units, twice iref
xnrc refn ncas nsrc gnd sg13_hv_nmos w=200u l=1u ng=100 as=38.6p ad=38p ps=242.6u pd=238u

* CASCODE GATE
* The stack copies the reference diode's drain voltage onto the sink, which
* otherwise would sit 1.2 V higher and carry up to 1% more.
xncb pcb_sink nref gnd gnd sg13_hv_nmos w=3u l=12u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpcb pcb pcb vcc vcc sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcm ncas pcb vcc vcc sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnca ncas ncas nstk gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnst nstk nstk gnd gnd sg13_hv_nmos w=3u l=12u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* LOCAL BIAS
* The stage currents come from a short diode of their own, which keeps their
* gate area off nref and pcb, whose settling at power-up sets when the whole
* bias chain is ready.
xnlb plocal_sink nref gnd gnd sg13_hv_nmos w=3u l=12u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; 2 uA
xplb plocal plocal vcc vcc sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xplm nlocal plocal vcc vcc sg13_hv_pmos w=10u l=4u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u   ; 10 uA
xnlocal nlocal nlocal gnd gnd sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT STAGE
* Thin-oxide loads run 0.66 V below vcc, which leaves the input pair 0.6 V of
* drain headroom, and none of their terminals is more than 0.8 V from vcc.
xntail tail nlocal gnd gnd sg13_hv_nmos w=64u l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u   ; 160 uA
xnin1 load1 rep tail gnd sg13_hv_nmos w=480u l=3.33u ng=32 as=95.7p ad=91.2p ps=522.8u pd=492.2u   ; wide for gm, large for offset
xnin2 load2 refn tail gnd sg13_hv_nmos w=480u l=3.33u ng=32 as=95.7p ad=91.2p ps=522.8u pd=492.2u
xpl1 load1 load1 vcc vcc sg13_lv_pmos w=32u l=1.6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u   ; short for a fast load pole
xpl2 load2 load2 vcc vcc sg13_lv_pmos w=32u l=1.6u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* SECOND STAGE
* The cascodes hold the thin-oxide mirror drains at the load voltage and keep
* the large mirror drains off out1.
xpm1 cas1 load1 vcc vcc sg13_lv_pmos w=64u l=1.6u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xpm2 cas2 load2 vcc vcc sg13_lv_pmos w=64u l=1.6u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xpc1 out1 pcas cas1 vcc sg13_hv_pmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xpc2 fold pcas cas2 vcc sg13_hv_pmos w=48u l=0.5u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
xnfd fold fold gnd gnd sg13_hv_nmos w=64u l=4.6u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
xnfm out1 fold gnd gnd sg13_hv_nmos w=64u l=4.6u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u

* gate of the mirror cascodes
xnbc pcas nlocal gnd gnd sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 10 uA
xpbc pcas_mid pcas_mid vcc vcc sg13_lv_pmos w=4u l=1.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; load and cascode at their density
xpcc pcas pcas pcas_mid vcc sg13_hv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* CLAMPS
* out1 is held within about 0.7 V of fold, so that it comes back from a large
* overdrive of the other sign within a few ns. The clamps' well follows fold
* one thin-oxide source follower above it, which keeps their junctions within
* about 0.3 V forward and their gates within 1.15 V of the well, at power-up too.
xclup fold fold out1 clamp_well sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcldn out1 out1 fold clamp_well sg13_lv_pmos w=12u l=0.3u as=4.08p ad=4.08p ps=24.68u pd=24.68u   ; wider against its body effect
xpwb clamp_well plocal vcc vcc sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 2 uA
xpwf clamp_ref fold clamp_well clamp_well sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnwd clamp_ref clamp_ref gnd gnd sg13_hv_nmos w=1u l=5.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; holds the follower's drain near fold

* LEVEL SHIFT TO VDDD
xnbp pbias nlocal gnd gnd sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; 20 uA
xpbp pbias pbias vddd vddd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpup high pbias vddd vddd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xndn high out1 gnd gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; trips near fold, small for out1

* OUTPUT BUFFER
xpi1 highb high vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xni1 highb high gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi2 cmp highb vddd vddd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xni2 cmp highb gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HOLD SWITCHES
* hold is high in hold and hold_n is high in search, and each comment names the
* one that gates the switch. nref stays up for the DAC in hold, so the small
* sinks from it are cut in their drains. The reference sink has a gate node of
* its own, tied to nref in search and to gnd in hold. Cut at its cascode, it
* gave up about 1 pC of channel charge to nref as it left saturation, which
* dipped the cells' current by 19% for 300 ns after done. Its two switches must
* never conduct together, so they rely on the shifter's order: hold_n falls
* before hold rises, and hold falls before hold_n rises. On leaving hold the
* gate takes its charge from nref, which settles within 0.1 mV about 0.7 us
* after done falls, inside the reset that precedes a new search.
xhold_nsink nsink hold_n nref gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; hold_n, carries no DC, so nsink equals nref
xhold_nsink_off nsink hold gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; hold, takes the sink's 15 pF gate below threshold within 20 ns
xhold_pcb_sink pcb hold_n pcb_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; hold_n, passes 2 uA within a few mV
xhold_pcb pcb hold_n vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; hold_n, holds a gate node
xhold_ncas ncas hold gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; hold, discharges the reference cascode gate within 10 ns
xhold_plocal_sink plocal hold_n plocal_sink gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; hold_n, passes 2 uA within a few mV
xhold_plocal plocal hold_n vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; hold_n, holds a gate node
xhold_nlocal nlocal hold gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; hold, holds a gate node
xhold_pcas pcas hold_n vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; hold_n, holds a gate node
xhold_out1 out1 hold gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; hold, small against out1
xhold_pbias pbias hold vddd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; hold, an NMOS, so that its edge on leaving hold pulls pbias down, not above vddd
xhold_high high hold gnd gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; hold, the smallest, because high floats for 150 ns after hold
xhold_high_dummy high hold_n high gnd sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; hold_n, dummy that takes back the charge xhold_high leaves on high
.ends comparator

.subckt hold_shifter vcc vddd gnd done hold hold_n

* INPUT INVERTER
xpinv done_n done vddd vddd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; twice the NMOS, its gate sees only 1.08 V at ss
xninv done_n done gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; drives one latch gate

* LATCH
* The pull-downs see only vddd on their gates, so the cross-coupled loads are
* long and narrow, and lose by more than ten to one at 1.08 V, ss_hot. Each
* output follows the side that is pulled down, so hold_n falls at least 5 ns
* before hold rises, and hold falls at least 5 ns before hold_n rises. The
* comparator's switches on nref depend on that order.
xnset latch_n done gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; 180 uA at 1.08 V, ss_hot
xnreset latch done_n gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; as xnset
xpset latch latch_n vcc vcc sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 16 uA fully on at ss_hot
xpreset latch_n latch vcc vcc sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as xpset

* POWER-UP STATE
* Gate capacitors hold latch at gnd and latch_n at vcc while the supplies ramp,
* before done_n is high enough to reset the latch, so hold never rises then.
xcaplatch gnd latch gnd gnd sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 25 fF at 0 V and 66 fF once inverted, three times the driver gate
xcaplatch_n vcc latch_n vcc vcc sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xcaplatch, to vcc

* HOLD DRIVER
* Two stages into 5 pF of switch gates, edges of 1.5 to 3 ns
xpdrive_n drive_n latch vcc vcc sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u   ; fan-out of 5 into the last stage
xndrive_n drive_n latch gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; a third of the PMOS, for equal edges
xphold hold drive_n vcc vcc sg13_hv_pmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u   ; about 4 mA peak into 5 pF at ss_hot
xnhold hold drive_n gnd gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   ; a third of the PMOS, for equal edges

* HOLD_N DRIVER
xpdrive drive latch_n vcc vcc sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u   ; as xpdrive_n
xndrive drive latch_n gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as xndrive_n
xphold_n hold_n drive vcc vcc sg13_hv_pmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u   ; as xphold
xnhold_n hold_n drive gnd gnd sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   ; as xnhold
.ends hold_shifter

.subckt collector_line c1 c2 c3 c4 feed rf_out gnd

* DUMP
xrdump c1 dumpac gnd rppd w=10u l=3.62u   ; 100 ohm, G_C1 = 10 mS
xcdump dumpac gnd cap_cmim w=81.6u l=81.6u   ; 10 pF, 0.16 GHz corner

* TAPERED SECTIONS
xl1 c1 c2 inductor_q15 l=796p   ; 100 ohm
xl2 c2 c3 inductor_q15 l=531p   ; 66.7 ohm
xl3 c3 c4 inductor_q15 l=434p   ; 54.5 ohm
xl4 c4 feed inductor_q15 l=398p   ; 50 ohm, the pad makes up its far half

* TAP CAPACITANCE
* Each tap makes up its sections' share with the extracted core's loading at
* 10 GHz (taps bench). Cell 1 and its wiring put 61 fF on c1, 21 fF over the
* pi end, so c1 has no cap of its own. A half inductor into the dump would take
* the whole 80 fF, but its rising impedance tilted S21 up by 1.5 dB.
xc2 c2 gnd cap_cmim w=7.42u l=7.42u   ; 99.5 fF less cell 2's 16 fF
xc3 c3 gnd cap_cmim w=8.94u l=8.94u   ; 132.5 fF less cell 3's 11 fF
xc4 c4 gnd cap_cmim w=9.81u l=9.81u   ; 152.5 fF less cell 4's 7 fF

* OUTPUT DC BLOCK
xcblock feed rf_out cap_cmim w=115.4u l=115.4u   ; 20 pF, 0.16 GHz corner into 50 ohm
.ends collector_line

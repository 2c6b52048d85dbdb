.subckt base_line rf_in b1 b2 b3 b4 gnd

* SERIES ARMS
* Cell 1 loads its tap with 141 fF, more than a pi end's half section, so the
* line ends in half inductors and every tap carries a whole section's 159 fF.
xl0 rf_in b1 inductor_q15 l=199p
xl1 b1 b2 inductor_q15 l=398p   ; 50 ohm, 40 GHz cutoff
xl2 b2 b3 inductor_q15 l=398p
xl3 b3 b4 inductor_q15 l=398p
xl4 b4 dump inductor_q15 l=199p

* TAP CAPACITANCE
* Each tap makes up 159 fF with the extracted core's loading at 10 GHz (taps bench).
xc1 b1 gnd cap_cmim w=3.39u l=3.39u   ; 18 fF, cell 1 and its wiring add 141 fF
xc2 b2 gnd cap_cmim w=8.82u l=8.82u   ; cell 2 adds 41 fF
xc3 b3 gnd cap_cmim w=9.23u l=9.23u   ; cell 3 adds 30 fF
xc4 b4 gnd cap_cmim w=9.63u l=9.63u   ; cell 4 adds 19 fF

* DUMP
xrdump dump gnd gnd rppd w=10u l=1.67u   ; 50 ohm
.ends base_line

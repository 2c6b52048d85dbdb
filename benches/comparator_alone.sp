comparator decision point on the block alone, nref from an ideal reference

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
iref vcc nref 100u

* REFERENCE DIODE
* The DAC's diode as drawn there, 50 units of 3u/12u, so the sink runs at 200 uA.
xnref nref nref 0 0 sg13_hv_nmos w=150u l=12u ng=50 as=29.4p ad=28.5p ps=175.6u pd=169u

* COMPARATOR IN SEARCH
* An ideal current source stands in for the replica's collectors.
irep rep 0 22m
xcmp vcc vddd 0 nref rep cmp 0 vcc comparator

.control
.include benches/decision_search.inc
.endc
.end

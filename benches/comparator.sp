beitaperdriver comparator decision point against a swept replica current

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
iref vcc iref 100u

* REFERENCE DIODE
* The DAC is here for its reference diode alone, with every bit off and its
* output held where the bias diode would put it.
xdac vcc vddd 0 iref nref 0 0 0 0 0 0 vbias dac
vbias vbias 0 1.1

* COMPARATOR
* The bench current stands in for the replica's collectors, which are a current
* source to the sense resistors.
irep rep 0 22m
xcmp vcc vddd 0 nref rep cmp 0 vcc comparator

.control
.include benches/decision_search.inc
.endc
.end

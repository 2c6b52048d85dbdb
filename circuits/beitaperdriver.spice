.include base_line.spice
.include collector_line.spice
.include choke.spice

.subckt beitaperdriver rf_in rf_out vcc_pa vcc vddd gnd iref code5 code4 code3 code2 code1 code0 cmp done

* RF PATH
xbase rf_in b1 b2 b3 b4 gnd base_line
xcore b1 b2 b3 b4 c1 c2 c3 c4 vbias vcas gnd ndpa_core
xcollector c1 c2 c3 c4 line_end rf_out gnd collector_line
xchoke vcc_pa line_end choke

* BIAS AND CALIBRATION
xdac vcc vddd gnd iref nref code5 code4 code3 code2 code1 code0 vbias dac
xbias vcc vcc_pa vddd gnd nref vbias vcas hold bias
xreplica vbias vcas rep gnd hold hold_n replica
xcomparator vcc vddd gnd nref rep cmp hold hold_n comparator

* HOLD
xshifter vcc vddd gnd done hold hold_n hold_shifter
.ends beitaperdriver

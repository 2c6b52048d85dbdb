.subckt stage in out vdd gnd
xthin out in gnd gnd sg13_lv_nmos w=1u l=0.13u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xthick out in vdd vdd sg13_hv_pmos w=2u l=0.45u
.ends stage

.subckt pair a b vdd gnd
xfirst a mid vdd gnd stage
xsecond mid b vdd gnd stage   ; second stage
.ends pair

xdut in out vcc 0 pair
.control
xlater in out vcc 0 pair
.endc

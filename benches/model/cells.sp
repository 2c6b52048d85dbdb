beitaperdriver model parameters, admittances of the four cells at the calibrated bias
.include benches/model/bias.inc

* CELL PORTS
* Bases sit at 0 V as on the base line. Collectors take vcc_pa through a
* 1 H feed, open down to the lowest frequency of the sweeps, and reach their
* ports through a DC block.
vport1 b1 0 dc 0 ac 1 portnum 1 z0 50
vport2 b2 0 dc 0 ac 1 portnum 2 z0 50
vport3 b3 0 dc 0 ac 1 portnum 3 z0 50
vport4 b4 0 dc 0 ac 1 portnum 4 z0 50
lfeed1 vcc_pa c1 1
lfeed2 vcc_pa c2 1
lfeed3 vcc_pa c3 1
lfeed4 vcc_pa c4 1
cblock1 c1 out1 1u
cblock2 c2 out2 1u
cblock3 c3 out3 1u
cblock4 c4 out4 1u
vport5 out1 0 dc 0 ac 1 portnum 5 z0 50
vport6 out2 0 dc 0 ac 1 portnum 6 z0 50
vport7 out3 0 dc 0 ac 1 portnum 7 z0 50
vport8 out4 0 dc 0 ac 1 portnum 8 z0 50

xcore b1 b2 b3 b4 c1 c2 c3 c4 vbias vcas 0 ndpa_core

.control
set trim_klu
.include benches/trim.inc
let cells = (lfeed1#branch + lfeed2#branch + lfeed3#branch + lfeed4#branch) * 1000
echo "cells_ma = $&cells"
let vbias_cal = v(vbias)
echo "vbias_v = $&vbias_cal"

set wr_singlescale
set wr_vecnames
* The decades below 0.1 GHz resolve the coupling corners, 0.2 GHz steps the
* band's group delay, and 1 GHz steps the eye's spectrum up to 100 GHz.
sp dec 10 1Meg 100Meg
wrdata cells_low.txt Y_1_1 Y_1_5 Y_5_1 Y_5_5 Y_2_2 Y_2_6 Y_6_2 Y_6_6 Y_3_3 Y_3_7 Y_7_3 Y_7_7 Y_4_4 Y_4_8 Y_8_4 Y_8_8
sp lin 100 0.2G 20G
wrdata cells_band.txt Y_1_1 Y_1_5 Y_5_1 Y_5_5 Y_2_2 Y_2_6 Y_6_2 Y_6_6 Y_3_3 Y_3_7 Y_7_3 Y_7_7 Y_4_4 Y_4_8 Y_8_4 Y_8_8
sp lin 80 21G 100G
wrdata cells_high.txt Y_1_1 Y_1_5 Y_5_1 Y_5_5 Y_2_2 Y_2_6 Y_6_2 Y_6_6 Y_3_3 Y_3_7 Y_7_3 Y_7_7 Y_4_4 Y_4_8 Y_8_4 Y_8_8
.endc
.end

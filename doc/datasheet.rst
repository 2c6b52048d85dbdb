beitaperdriver datasheet
========================

beitaperdriver is a 2 to 18 GHz non-uniform distributed driver for an off-chip
optical modulator, in IHP SG13G2. Four npn13G2 cascode cells of 12, 3, 2 and 1
pairs are tapped between a 50 ohm base line and a collector line that tapers from
100 ohm at the dump to 50 ohm at the output, so every cell sees its optimum load
and the same swing. A pair is two common-emitter halves of 0.61 mA, each with
its own 170 ohm rppd emitter resistor and 25 fF peaking cap, under one
common-base device, and each cell takes its signal through a series cap_cmim and
its bias through a ten-piece rppd feed. The lines, the off-core choke and the
dumps are lumped, with every inductor a Q 15 model.

The bias calibrates itself after reset. A 6-bit binary-weighted current DAC sets
the bias diode that feeds the cells and an 18-pair replica cell, and a
continuous-time comparator weighs the replica's current against a multiple of
iref. The controller bias_cal (SystemVerilog) runs a successive-approximation
search on the comparator's decision, one bit every four clock cycles, and
asserts done when the code is found. The target is 22 mA for the four cells.

Once done is high the driver is in hold. A level shifter of thick-oxide devices
(hold_shifter) turns done into hold and hold_n at vcc levels, which open the
replica's feed, ground its bases and switch every branch of the comparator
off, so the replica's 55 mW leave the supply and the code is kept. A
base-current dummy then draws from vbias what the replica's 36 halves drew, so
the settled currents of the bias diode and the cells do not move. As done
rises, the replica's feed switch kicks vbias as it opens, and the cells'
current dips briefly before it settles at the calibrated value. Pulling rst_n
low drops done at once, the replica and comparator come back during the reset,
and the next search starts from the reset code.

Block diagram
-------------

::

              vcc_pa --> choke, 100 nH, off core
                            |
   rf_in --> base line, 50 ohm, half inductors at both ends --> 50 ohm dump
                  |Cs1    |Cs2    |Cs3    |Cs4       series cap_cmim, 97 fF a pair
                cell 1  cell 2  cell 3  cell 4       cascodes of 12, 3, 2 and 1 pairs
                  |       |       |       |
   100 ohm dump <-- collector line, 100 / 66.7 / 54.5 / 50 ohm --> DC block --> rf_out
   (AC coupled)

   iref --> reference mirror --> DAC, code[5:0] --> bias diode, 2 pairs --> vbias
   vbias --> one feed string a cell --> cells 1 to 4 and the replica, 18 pairs
   replica current --> comparator --> cmp
   clk, rst_n, cmp --> bias_cal --> code[5:0], done
   done --> hold_shifter --> hold: replica and comparator off, dummy's sink on vbias

Ports
-----

=========  =========  ======================================================
Port       Direction  Description
=========  =========  ======================================================
rf_in      input      RF input, 50 ohm, held at gnd by the base line's dump
rf_out     output     RF output through an on-chip DC block
vcc_pa     supply     cell current through the off-core choke
vcc        supply     bias, DAC, replica and comparator, same rail as vcc_pa
vddd       supply     DAC switches, comparator output and bias_cal
gnd        ground     one ground, tied to the substrate once
iref       input      reference current into an on-chip NMOS diode
clk        input      controller clock, vddd levels
rst_n      input      active-low reset, vddd levels
done       output     high when calibration has finished, vddd levels
=========  =========  ======================================================

code[5:0], cmp and done join bias_cal to the analog part. They are pins of the
analog top level (circuits/beitaperdriver.spice), so a testbench can also set
the code and the mode directly. cmp rests low in hold.

Operating conditions
--------------------

======================================  =====  =====  =====  ====
Parameter                               Min    Typ    Max    Unit
======================================  =====  =====  =====  ====
vcc_pa and vcc                          2.375  2.5    2.625  V
vddd                                    1.08   1.2    1.32   V
Temperature                             0      27     85     C
iref                                           100           uA
clk frequency                                  50            MHz
Source and load impedance                      50            ohm
Load capacitance (modulator pad)               80            fF
rst_n held low after the supplies       1                    us
rst_n held low to leave hold            1                    us
======================================  =====  =====  =====  ====

The supplies vcc, vcc_pa and vddd must ramp together, as the powerup bench has
them, and vddd must not come up before vcc. With vddd up first the thin-oxide
row fails, because the comparator's output PMOS xpup, on vddd, goes over 1.65 V
while vcc ramps. Its gate (pbias) has no pull-down until vcc has brought up the
comparator's bias. The reset must be held for 1 us because the bias chain is
still drifting by several percent 100 ns after the supplies are up.

Every result below is given at the four corners of the sign-off. The ss corners
take every resistor, capacitor and HBT at wcs, ff_cold takes them at bcs, and
vddd follows the process.

=======  =======  =======  ======  ====  ==============
Corner   Process  vcc (V)  T (C)   vddd  Passives, HBT
=======  =======  =======  ======  ====  ==============
tt       tt       2.5      27      1.2   typical
ss_hot   ss       2.375    85      1.08  wcs
ss_cold  ss       2.375    0       1.08  wcs
ff_cold  ff       2.625    0       1.32  bcs
=======  =======  =======  ======  ====  ==============

Results
-------

The transistor, model-agreement, controller and flow figures are from
``signoff run signoff/beitaperdriver.toml`` and the layout figures from the
drawn blocks' own configurations (signoff/ndpa_core.toml, replica.toml,
bias.toml, dac.toml, comparator.toml and hold_shifter.toml), all as ``bash
.ci/run`` runs them in a clean clone of commit 1a715f4, read from their
spec/table.md and spec/values.csv, and for the model's own figures from the
model bench's logs (spec/model/CORNER/command.log). In that run every block
with transistors (ndpa_core, the replica, the bias block, the DAC, the
comparator and the level shifter) is simulated from its extracted layout
(capacitance only, the bias and calibration blocks with each transistor's
fingers merged into one device), and the lines, dumps, DC blocks, choke and
inductor models are schematics. signoff's table reads "met on the schematic"
for every row that simulates a circuit, because the inductor model has no
layout. The eye figures are from ``make eye`` on commit 8e1a68d, every block
extracted, whose model figures equal those below. The plots are drawn by ``make
datasheet`` from these runs. A corner marked "not run" is one that the
specification does not ask for (power at typical, the hand calculation with
typical element values).

Small signal
~~~~~~~~~~~~

From the sparam bench (.sp from 0.1 to 40 GHz) on the extracted blocks, after the
bench's own trim search and in hold, as the driver runs once calibrated.

=====================================  ==========  ======  =======  =======  =======
Figure, 2 to 18 GHz                    Limit       tt      ss_hot   ss_cold  ff_cold
=====================================  ==========  ======  =======  =======  =======
S21, lowest (dB)                       at least 9  12.03   10.71    11.26    12.52
S11, highest (dB)                      at most -7  -20.06  -14.78   -15.61   -23.10
S22, highest (dB)                      at most -7  -9.65   -8.57    -8.67    -10.96
Group-delay variation (ps)             at most 20  6.29    12.61    12.38    4.21
Gain flatness, stretch (dB)            within 1    0.31    0.95     0.91     0.96
S21 against the hand calculation (dB)  within 1    0.58    not run  not run  not run
=====================================  ==========  ======  =======  =======  =======

.. figure:: sparam.png

   S21 (solid), S11 (dotted), S22 (dashed) and group delay at the four corners.
   The grey band is 2 to 18 GHz, and the black lines are the 9 dB and -7 dB
   limits.

Stability
~~~~~~~~~

From the same sparam runs, on the extracted blocks. The bias has no feedback
amplifier, so the two-port figures are the only stability rows. Its one
self-biased circuit, the base-current dummy's follower loop, has a start-up
whose row is under Hold mode below.

================================================  ===========  =====  ======  =======  =======
Figure                                            Limit        tt     ss_hot  ss_cold  ff_cold
================================================  ===========  =====  ======  =======  =======
Rollett K, lowest, 0.1 to 40 GHz                  above 1      43.6   36.6    37.3     49.8
abs(Delta), highest, 0.1 to 40 GHz                below 1      0.305  0.350   0.355    0.248
Largest intrinsic Vce at the operating point (V)  at most 1.6  1.451  1.390   1.297    1.528
================================================  ===========  =====  ======  =======  =======

Compression
~~~~~~~~~~~

From the compression bench on the extracted blocks, in hold after its trim
search: one transient with a 10 GHz tone stepped through -18 and -17 dBm and
then in 1 dB steps from -7 to 0 dBm of available input power, 6 ns a step with
the last 2 ns measured.

===================================================  ===========  =====  ======  =======  =======
Figure, 10 GHz                                       Limit        tt     ss_hot  ss_cold  ff_cold
===================================================  ===========  =====  ======  =======  =======
Output P1dB (dBm)                                    at least 6   8.32   7.76    8.33     8.59
Input P1dB, available power (dBm)                    printed      -2.81  -1.92   -1.91    -3.80
Largest terminal Vce of the RF devices to 6 dBm (V)  at most 2.0  1.851  1.770   1.856    1.912
===================================================  ===========  =====  ======  =======  =======

The stretch row asks for an output P1dB of at least 8 dBm.

.. figure:: compression.png

   Output power and gain at 10 GHz against available input power at the four
   corners. The solid line is 6 dBm and the dashed line 8 dBm.

Calibration and power
~~~~~~~~~~~~~~~~~~~~~

From the calibrate bench: the whole driver in transistors, every drawn block extracted,
with bias_cal in Icarus through d_cosim, from a 100 ns supply ramp through reset
to done and on into hold, over 10 fixed-seed mismatch samples at each corner.
Done rises 27 cycles after the reset's release, near 1540 ns, and the current
and power after calibration are averaged from 1700 to 1800 ns, in hold. The
current rows give the lowest and highest of the 10 samples, and the power is
that of the nominal run. The matching rows are from the mismatch and
comparator benches with 100 samples at each corner, and the thin-oxide row is
from the powerup bench.

===========================================================  ============  ==============  ==============  ==============  ==============
Figure                                                       Limit         tt              ss_hot          ss_cold         ff_cold
===========================================================  ============  ==============  ==============  ==============  ==============
Cell current after calibration, in hold (mA)                 20.9 to 23.1  21.43 to 22.47  21.74 to 21.97  21.61 to 22.42  21.33 to 22.61
Cell current at the reset code (mA)                          printed       21.91 to 23.00  21.04 to 21.97  21.51 to 22.55  22.60 to 23.78
Calibration time, 50 MHz cycles                              at most 40    27              27              27              27
Power from every supply in hold, RF off (mW)                 at most 125   65.50           not run         not run         not run
Cells-to-replica ratio, sigma (%)                            at most 1.1   0.561           0.543           0.542           0.562
Comparator decision error, sigma (%)                         at most 0.5   0.242           0.230           0.230           0.257
Thin-oxide voltage, supplies together, power-up to hold (V)  at most 1.65  1.364           1.283           1.349           1.487
===========================================================  ============  ==============  ==============  ==============  ==============

The cells-to-replica ratio meets the project's own row of 1.1% at every corner.
With units of one npn13G2 at 1.22 mA it missed that row (three recorded
attempts, runs/attempts/replica_tracking-1 to -3); every unit is now a cascode
pair of two half-current devices, which draw their areas apart at a lower
sensitivity (runs/attempts/replica_tracking-4). Over 300 samples a corner
(``make review`` on commit f09d170, before the hold mode) its sigma was 0.53
to 0.55%. The comparator and thin-oxide rows judge the extracted blocks. The
thin-oxide figures are for the supplies ramping together, as the operating
conditions ask, and the largest is across a DAC switch, gate to drain, as the
supplies settle.

.. figure:: calibration.png

   Cell current of every mismatch sample at the reset code (open) and after
   calibration, in hold (filled), against the 20.9 to 23.1 mA window.

Hold mode
~~~~~~~~~

In hold the replica's feed switch (1600 um, about 6 ohm at ss_hot, on hold_n)
opens, its base rail is pulled to gnd (on hold), and a 10 uA sink, reached
from every pair's mid node through a switch of its own, keeps the off halves
under the card's Vce. Every branch of the comparator is
cut, its reference sink included, and cmp rests low. The base-current dummy is
one replica half at the replica's density, with its collector on vddd and its
base fed from a copy of vbias made by two matched NMOS followers, which carry
its base current. A PMOS mirror copies that current 36 times, one for each of
the replica's halves, into a sink that a switch on hold joins to vbias. The
follower loop is self-biased, so a detector kicks it while it carries no
current. The comparator's reference sink is cut at a gate node of its own, in
the order that the shifter gives (hold_n falls before hold rises), because its
channel charge on nref otherwise dipped the cells by 19% for 300 ns.

The figures are from the same sign-off run. Power in hold is from the
calibrate bench's nominal run, the change into hold and the current at the
other end of the temperature range from the hold bench (a DC bench that
trims as the controller does, compares the last search step with hold, then
sweeps the temperature to the other end of the range in equal steps of at
most 5 C with the code held), 10 samples a corner, and the
dummy's start from the powerup bench.

=============================================  =============  ================  ================  ================  ================
Figure                                         Limit          tt                ss_hot            ss_cold           ff_cold
=============================================  =============  ================  ================  ================  ================
Power from every supply in hold, RF off (mW)   at most 70     65.50             61.50             62.32             69.86
Power during the search, trimmed code (mW)     printed        121.79            115.75            115.39            128.07
Change of the cells' current into hold (%)     within 0.5     -0.067 to +0.029  -0.168 to -0.017  -0.124 to -0.002  +0.005 to +0.061
Other end of the range                         none           85 C              0 C               85 C              85 C
Cells' current there, code held, in hold (mA)  20.9 to 23.1   21.45 to 21.97    22.33 to 22.73    21.18 to 21.58    21.72 to 22.18
Dummy half's emitter at 1 us (V)               at least 0.07  0.108             0.114             0.115             0.100
=============================================  =============  ================  ================  ================  ================

The nominal circuit at tt changes by -0.017% into hold (hold_balance_typical,
the row that judges the planted hold fault, which takes it to +0.62%).

The power during the search is from the review bench power (``signoff sim
signoff/beitaperdriver.toml power``) at the trimmed code with done low, on
commit 6016988 with the bias and calibration blocks schematic; it was not run
again on their extractions. Power in hold at ff_cold is 0.14 mW under its row,
and 1.32 mW above the 68.54 mW of that commit; the cause was not isolated.
Moving the temperature with the code held changes the cells' current by -1.04
to -0.79% at tt, +2.30 to +2.79% from ss_hot to 0 C, -2.70 to -2.23% from
ss_cold to 85 C and -0.14 to +0.20% at ff_cold, the drift of
the HBTs and resistors, which the calibration cannot follow. ngspice heats each
device by its own dissipation only, so the die's cooling when the replica's
55 mW leave it is not simulated; at a few kelvin and about 0.1% a kelvin it
stays inside the 3% budget that the drift row leaves.

Pulling rst_n low drops done at once. The replica, the comparator and the
comparator's reference sink on nref need about 0.7 us to settle, inside the
1 us reset that the operating conditions ask for. ``make recalibrate`` runs the
recalibrate deck at tt, which pulls rst_n low for 1 us in hold. On commit
093d4ba, with every block extracted, the first search and the one after the
reset both ended on code 27, and the cells carried 22.088 and 22.087 mA in
hold after them. The controller's testbench repeats the case at six targets
and finds the code within one step each time.

Model and eye
~~~~~~~~~~~~~

The Python model (model/ndpa.py) joins the lines' ABCD sections, with the Q 15
inductor, to each cell's two-port admittance at its taps, and adds a memoryless
compression curve. The model bench takes every parameter from block simulations
at the corner being judged: each line element alone at 10 GHz, the four cells'
admittances on the extracted blocks at the calibrated bias from 1 MHz to
100 GHz, and a 10 GHz drive sweep of cell 4 into its 600 ohm share of the
taper. It also simulates the whole driver's S21 at 10 GHz on the extracted
blocks. Every figure in the first table is from the model, apart from the
transistors' row and the agreement.

============================================  ==========  =====  ======  =======  =======
Figure                                        Limit       tt     ss_hot  ss_cold  ff_cold
============================================  ==========  =====  ======  =======  =======
S21 of the transistors at 10 GHz (dB)         printed     12.17  10.72   11.27    13.43
S21 of the model at 10 GHz (dB)               printed     12.20  10.74   11.29    13.46
Model against the transistors at 10 GHz (dB)  within 0.7  0.028  0.024   0.023    0.031
S21 of the model, lowest 2 to 18 GHz (dB)     at least 9  12.09  10.73   11.29    12.57
Flatness of the model, 2 to 18 GHz (dB)       printed     0.28   0.94    0.90     0.94
Group-delay variation of the model (ps)       printed     6.35   12.73   12.50    4.26
Output P1dB of the model (dBm)                printed     8.83   8.11    8.71     9.20
============================================  ==========  =====  ======  =======  =======

The model's output P1dB lies 0.35 to 0.61 dB above the transistors', because
the one-cell sweep sees a resistive load and no line, so the collector swing
of the real taps is not in the curve.

``make eye`` drives one period of PRBS15, and one of PRBS7, at 25 and 32 Gb/s
through the model: NRZ of a tone's peak at the model's input P1dB, with
Gaussian edges of 10 ps (20 to 80%), then the cells' compression as a Rapp
curve fitted to the drive sweep, then the model's S21. The eye is taken at
the best sampling phase, and the width is one UI less the crossings'
peak-to-peak spread.

==============================================  ====  ======  =======  =======
Figure                                          tt    ss_hot  ss_cold  ff_cold
==============================================  ====  ======  =======  =======
Drive, incident NRZ amplitude (mV)              241   262     263      217
PRBS15, 25 Gb/s: height (mV)                    234   263     307      164
PRBS15, 25 Gb/s: width (ps)                     4.3   0.8     2.9      4.2
PRBS15, 25 Gb/s: crossing jitter, p-p (ps)      35.7  39.2    37.1     35.8
PRBS15, 32 Gb/s: height (mV)                    293   210     255      244
PRBS15, 32 Gb/s: width (ps)                     4.3   2.4     5.0      2.7
PRBS15, 32 Gb/s: crossing jitter, p-p (ps)      26.9  28.9    26.3     28.5
PRBS7, 25 Gb/s: height (mV)                     1350  1285    1419     1326
PRBS7, 25 Gb/s: width (ps)                      36.1  34.4    34.9     35.6
PRBS7, 25 Gb/s: crossing jitter, p-p (ps)       3.8   5.6     5.1      4.4
PRBS7, 32 Gb/s: height (mV)                     1354  1225    1337     1350
PRBS7, 32 Gb/s: width (ps)                      28.2  27.8    28.1     27.8
PRBS7, 32 Gb/s: crossing jitter, p-p (ps)       3.0   3.5     3.1      3.4
Jitter added by the delay ripple, 25 Gb/s (ps)  0.34  0.36    0.29     0.49
Jitter added by the delay ripple, 32 Gb/s (ps)  0.40  -0.00   -0.23    0.66
==============================================  ====  ======  =======  =======

The PRBS15 eyes are nearly closed by baseline wander. The on-chip DC blocks
(20 pF at the output, 10 pF at the dump), the choke and the series caps put
the driver's low-frequency corners near 0.1 GHz, with S21 4.4 dB above the
band at 0.1 GHz and 22 dB below it at 32 MHz (the model at tt), and PRBS15's
runs of up to 15 equal bits move the baseline by tens of percent. The band of the specification
starts at 2 GHz. A system that must pass long runs needs its DC block and
choke off chip (a bias tee). The delay ripple's own jitter is the difference
between the PRBS7 eye and the same eye with the phase's departure from a
straight line removed from 2 to 18 GHz, because PRBS7 keeps the wander out of
it.

.. figure:: eye.png

   Eye of the model at tt, one PRBS15 period at 25 and 32 Gb/s. The shading is
   the density of every bit's trace on a log scale, and the red line is the
   decision threshold.

Controller and flow
~~~~~~~~~~~~~~~~~~~

bias_cal holds the search through a two-flop reset synchroniser and then tries
one bit of the code every four cycles. cmp passes two flops before a bit is
decided, which leaves the DAC and the comparator three cycles to settle. The
controller is checked by a self-checking testbench around a model of the loop,
by a reset test in Icarus that fails on any unknown output, and by the kit's
stock OpenROAD flow on the sg13g2 standard cells. These runs have no corner of
their own, and the flow reports the worst of its slow and fast corners with a 5%
derate. The flow's layout has no metal fill, so the platform's density rules
are not met there and are not judged.

==============================  ==========  ======
Figure                          Limit       Result
==============================  ==========  ======
Failed checks of the testbench  0           0
Outputs unknown after reset     0           0
Routing violations              0           0
Worst setup slack (ns)          at least 0  7.815
Worst hold slack (ns)           at least 0  0.130
==============================  ==========  ======

Layout
~~~~~~

Every block with transistors is drawn by a short KLayout script in layout/
from the kit's npn13G2 cell and the SG13_dev PCells, with every size read from
its circuit file. The scripts share layout/drawing.py. The size and the drop
that matters to each block's matching are printed by its script (``make
layout``), computed from the drawn widths with the process specification's
highest sheet resistances. The area is signoff's figure for the drawn cell.
Each block passes the kit's KLayout DRC deck with no error and matches its
circuit in LVS (Magic and Netgen), and its own row is judged on its
extraction.

============  =============  ==========  =======================================================
Block         Size (um)      Area (um2)  Drop that matters to matching
============  =============  ==========  =======================================================
ndpa_core     267.8 x 98.2   26,312      worst half's ground drop 0.637 mV
replica       274.2 x 69.0   18,916      worst half's ground drop 0.128 mV (0.099% of its current)
bias          122.5 x 252.8  30,972      0.208 mV between the diode's units at their feet
dac           377.1 x 231.2  87,725      legs' mean ground drops within 0.036 mV
comparator    713.4 x 199.2  142,074     sense error +0.065% through the Kelvin taps
hold_shifter  32.4 x 157.6   5,100       none at rest
============  =============  ==========  =======================================================

===============================================  ==============  =======  =======  =======  =======
Row of the block, on its extraction              Limit           tt       ss_hot   ss_cold  ff_cold
===============================================  ==============  =======  =======  =======  =======
ndpa_core: cell 1 transconductance, 18 GHz (mS)  at least 80     93.3     84.7     90.1     101.9
replica: current at the reset code (mA)          20.6 to 22.4    21.44    21.04    21.34    21.74
bias: V_CAS less 0.85 vcc_pa (mV)                within 10       -0.08    +1.02    +0.38    -1.25
dac: largest step error, codes 0 to 63 (LSB)     at most 0.25    0.0013   0.0014   0.0013   0.0012
comparator: sense current at decision (mA)       21.89 to 22.11  22.0045  22.0005  22.0015  22.0055
hold_shifter: slowest switching after done (ns)  at most 20      11.9     17.0     14.6     9.2
===============================================  ==============  =======  =======  =======  =======

.. figure:: ndpa_core.png

   The drawn core, with cell 1 folded into two rows of six pairs at the left,
   base pins on the bottom edge and collector pins on the top edge.

.. figure:: replica.png

   The replica: 18 pairs in the core's pair column with a tied-off dummy pair
   at each end, the feed string and hold switches below the row, and the mid
   switches above it.

.. figure:: bias.png

   The bias block: the diode and dummy HBTs at the bottom, the feed strings and
   V_CAS divider, the MOS rows of the dummy's followers and mirrors, and the
   decoupling caps at the top.

.. figure:: dac.png

   The DAC: the sink array with every unit beside its switch, interleaved about
   a common centroid, the reference and mid mirrors, and the output mirror.

.. figure:: comparator.png

   The comparator: the ten sense pieces about the reference in the middle,
   each head with its own Kelvin tap, and the rows of the input pair, folded
   stage and output.

.. figure:: hold_shifter.png

   The level shifter, one device a row beside its routing channel.

Touchstone files
----------------

``make touchstone`` writes the S-parameters of the sparam bench at every corner
into build/touchstone/beitaperdriver_CORNER.s2p (0.1 to 40 GHz, 50 ohm), on the
extracted core after the trim search, in hold. A failed run stops the target.

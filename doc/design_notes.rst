Design notes
============

Each entry is a design failure met while building the driver, with its cause and the fix.

Base line end capacitance
-------------------------

The plan's base line was four pi sections with the cells at their joints. Cell 1
loads its tap with 78 fF (12 units, series cap in series with the degenerated
base, from an AC run of the core at tt), which is more than the 80 fF half
section that a pi end can give once wiring is added. The line now ends in half
inductors (199 pH) at both ends, so every tap carries a whole section's 159 fF
and the shunt MIM at each tap makes up what its cell does not load.

Low series capacitance at the base
----------------------------------

A first unit with 54 fF of series cap and a 0.5 um wide 60 kohm feed divided
the input by 0.70, not 0.8, because the feed's own rppd capacitance lands on the
base (review case R10). Raising the series cap to 97 fF a unit and making the
feed one string for each cell (60 kohm / N) brought the divider to 0.89 at tt
and the unit transconductance to 8.9 mS at tt and 7.7 mS at ss_hot. The base
line's loading is set by the base's own capacitance, not the series cap, so
the line loses nothing by it.

Cascode base current and the cell current measurement
-----------------------------------------------------

The V_CAS divider hangs from vcc_pa, so the vcc_pa supply current carries about
1 mA that is not cell current. The calibrate bench takes the cell current from
the choke's branch current, which carries the four cells alone because the dump
and the output are AC coupled.

Gain tilt from the inductor loss
--------------------------------

The first cut fell from 14.8 dB at 2 GHz to 13.1 dB at 18 GHz at tt, and the
stretch row on flatness read 1.74 to 2.19 dB over the corners (``signoff run``
of the first cut). The inductor model's loss grows as f squared and every path
crosses four sections. A 200 fF cap_cmim across every unit's emitter rppd lifts
the unit's transconductance toward 18 GHz, and ``signoff sim`` of the sparam
bench then gave 0.19 dB at tt and 0.87 to 0.93 dB at the other corners, with K
still above 90 and the group-delay variation up from 4.7 to 7.2 ps at tt.

Replica tracking limited by the HBT area draw
---------------------------------------------

With 40.8 ohm emitter resistors and a 16-unit replica, the review's mismatch
run (the former review script's mismatch item, 300 samples) gave a cells-to-replica
sigma of 1.34% at ff_cold and tt and 1.17% at ss_hot, against 1.1% in the
budget. Splitting the draws showed the npn13G2 area term alone at 0.9 to 1.5%
and the rppd terms at 0.1 to 0.2%. Each unit runs near half the card's IKF,
where beta rises with the drawn area, so a larger unit also draws relatively
less base current through its feed and the feed does not degenerate it as
much as assumed. The cell current followed the area with a slope of 0.38 at tt
instead of 0.25. More replica units were not possible within the power limit,
and a smaller feed made it worse. The emitter rppd went to 70 ohm (w 10 um,
l 2.45 um) in every unit of the cells, the replica and the bias diode, and the
emitter peaking cap to 117 fF to keep the same time constant. The mismatch
bench then gave 0.98 to 1.05% over 100 samples. The row replica_tracking of
``signoff run`` itself ran at tt alone (1.05%) until release 0.2 (review case
L1). The cost was 1.8 dB of gain, S21 at ss_hot then being 11.5 dB at worst.

Start-up stall at ff_cold
-------------------------

One calibrate sample at ff_cold stopped at 100 ps with 'timestep too small' in
a core HBT, as the supplies left zero with the self-heating network cold. The
calibrate deck now integrates with gear, and the same sample then ran to done.

Wrong first decisions from a slow comparator
--------------------------------------------

In ``signoff sim`` of the calibrate bench at tt, two of ten mismatch samples
ended 5 and 6.4% low. A trace of sample 8 showed the code stepping from 32 to
16, the replica falling below its target within 20 ns, and cmp still high when
the controller sampled it 60 ns after the step, so the MSB was cleared wrongly.
The comparator's OTA output swung rail to rail from a 10 uA stage, its loads
had an 18 ns pole and the level shift ran on 2 uA, so it took 180 to 290 ns to
recover from a large overdrive of the other sign. The comparator now has a
160 uA input pair, clamps that hold its first output within 0.7 V of the
folding node, and a 20 uA level shift, for 0.47 mA more from vcc. It responds
within 26 ns at every corner, its decision error sigma is 0.24 to 0.26%, and
all ten samples at tt and at ss_hot land within 21.7 to 22.4 mA.

Bias still drifting at reset release
------------------------------------

With the reset released 310 ns after the supplies were up, the cells at the
reset code still fell from 25.3 to 23.3 mA over the first 120 ns of the search,
so the precalibration figure read high and the MSB was decided on a moving
value. The calibrate bench holds reset for 1 us, as a power-on reset would,
and the precalibration spread at tt became 21.7 to 23.3 mA.

Probe names lost in the extraction
----------------------------------

The units of cells 1 to 3 are identical, so the first extraction of the drawn
core matched them to the schematic without names (``X84`` with nets such as
``emitter___``), and the sparam bench's operating-point probes of xce1_1 and the
others would have vanished. The layout script now puts a text label on every
mid, emitter and base net in the top cell. Every xce and xcb keeps its name, and
the hand calculation runs on the extracted core.

Open vcas caps in the first layout
----------------------------------

LVS of the first layout found three extra cap_cmim. The 14 um vcas caps of
cells 2 to 4 sat below the vcas rail, so their top plates connected to
nothing. Each cap now reaches the rail, and its Metal5 runs down to the ground
strap.

Collector wiring of cell 1
--------------------------

The first drawing put 39.5 fF on c1, with 1.8 um via-stack pads on five metals
and long collector leads. Pads of 0.8 um inside each common-base cell brought it
to 30.1 fF. A riser beside the c1 spine also coupled 1.9 fF from c1 to base1
around the cascode. The riser now rises through a split in the lower collector
rail with the spines one pitch to either side, and the coupling is 0.35 fF.

Line taps after extraction
--------------------------

The extracted core loads the taps more than the schematic at 10 GHz (taps
bench): by 37, 14, 11 and 9 fF on b1 to b4 and by 26, 7, 6 and 4 fF on c1 to
c4. The tap cap_cmim of both lines were re-balanced against the extracted
loading and the wire estimates removed. Cell 1 and its wiring put 60 fF on c1,
20 fF more than the pi end's 40 fF. A half inductor (398 pH) into the collector
dump lets c1 carry a whole section, but its rising impedance sends more of cell
1's current forward at the top of the band, and S21 at tt rose by 1.5 dB from 2
to 18 GHz (flatness 1.54 dB). With the pi end kept and no cap at c1 the
flatness was 0.89 dB and S22 the same, so that was kept.

False operating point in the mismatch bench
-------------------------------------------

The cells' current was read from the choke's branch current after ``op``. In a
few mismatch samples the branch current of an inductor kept a value after gmin
stepping that broke KCL by up to 2.6 mA (tt sample 55 read 113.75%), and 100
samples at tt read 1.69% sigma from such outliers alone. The bench now sums the
18 common-base collector currents of the cells, as it does for the replica.

Replica tracking limited by the cells' own area draw
----------------------------------------------------

The 100-sample sigma of release 0.1 (0.98 to 1.05%) was flattered by its
seeds. 300 samples of the same design at tt gave 1.145%, over the 1.1% row. A
fit of the ratio on the mean drawn area gave a slope of 0.34 at 70 ohm, so the
cells' 18 units alone give about 0.74% and the replica's as much. The emitter
rppd went to 85 ohm and the replica to 18 units (1.050% over 300 samples at tt,
schematic), which leaves 4 mW of the 125 mW at tt and S21 at 10.5 dB at ss_hot
on the extracted core. The feed adds little, because a larger unit's beta rises
with its area and its base current hardly moves. The extracted core draws new
samples and read 1.10 to 1.14% over 100 samples, so the row stayed open
(runs/attempts/replica_tracking-1 to -3). The remaining lever was the unit,
and the fix is the cascode pair of the next entry.

Cascode pairs for the replica's tracking
----------------------------------------

A unit of one npn13G2 at 1.22 mA is near high injection, and the fitted slope
of its current on its drawn area was 0.31 even with 85 ohm of emitter rppd. Every
unit is now a pair: two common-emitter halves of 0.61 mA, each with its own
170 ohm rppd and peaking cap, whose collectors share the mid node of one
common-base device. A half draws its own area, and at half the current its
slope falls to about 0.22, so the 36 halves of the cells and the 36 of the
replica each give about 0.37%. The pair keeps the unit's current, so the power,
the feeds and the collector side stay as they were (c1 61 fF against 60 fF).
The mismatch bench then read 0.59% at tt on the schematic and 0.52 to 0.55% on
the extracted core at the four corners, 100 samples each. The halves add
their junction capacitance at the bases, and b1 now carries 141 fF of its
159 fF tap from cell 1 and its wiring.

Gain tilt of the pairs
----------------------

With the 8.3 ps peaking of the single units (48.8 fF a half), the pairs raised
S21 by 0.8 dB but tilted it up toward 18 GHz: flatness 1.29 to 2.18 dB at the
four corners on the extracted core, against 1.07 to 1.63 dB before. Two halves
at 0.61 mA have 13% more intrinsic transconductance than one unit at 1.22 mA
(37.9 against 33.3 mS at tt), and their input capacitance rose with the doubled
junctions. sparam runs of the extracted core with the peaking cap at 40, 35, 30,
25 and 22 fF a half gave flatness at tt, ss_hot, ss_cold and ff_cold of 0.92,
1.63, 1.71 and - (40 fF, ff_cold not run), 0.50, 1.34, 1.40 and - (35 fF),
0.17, 1.09, 1.12 and 0.83 (30 fF), 0.29, 0.94, 0.90 and 0.95 (25 fF), and 0.50,
1.04, 0.99 and 1.08 dB (22 fF). The cap is now 25 fF (4.3 ps), and the lowest
S21 is 10.7 dB at ss_hot. Those runs had the taps balanced for 48.8 fF, and
the taps were re-balanced once more for 25 fF.

Hand calculation's base-collector junction
------------------------------------------

With the pairs, the hand calculation read 0.8 to 1.0 dB above the extracted
transistors over the whole band at tt (0.95 dB worst, against a 1 dB row), and
its cell 1 loaded b1 with 50 fF where the taps bench on the schematic read
105 fF. It took the card's cbep as a base-emitter capacitance, but in the card
it is the extrinsic base-collector junction (the parasitic pnp's emitter
junction), and it left out the card's constant base-collector and base-emitter
overlaps (cbco, cbeo). With cbep and cbco from the outer base to the collector,
where the cascode's emitter multiplies them, cell 1's input rose to 86 fF and
its transconductance at 1 GHz fell from 91 to 88 mS (84 mS on the extracted
transistors), and the error at tt fell to 0.53 to 0.56 dB for every peaking cap
tried.

vcas rail resonance
-------------------

With a local 0.29 pF vcas cap beside each of cells 2 to 4 and 0.15 nH of rail
between them and the core's vcas pin (the vcas_rail review bench, lossless
rail, 10 MHz steps), the rail resonated with the caps near 23 to 28 GHz and K
fell to -1.40 at tt and -0.99 to -1.47 at the other corners on the schematic
core. Capacitance-only extraction cannot show it. A 20 ohm rppd now sits
between each far cell's local cap and ground, and the same run gives K of 54
to 60 at the four corners with S21 unchanged. On an earlier core the sparam
bench's 0.1 GHz steps read K = 0.33 where 10 MHz steps found -2.8, so the review
bench sweeps in 10 MHz steps.

Stale layout in the extracted runs
----------------------------------

After the emitter rppd went from 70 to 85 ohm in the schematic, runs that took
the core from an older build/layout/ndpa_core.gds mixed a 70 ohm core with an
85 ohm replica and bias diode, and the cells-to-replica ratio read 105.4% at tt
and 108% at ff_cold, because ``signoff sim`` simulated the extraction of the
GDS that it found. ``make build`` now rebuilds the layout before every run that
reads it (``make test``, ``make review``, ``make crossed``).

Megahertz read as millihertz in the model's low sweep
------------------------------------------------------

The model's first eye records closed at every corner, and its S21 read -768 dB
below 0.1 GHz. The cells deck swept ``sp dec 10 1M 100M``, which SPICE reads as
1 to 100 millihertz, so the low decade held cells with no gain at all. The
sweep now reads ``1Meg 100Meg``. The same deck fed the collectors through
1 uH, which shunted each collector port with 630 ohm at 0.1 GHz. The feeds are
now 1 H, open at every frequency of the sweeps.

Eye closed by the low-frequency corners
---------------------------------------

The model's PRBS15 records (``make eye``) at 25 and 32 Gb/s show eyes of only
153 to 277 mV against 1.04 to 1.28 V with PRBS7, with 27 to 39 ps of crossing
jitter. The driver's S21 rises to 15.7 dB at 0.1 GHz, 4.2 dB over the band,
where the 10 pF dump block lifts the dump's impedance, and falls to -11 dB at
32 MHz behind the 20 pF output block, the choke and the series caps (the
model at tt; the transistors' sparam bench reads 15.73 dB at 0.1 GHz too).
PRBS15's runs of up to 15 bits (0.6 ns at 25 Gb/s) then move the baseline by
tens of percent. The band of the specification starts at 2 GHz and on-chip MIM
cannot reach a corner below 1 MHz, so the fix is the system's: a bias tee or
external DC block and choke where long runs must pass. The delay ripple adds
at most 0.70 ps of jitter, taken on PRBS7 where the wander does not hide it.

Compression bench past its time-out
-----------------------------------

With the pairs, the core has 54 npn13G2 and the replica 54, and the compression
bench's 128 ns transient (21 steps of 1 dB from -18 dBm) took 16 to 18 minutes
at tt, ss_cold and ff_cold in ``make test`` and passed its 20 minute time-out
at ss_hot, so the row was not measured. KLU was no faster on this deck (more
than 17.5 minutes against 17.5 minutes alone at tt), a reltol of 1e-3 took
15.5 minutes, and 4 ps steps fail the measurement's check of 32 samples a
period. The sweep now keeps two small-signal steps (-18 and -17 dBm) and the
1 dB steps from -7 to 2 dBm where every corner's compression point lies, 12
steps and 74 ns; at tt and ss_hot it reads the output P1dB of the 21 steps
within 0.001 dB. Steps of 5 ns read 0.014 dB (a 1 ns window after 4 ns) and
0.025 to 0.028 dB (a 2 ns window after 3 ns) higher, because the bias network
has not settled, so the steps stay 6 ns. The whole CI took 28.9 minutes with
a 14-step sweep, and the calibrate bench, the other large consumer (40
transients of 93 s at tt), now uses KLU, which takes 51 s with the same
figures.

Compression bench still near its time-out
-----------------------------------------

In the clean-clone CI run on 8 cores, the 12-step compression bench took 12.4
minutes at tt and 15.5 to 17.7 minutes at ss_hot of its 20 minute time-out.
KLU had seemed no faster on this deck because ``option klu`` stood at the top
of the control block, and every ``reset`` of the trim search puts back the
deck's own solver, so the transient still ran on Sparse. With ``option klu``
after the trim include, a 10 ns transient's factor time fell from 25 s to 4.3 s
and the transient from 62 s to 29 s. The trim search's operating points keep
the default solver.

We measured each lever alone at tt with ngspice on the run's deck, KLU set
after the trim include from the second row on. The machine was shared with two
to six other simulations, so the iteration counts are the steadier measure.

======================================  ==========  ==========  =========  ============
Lever                                   Transient   Iterations  OP1dB      Vce to 6 dBm
======================================  ==========  ==========  =========  ============
today's deck, Sparse                    560 s       137142      8.329 dBm  1.8702 V
KLU after the trim search               255 s       137118      8.329 dBm  1.8702 V
only v(rf_out) saved (10 ns run)        30 s        14849       not run    not run
3 ps maximum step                       223 s       112706      8.359 dBm  1.8701 V
5 ns steps, 2 ns window after 3 ns      249 s       114837      8.355 dBm  1.8673 V
10 steps, the last at 0 dBm             226 s       104637      8.329 dBm  1.8702 V
======================================  ==========  ==========  =========  ============

Saving one vector in place of 70 made no difference (29 s with all of them).
The 3 ps step and the 5 ns steps were left out, because each moves the P1dB
by 0.03 dB for less than a fifth of the time. The sweep now ends at 0 dBm, one
step above the highest compression point (-1.90 dBm at ss_cold). The figures
come from the steps below it, so they do not change. With the steps still 6 ns
long and read in their last 2 ns, the windows are those of the old deck.

Run side by side with ``signoff sim``, one corner a call, the old deck took 9.8
minutes at tt and 12.3 minutes at ss_hot, and the new one 3.5 and 4.4 minutes,
with the same OP1dB (8.329 and 7.763 dBm) and a Vce under drive of 1.8702 and
1.8232 V (1.8230 V before). ss_cold took 3.7 minutes (8.331 dBm, 1.8854 V) and
ff_cold 4.0 minutes (8.593 dBm, 1.9198 V).

The steps do not settle completely in 6 ns. The mean base voltage of cell 1
settles with a time constant of 3.5 to 3.8 ns at tt and about 2.8 ns at
ss_hot, so a quarter to a third of its move is still to come when the window
opens at 4 ns. The choke rings against the 20 pF output block after every step.
In the -7 dBm step at tt its current swings by 0.6 mA and the collector line by
40 mV, and neither has come to rest in the window.
Steps of 12 ns read an OP1dB of 8.262 dBm at tt and 7.709 dBm at ss_hot in
their last 2 ns, 0.07 and 0.05 dB below the 6 ns steps, and still falling by
about 0.01 dB a ns. The rows keep their margin, but the stretch row at tt
(8.33 dBm against 8 dBm) has less margin than it seems.

The post now reads the steps from the envelope's pwl in the run's deck, so the
schedule is written once. It stops when the steps differ in length, when a ramp
outlasts the settle time or when the pwl does not start at zero.

No operating point in some mismatch samples
-------------------------------------------

With the pairs, two of the 100 ss_hot samples of the mismatch bench in ``make
test`` (45 and 80) found no operating point: the first Newton iteration ended
with ngspice's warning on the self-heating devices' power, gmin and source
stepping failed, and the row was not measured. 1 Tohm from every node to ground
(rshunt) let those two converge, but two of the 300 ss_hot samples of ``make
review`` (204 and 214) then failed, and KLU failed five of them. Starting from
gmin stepping (``option noopiter``) found every ss_hot sample of the 300.

Base-current dummy out of headroom at ss_hot
--------------------------------------------

The dummy's first followers were 4/4 um NMOS and 2/2 um PMOS, so at 2 uA each
needed about 1 V of gate drive. At ss_hot (2.375 V) the stack from vbias
(1.22 V) through the diode, the copy and the sense ran out of room, the follower
left saturation and the dummy's feed sat 64 mV under vbias. It then drew 69 uA
against the replica's 80 uA and the cells rose 0.36% into hold (DC runs of the
driver at the trimmed code, schematic core). Widening the followers to 40/2 um
and the PMOS to 20/2 um puts them in weak inversion, the feed lands within
0.5 mV of vbias, and the change into hold fell to -0.09% at ss_hot and within
0.07% at the other corners.

Slow start of the dummy's follower loop
---------------------------------------

The follower loop also rests with no current, because the diode's current is
a copy of the follower's. A first start-up fed 42 nA from nref into the
diode's gate at all times. It charged the 0.4 pF of the two gates at about
0.1 V a microsecond, so the dummy was still off at the first code step of the
calibrate bench. The start-up is now a detector, a PMOS copy of the sense at
four times its current, against a 0.67 uA pull-down from nref. While the sense
carries less than 0.17 uA a small PMOS kicks the diode's gate, and once the
loop runs the detector pulls kick_n to vcc and the kick is off, so it adds no
error. The power-up bench's row dummy_start reads the dummy half's emitter at
the end of the 1 us power-up reset, so a loop that did not start fails it.

Power-up from an unpowered circuit
----------------------------------

The replica's feed switch is open until hold_n rises with vcc, and its base
switch is open until hold rises, so in the unpowered circuit the replica's feed
and base rail form an island with no path to gnd. The calibrate bench's
operating point at zero supply then found a singular matrix, went through gmin
stepping and the HBTs' self-heating NaN, and the transient stopped with a step
too small at the first code step (1.12 us). A 1 Mohm bleeder across the feed
switch only moved the singular node into the DAC, whose legs are islands of
the same kind. The transient benches that ramp the supplies from zero now start
from that state with uic, so no operating point is solved at zero supply, and
rshunt puts 1 Tohm from every node to gnd, which keeps the islands defined
while the supplies ramp. The calibrate bench at tt then runs with no singular
matrix, gmin step or NaN in its log and the same figures.

Off replica above the card's Vce
--------------------------------

With the replica's bases at gnd and no current in it, its common-base devices
let mid float up toward vcas, and the sparam bench's largest intrinsic Vce
rose from 1.14 V to 1.75 V at tt, on the replica's off halves, over the 1.6 V
row. A 10 uA sink from mid to gnd in hold (a switch on hold and a 100 kohm
rhigh) keeps the common-base devices conducting, so mid sits a Vbe under
vcas. The largest Vce is then 1.45 V at tt and 1.53 V at ff_cold, still on an
off half, whose base is held at gnd.

Hold shifter coming up in hold
------------------------------

The first shifter's latch had no preferred state, and hold reached 1.2 to
1.7 V while the supplies ramped with done low, which would have switched the
replica off during the power-up reset. Two 4 by 4 um gate capacitors, one from
the latch to gnd and one from its complement to vcc, hold the latch in search
while the supplies ramp. hold now stays under 4.3 mV for ramps of 100 ns to
100 us and with vddd coming up 1 us after vcc.

Reference sink cut at its cascode
---------------------------------

The comparator's reference sink was first cut at its cascode gate. As the
300 um sink left saturation it gave about 1 pC of channel charge back to nref,
which the DAC shares, and the cells' current dipped by 19% for 300 ns after
done at tt. The sink now has a gate node of its own, joined to nref in search
and pulled to gnd in hold, and the two switches rely on the shifter's order
(hold_n falls before hold rises, and hold falls before hold_n rises), so they
never conduct together. With the bias and calibration blocks schematic, the
dip from this cut fell to 0.5% for under 100 ns. On leaving hold the gate
takes about 15 pC from nref, which settles within 0.1 mV about 0.7 us after
done falls, inside the 1 us reset that precedes a new search.

Comparator output stage on leaving hold
---------------------------------------

A PMOS on hold_n that held pbias at vddd pushed pbias 70 mV above vddd as it
turned off, and the charge of the switch on high drove high to -0.145 V, so
the thin-oxide xpup saw 1.41 V at tt on leaving hold. The pbias switch is now
an NMOS on hold, whose edge pulls pbias down, and the switch on high is of
minimum size with a dummy on hold_n that takes its charge back. The largest
thin-oxide voltage on leaving hold is 1.395 V at ff_cold.

Operating points through gmin stepping
--------------------------------------

Every operating point of the trim search goes through gmin stepping at every
corner, and the first one of each run prints the HBTs' self-heating NaN. We
looked for the cause with single devices and the whole driver:

- iref pushes 100 uA into the reference diode, which conducts nothing at 0 V,
  so the first iteration meets a singular matrix and ngspice goes to gmin
  stepping. A nodeset on nref removes that.
- ngspice starts every VBIC junction at its critical voltage, about 20 mA in a
  half, and with the card's thermal resistance (about 11 kK/W) the thermal
  node runs away. One HBT at 85 C, or any HBT with Vbe exactly 0, reaches the
  NaN, and holding its thermal node at 0 removes it. In the whole driver at
  ss_hot, direct convergence needed all 112 thermal nodes held as well as the
  base rails and mid nodes, which the extracted core's renamed devices do not
  allow from a deck.
- The PSP MOS model has no Newton step limiting, so the comparator's reference
  branch cycles between two states from zero, and its decision node out1 must
  climb from one clamp to the other, which takes 94 of the 100 iterations even
  from the exact solution on the other side of the decision.

Nodesets on the bias nodes with node damping took one or two of the seven
trim steps a corner still into gmin stepping and sat at 45 to 90 of the 100
iterations, so they were not adopted. The hold bench's first operating point
found no solution at all in 2 of 40 mismatch samples (Newton reached the NaN,
then gmin stepping, source stepping and the transient operating point all
failed). Every operating point of the trim search and the hold bench now
starts from gmin stepping (noopiter), as the mismatch bench's already did,
which found a solution in every sample and halves the hold bench's run time.
In the first clean-clone run of the hold mode the model's cells deck then lost
its hold point at ss_cold with the sparse solver (gmin and source stepping
failed, and the transient operating point left the cells at 0.09 mA, so the
model read 42.6 dB off). KLU finds that point, but lost the hold point of one
hold-bench sample in ten that the sparse solver finds, so the model decks ask
the trim search for KLU and the other benches keep the sparse solver. The NaN
line stays in the logs and is not mended.

In release 0.5 we traced the NaN to the thermal node of a single HBT: an
npn13G2 alone at 85 C with its base fed from a current source reaches it from
ngspice's junction start, and a nodeset of 0 on its thermal node removes it.
Newton's step on a thermal node is limited to about 100 K an iteration, and an
iterate that takes a device below -99 C ends in the NaN, so the cold corners
reach it in one or two iterations. We then held every HBT's thermal node at
ambient with nodesets generated from the circuit files (113 in the driver) and
started every operating point from source stepping at zero supply. The trim
search at ss_hot went through without the NaN and with the same code and
currents (code 33, 21.896 mA), in 29 s against 35 s. In make test it did not
hold: source stepping failed at ss_cold in all seven trim steps of the sparam
bench and in every mismatch sample, where the transient operating point took
over, and most tt and ss_hot mismatch samples still printed the NaN during a
source stepping that succeeded. The compression bench's transient, which runs
with KLU, met a singular matrix at a PSP noise node in source stepping and found
no operating point at all. Exact nodesets on every node of a solved point did
not make direct Newton converge either. The benches went back to gmin stepping,
which finds every point, and the NaN line stays.

ngspice's transient operating point in place of Newton, gmin and source
stepping removed the NaN from a mismatch sample at tt, but took 56 s against
2.6 s and read a ratio 0.013% off, because the circuit had not settled after
2 us. With a supply ramp it reached the NaN as well. The three attempts are in
runs/attempts/operating_point_nan-1 to -3.

Replica's pairs copied from the core
------------------------------------

The replica had one mid node for its 18 common-base devices and no peaking
caps. Drawn as the core's pair column, it would have shown 18 mid nets against
one, and with the mids strapped the common-base devices would share all three
nets, so extraction would drop their names and the mismatch bench's probes
would vanish. replica.spice now has the core's pair: one mid node a pair and
the core's 25 fF cap on every emitter. The 10 uA hold sink reaches each mid
through a switch of its own (gate hold) into the one 100 kohm rhigh, because a
resistor a pair to a common node would have tied the mids together during the
search. The dummy pairs at the ends of the column are in the schematic as
tied-off devices (collectors and bases on gnd, each half with its own emitter
net), because shorted dummies were dropped by LVS but kept by extraction as six
renumbered HBTs, whose operating point then reached the self-heating NaN.

Nodesets on a block at a deck's top level
-----------------------------------------

A block bench that places the replica or the bias block at its top level lost
every thermal nodeset on the extraction: signoff writes the flat netlist's inner
nets as xreplica.xce_1_t, while the npn13G2 stays a subcircuit whose thermal
node is still xreplica.xce_1.t, so ngspice ignored the nodesets ("Nodeset on
non-existent node") and the operating point reached the NaN. The replica bench
places the block one level down (xbench), where the names survive, and the bias
bench ramps its sources from zero in a transient with uic and reads its figures
at 40 us, which matches the schematic's operating point to four digits.

Replica bench at a fixed vbias
------------------------------

A fixed vbias of 1.22 V gave the replica 21.7 to 48.5 mA over the corners, far
too wide a spread for a row that must catch a broken replica. The bench feeds
2.44 mA (the DAC's design value at code 32) into a four-half bias diode of its
own, as the driver does, and the replica then carries 21.04 to 21.74 mA on the
schematic, while a missing pair takes 5.6% off. Source stepping failed with a
bare current source into the diode at tt, ss_cold and ff_cold, and a 1 Mohm
path to ground (0.04% of the current) mended it.

DAC switches beside their sinks
-------------------------------

A first plan put the DAC's thin-oxide switches in rows of their own with long
source tracks, which would have put up to 0.5 mV on a leg's sources, about
0.14 LSB on the MSB, and capacitance-only extraction would not show it. Every
sink unit now has its own switch finger beside it, so no leg's current runs
along a source track. The DAC's sweep bench changes the code sources between
operating points rather than reloading the netlist at every code, which had
cost about 4 s a code on the extraction.

Estimated wire caps against LVS
-------------------------------

signoff's LVS refuses ideal elements, and the DAC's cwire_nref and the bias
block's cwire_vbias and cwire_vcas failed it. They were estimates of wiring that
the extraction now gives, so they were removed from the circuits when the
driver's configuration took every block from its extraction.

Comparator's sense taps
-----------------------

The first drawing of the comparator put +0.42% on the decision: the reference's
200 uA crossed 7 ohm taps and a riser of about 4.3 ohm, and the sink current ran
along the input pair's refn wiring. Every head of every sense piece now has its
own Kelvin tap of 3.5 ohm on Metal3 and Metal4 into a hub over the reference,
and refn has two routes that meet only at the reference's head, one with no
current to the pair's gates and one for the sink's 200 uA. The computed sense
error is +0.065% of the target with 22 mA fed at the centre of the vcc and rep
buses. The first DRC also found 44 errors from off-grid float coordinates,
thick-oxide marker gaps between rows, NWell around ntaps in ThickGateOx, and
slots on wide Metal2 and TopMetal2, each mended in the script.

MosRow taps under every source
------------------------------

The MOS row function put a ptap under every NMOS source bar, which would have
tied the bias block's vbias, dfeed and dsink to gnd. It takes tap=False for
rows whose sources are not on gnd, and the bias block draws their substrate
ties apart.

Extracted fingers and the driver's run time
-------------------------------------------

With every block taken from Magic's extraction, the sparam bench at tt took
147 s against 35 s with the blocks schematic, and the compression bench's
transient passed its 20 minute time-out in make test. Magic extracts every
finger of a drawn transistor as a device of its own, so the DAC came out with
600 PSP instances against the 21 of its circuit and the comparator with 366
against 51, and the device evaluations dominate every iteration. The driver's
configuration now takes the bias and calibration blocks from Magic's
extraction with the fingers of each transistor merged into one device of the
summed width, junction areas and perimeters, and ng the number of fingers, as
the circuits write them (layout/merge_fingers.py). Every capacitor and net is
kept. The sparam bench at tt then takes 54 s, with the same trim code and
cells' current and S21 within 0.001 dB of the unmerged run, which still had
the bias block schematic.

Fault builds that LVS refuses
-----------------------------

The merged netlists were first written by make layout through signoff extract,
which refuses a layout that does not match its circuit. The DAC's planted
fault is exactly such a layout, so its build failed, and a failed build is no
catch. Drawing and merging are now two targets: a layout fault builds with
make layout, and the hold fault, which changes the bias block's circuit, with
make merged.

Two layout builds at once
-------------------------

The driver's two layout faults built at the same time, and one failed in the
kit's PCell library, which writes preprocessed modules under fixed names in
the temporary folder and deletes them after loading. Each layout script now
points Python's temporary folder at a folder of its own before it loads the
library, and removes it at exit.

Hold bench at the other end of the range
----------------------------------------

With the drawn blocks, one ss_hot sample of the hold bench found no operating
point at 0 C: gmin stepping, true gmin stepping, source stepping and the
transient operating point all failed, after 12 minutes. The bench now sweeps
the temperature from the corner's to the other end with the code held, so
every point starts from the last, as the die warms or cools. A sample that
converged either way reads 22.7777 mA both ways, and all 40 samples of the
driver converge. The first sweep stepped by exactly 5 C, so from 27 C it
stopped at 82 C and hold_drift at tt was read 3 C short of the other end
(21.753 mA against 21.744 mA at 85 C, nominal circuit). The step is now the
span divided into whole steps of at most 5 C.

The sweep's first point is still solved afresh, and in two ss_cold samples of
the planted hold fault (5 and 7) the sparse solver finds none there, although
the same circuit converged as the trim's hold point just before. With KLU for
the sweep both converged, but two of the 40 samples of the driver itself
(ss_cold sample 2 among them) then found none, and a DC iteration limit of
100 found sample 5 but not sample 7. The sweep keeps the sparse solver, and
the hold fault is now judged by hold_balance_typical, the nominal circuit at
tt (+0.62% with the fault, -0.017% without it).

Run time of the clean-clone CI
------------------------------

The clean-clone CI took 36 minutes against 30. The calibrate bench, 44 runs
of a 1.8 us transient, used a third of the driver's simulation time. Its
50 MHz clock was a pulse with 100 ps edges, which puts four breakpoints in
each period, and after each one ngspice cuts the step to a tenth of the gap to
the next. A digital oscillator in its place stopped the Icarus co-simulation
with a time reversal whenever the analog solver rejected a step after a clock
event. The clock is now a triangle that crosses the bridge's threshold at
20 ns intervals, and the step is limited to 2 ns. A run at tt takes 3,093 time
points against 5,361, with the same code, cycles and power and every current
within 0.004%.

The planted faults run with two cores each. The model's fault ran its row at
the four corners, 7.7 minutes in the run of 607cbdf, and the hold fault its
40 samples, which with the two stalled samples made the fault check of the run
of c7342eb 28 minutes. Both are now judged by a row at the typical corner
(model_gain_typical, hold_balance_typical). The DAC's and comparator's own
configurations still simulate Magic's extraction. The merged one took the
DAC's spec check from 200 s to 17 s, but make merged extracts through those
configurations, and signoff extract refuses one whose merged netlist is not
yet written. The DAC's bench instead sweeps the code as one DC sweep, each pin
a bit of one swept source, in place of 64 operating points: its spec check
took 27 s for the four corners against 212 s, with the same step errors. The
comparator benches' second and third searches take 40 uA and 1 uA steps
(0.0045% of the target); the decision sigma at tt moved from 0.21603% to
0.21601%, and the block's decision point by at most 1 uA. The model bench runs
the whole driver's deck beside its block decks, so a run at tt takes the 3.3
minutes of the cells and drive decks.

The clean-clone run of 8cfd325, with the new clock and the typical fault rows
but before the DAC, comparator and model changes, took 30.5 minutes: 1.3 minutes to build and test in Python, 1.5
minutes in which signoff matches the driver's extracted blocks one after
another, 22.8 minutes of the driver's simulations and 4.9 minutes of faults,
of which the model's took 4.8.
The clean-clone run of 4da8e6b, with all of the above, took 26.0 minutes on 8
cores (172 CPU minutes): the driver's spec check 1,296 s and its faults 180 s,
and the compression bench 6.7 minutes at tt and 6.7 at ss_hot. Every
configuration ended SIGNOFF PASS with the same figures as the run of 607cbdf,
apart from hold_drift at tt (now at 85 C) and the decision points above. The
run of 6a173ce, with the comparator's target corrected (below), took 23.9
minutes (spec check 1,181 s, faults 182 s, compression 5.9 minutes at tt and
6.3 at ss_hot), and that of 1dd8290, with the same figures, 26.8 minutes (spec
check 1,344 s, faults 177 s, compression 7.5 minutes at tt and 6.9 at ss_hot).

Comparator error against the replica's dummies
----------------------------------------------

The comparator bench's post sets the replica's target from the common-emitter
units that it counts in the circuits, and after the replica took its tied-off
end dummies (H3) it counted 40 units there against the cells' 36. The target
came out 10% high, every sample read an error near -9.9%, and the sigma of
comparator_decision read 10% low (0.230% at ff_cold in the runs of 607cbdf and
4da8e6b, 0.256% with the right target in the clean-clone run of 6a173ce). The ``make crossed`` run on the drawn
blocks showed the -9.9% mean. The post now leaves out a unit whose base is on
gnd, with a test.

Tied-off dummies in the thin-oxide measure
------------------------------------------

The powerup bench's post stopped with an index error on the extraction, so
dummy_start and the thin-oxide row were not measured. The drawn blocks have
tied-off dummies whose terminals are all on ground, and a pair of ground nets
gave a scalar where the measure indexed an array. Such a pair now reads 0 V,
with a test.

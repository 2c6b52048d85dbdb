Design review
=============

The plan was reviewed before any circuit existed, in two rounds (R1 to R11), by
reviewers who had only the specification and the plan. A later reading of the
plan raised two more cases (S1 and S2). Each row gives the failing case, its
severity, the fix, and the run that covers it with its result. Results name the
run that made them. The results of R1 to S2 are those of release 0.1, taken on
its circuits (40.8 or 70 ohm emitter rppd, 16 replica units) with the former
review script. The review of release 0.1 and of the core layout (L1 to L8)
gives the present circuits' figures. Review runs are make targets (``make
review``) through ``signoff sim``, and their text results land in build/review/.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - One Nx = 1 replica against cells of five devices gave 6 to 10% sigma of
       the cells-to-replica ratio, against 0.5% needed for ten samples at one
       corner to pass the 5% window.
     - serious
     - Every common-emitter device is a unit of one npn13G2 with its own
       emitter rppd. The replica has 16 units.
     - ``make review`` mismatch, 300 samples, with the first 40.8 ohm
       emitter rppd: 1.34% at ff_cold and tt, 1.17% at ss_hot, which missed
       the budget and led to 70 ohm (design notes). Project row
       replica_tracking of ``signoff run`` with 70 ohm: 1.05%, 100 samples at
       tt alone (see L1). calibrate.cell_current_ma: 21.67 to 22.39 mA over
       40 samples at four corners.
   * - R2
     - A plain series cap into an undegenerated base puts a high-pass near 1
       GHz, costing 27 to 45 ps of group delay and up to 1.5 dB of S21 at 2 GHz.
     - serious
     - An rppd emitter resistor (now 70 ohm) sets each unit's
       transconductance. The series cap is 97 fF a unit and the feed 60 kohm a
       unit, so the divider is 0.93 to 0.94 from 2 to 18 GHz and its corner
       stays near 0.1 GHz.
     - The release 0.1 one-cell run, cell 1 at four corners with the
       70 ohm emitter rppd and its peaking cap: divider 0.929 to 0.944 from 2
       to 18 GHz, delay change 0.3 to 2.3 ps from 2 to 18 GHz.
       sparam.gd_variation_ps of ``signoff run``: 5.5 ps (ff_cold) to 13.8 ps
       (ss_hot).
   * - R3
     - The bias diode had no feed drop while the replica had one, so the
       target needed code 61 at tt and beyond 63 at the slow corner.
     - serious
     - The bias diode is two units with the same emitter rppd and a feed of
       60 kohm / 2, so every unit sees the same drop. The DAC spans 0.8 to 1.2
       of the target around code 32.
     - ``make review`` code sweep (40.8 ohm emitters): 22 mA crossed at code
       27.3 (tt), 34.7 (ss_hot), 30.2 (ss_cold) and 21.1 (ff_cold), monotonic
       with steps of 0.61 to 0.64%. The trim search of the sparam bench with
       70 ohm ends on codes 27, 34, 30 and 21. ff_cold lies 11 codes low,
       outside the plan's 32 plus or minus 8, because the DAC also feeds the
       base current of all 36 units on vbias; the range still covers it.
   * - R4
     - Four sections of inductor loss, not three, left S21 at 18 GHz at 8.8 dB
       at tt and 7.5 dB at ss_hot.
     - serious
     - The unit is sized for 10 dB at ss_hot and 18 GHz with four sections of
       loss counted.
     - sparam.s21_min_db of ``signoff run``: 12.71 dB at tt, 11.48 dB at
       ss_hot. sparam.hand_error_db at tt: 0.46 dB.
   * - R5
     - With V_CAS at 1.7 V the common-base devices sat over the card's 1.6 V
       vce_max at DC and reached 2.2 to 2.4 V at 6 dBm.
     - serious
     - V_CAS is an rppd from vcc_pa with a sink from the reference, about 0.4
       V below vcc_pa, and sinks the base current when it reverses.
     - Project rows vce_operating_point (sparam, intrinsic Vce of every
       npn13G2, at most 1.6 V) and vce_under_drive (compression, terminal Vce
       of the RF devices up to 6 dBm out, at most 2.0 V): 1.16 V and 1.91 V,
       both at ff_cold.
   * - R6
     - 6 dBm needs about 20 mA peak of fundamental from 20.9 mA, close to
       quasi-saturation of the cascode at ss_cold.
     - moderate
     - The cascode base sits 0.4 V below the supply, so the common-emitter
       device keeps about 1.1 V.
     - compression.op1db_dbm of ``signoff run``: 7.29 dBm (ss_hot) to 8.44
       dBm (ff_cold), 7.98 dBm at ss_cold.
   * - R7
     - The continuous-time comparator sits between logic levels at the
       sampling edge in about one run in four, and d_cosim makes that an
       unknown.
     - moderate
     - cmp passes a first flop, and the code register itself is the second
       stage, three cycles after the trial bit is set. The cosimulation's input
       bridge has one threshold.
     - calibrate.cycles of ``signoff run``: 27 in every sample. The first
       comparator took up to 290 ns to recover from a large overdrive of the
       other sign, so one tt sample kept a wrong MSB and ended 6.4% low. With
       clamps and more current it responds within 26 ns at every corner
       (``make review`` speed item). The logic bench of ``signoff run``
       moves cmp 1 ps before or after the sampling edge by a seeded choice at
       every target on a code's current, and either choice ends on that code or
       the one below; it holds cmp unknown while reset is asserted, and the
       reset test counts unknown outputs from reset on. logic.failures and
       logic.unknowns are 0. After reset cmp is never unknown in these benches,
       because the cosimulation's bridge has one threshold.
   * - R8
     - Nx = 6 devices ran about 2 K hotter than the replica, 1.6% high after
       calibration.
     - moderate
     - Removed by the units of R1.
     - Not run separately. calibrate.cell_current_ma carries it.
   * - R9
     - The card's re of 28.5 ohm and its IKF lift 1/gm, so 60 to 75 ohm of
       emitter resistance gave 6 to 6.8 mS a unit and 7.8 to 8.8 dB at ss_hot.
     - serious
     - The emitter rppd was sized from the card (40.8 ohm, later 70 ohm for
       matching). The hand calculation takes every cell's small-signal
       parameters from the operating point.
     - The release 0.1 one-cell run with 40.8 ohm: 9.39 mS a unit at tt and
       8.12 mS at ss_hot. With 70 ohm and the peaking cap: 7.32 to 9.15 mS at
       tt and 6.38 to 8.37 mS at ss_hot from 2 to 18 GHz, still 11.48 dB of
       S21 at ss_hot.
   * - R10
     - A feed several times the base's input resistance, drawn for each unit,
       put 9 to 17 fF on every base and took the divider to 0.6.
     - serious
     - One ten-piece rppd string of 60 kohm / N for each cell, and likewise for
       the replica and the bias diode.
     - The release 0.1 one-cell run: divider 0.93 with the feed in place at
       every corner. sparam.s11_max_db of ``signoff run``: -15.9 dB at worst
       (ss_hot).
   * - R11
     - The area error is divided by Ic/gm + Ic re, not by VT, and a 0.5 um feed
       has 2% width sigma, so 8 replica units gave 1.1 to 1.4% at ff_cold.
     - serious
     - 16 replica units, feed pieces of 1 um (cells) and 2 um (replica), and
       the 70 ohm emitter rppd.
     - Covered with R1 and S1.
   * - S1
     - At ss_hot beta falls to about 225 and the feed drop becomes most of the
       voltage that sets the current, so one feed rppd for each cell, with its
       own 1.5% sheet draw, would alone give about 1.6% sigma.
     - serious
     - Every feed is a string of ten separate rppd instances, so their draws
       average. The replica is sized at ss_hot as well as ff_cold.
     - ``make review`` mismatch at ss_hot, 300 samples, 40.8 ohm: 1.17%, with
       the rppd draws alone at 0.21%, so the feeds no longer set it. Project
       row replica_tracking ran at tt alone in release 0.1 (L1), so it gave no
       ss_hot figure. The present figures are under L1 and L8.
   * - S2
     - At ss_hot the feed drop lifts vbias, and with it the bias diode's
       collector, toward the 1.6 V vce_max, and squeezes the DAC's PMOS mirror.
     - serious
     - The feed is 60 kohm a unit, not 143 to 235 kohm, so vbias is 1.27 V at
       ss_hot.
     - ``make review`` code sweep at ss_hot (40.8 ohm): vbias 1.268 V at the
       crossing and 1.379 V at code 63, bias diode Vce 1.214 and 1.316 V, DAC
       output PMOS 0.834 and 0.705 V above Vdsat. The code_sweep bench of
       ``make review`` with 85 ohm (schematic core): vbias 1.328 V at the flip,
       bias diode Vce 1.215 V (1.313 V over codes 0 to 63), DAC output PMOS
       0.772 and 0.640 V above Vdsat.

Review of release 0.1 and of the core layout
--------------------------------------------

L1 to L8 come from a reading of release 0.1 and of the plan's core layout
section. The CI results below are from ``make test`` on the commit that drew
the core: ``signoff run signoff/beitaperdriver.toml`` at tt, ss_hot, ss_cold
and ff_cold, with ndpa_core taken from its extraction and every other block
from its schematic, and ``signoff run signoff/ndpa_core.toml`` (SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - L1
     - The row replica_tracking ran its 100 samples at tt alone, while the
       README, the design notes and S1 said every corner.
     - serious
     - The row names the four corners, and the sentences say what the runs
       showed.
     - replica_tracking of ``signoff run``, 100 samples a corner, with the
       cascode pairs of L8: 0.521% (tt), 0.506% (ss_hot), 0.502% (ss_cold),
       0.525% (ff_cold), met against 1.1% at every corner.
   * - L2
     - The review decks ran through a script of the project's own, with its
       own copy of the corners, .lib and seed lines.
     - serious
     - Every review deck is a bench of signoff/beitaperdriver.toml that no row
       names, run by ``make review`` through ``signoff sim``. The script is
       gone. ``signoff run`` leaves such benches out.
     - ``make review REVIEW_FLAGS=--schematic`` (40 minutes on two cores),
       results in doc/review_runs.md.
   * - L3
     - The comparator's mismatch was measured outside signoff, and its
       thin-oxide devices on the 2.5 V rail were not looked at from power-up.
     - serious
     - benches/comparator.sp with the row comparator_decision (sigma of the
       decision error, 100 samples, four corners, at most 0.5% from the
       plan's budget), and benches/powerup.sp with the row
       thin_oxide_voltage (largest voltage across any sg13_lv device from
       power-up through a code step, at most 1.65 V, the VGS rating of the
       SG13G2 Process Specification, sections 2.1 and 2.2).
     - comparator_decision: 0.209 to 0.242%. thin_oxide_voltage: 1.094 V
       (ss_hot) to 1.325 V (ff_cold, gate to drain of a DAC switch on
       vddd). On vcc the largest is 1.175 V (gate to bulk of the clamp xcldn
       at ss_cold, 336 ns after the ramp starts).
   * - L4
     - The common-base devices of cells 1 to 3 shared their three nets, so
       the extracted netlist would drop the sparam bench's probes.
     - serious
     - One mid node a unit (mid1_1 and so on), and with the pairs of L8 one a
       pair, shared by its two common-emitter halves, whose emitters stay
       apart. The layout script also labels every mid, emitter and base net,
       because identical units otherwise lost their names in the match.
     - Every sparam row on the extracted core at four corners: S21 at least
       10.70 dB (ss_hot), S11 at most -14.7 dB, hand calculation 0.58 dB at tt.
   * - L5
     - A 112 um collector rail would put about 16 fF more on c1 than its tap
       can give back.
     - moderate
     - Cell 1 is two rows of six pairs facing c1, each row with a 69 um rail
       on TopMetal2 (pair pitch 13.4 um). The cell with its wiring loads c1
       with 61 fF at 10 GHz (taps bench, tt) against the pi end's 40 fF, so c1
       has no cap of its own (design notes, line taps after extraction).
     - sparam.s22_max_db: -9.65 dB at tt, -8.57 dB at worst (ss_hot).
   * - L6
     - A 2 um Metal1 ground rail under cell 1 would drop about 8 mV, which
       calibration cannot remove.
     - serious
     - Ground strapped on Metal1 to Metal4 under every row, fed by a gnd pin
       at each cell's centre (one a row in cell 1), with ptap1 ties along it.
     - ``make layout`` prints the worst drop: 0.637 mV under xre1_24, from a
       1 um resistor grid of the drawn strap on Metal1 to Metal4 with the
       process specification's largest sheet resistances (135 mohm/sq on
       Metal1, 103 mohm/sq on Metal2 to Metal4) and 20 ohm a via, 0.61 mA
       into every half's resistor foot and the Metal4 under every gnd pin
       held at 0 V. Metal5 is left out, which can only raise the figure.
   * - L7
     - One vcas cap for all common-base bases leaves rail inductance to the
       far units and a negative input resistance near 40 GHz.
     - moderate
     - A local vcas cap beside each cell. The vcas_rail review bench then
       found the 0.15 nH rail resonating with the far cells' 0.29 pF caps, K
       down to -1.47, so a 20 ohm rppd now sits under each far cap.
     - vcas_rail (schematic core, 10 MHz steps) with the damping: K 57.9
       (tt), 53.9 (ss_hot), 54.8 (ss_cold), 59.9 (ff_cold). rollett_k of
       ``signoff run`` on the extracted core: 51.9 at worst.
   * - L8
     - 100 samples know a sigma to about 0.075%, and the extracted core draws
       new samples, so a ratio near 1.05% misses 1.1% at some corner.
     - serious
     - Designed toward 0.95%. RE and the replica's size fell short (three
       recorded attempts, runs/attempts/replica_tracking-1 to -3, 1.050% over
       300 samples at tt). Every unit is now a cascode pair: two
       common-emitter halves of 0.61 mA with their own 170 ohm rppd under one
       common-base device, in the cells, the replica and the bias diode
       (runs/attempts/replica_tracking-4).
     - ``make review`` mismatch, 300 samples a corner on the extracted core:
       0.546% (tt), 0.529% (ss_hot), 0.527% (ss_cold), 0.551% (ff_cold).

Review of release 0.3 and of the hold mode
------------------------------------------

H1 to H5 come from a reading of release 0.3 and of the plan's hold mode and
drawn-block sections. H1, H2 and H5 belong to release 0.4, H3 and H4 to
release 0.5, which draws the bias and calibration blocks. The results are from
``bash .ci/run`` in a clean clone of commit 6a173ce (``signoff run`` of
signoff/beitaperdriver.toml and of each drawn block's configuration), at tt,
ss_hot, ss_cold and ff_cold, with every block that has transistors taken from
its extraction, except where a result names commit 6016988 (release 0.4, the
bias and calibration blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - H1
     - A dummy that mirrors one half's base current up by the replica's 18
       pairs leaves half of the replica's 36 halves uncompensated, and the
       cells rise into hold by 0.32% (ff_cold) to 1.78% (ss_hot).
     - serious
     - The dummy's sink copies one half's base current 36 times (6 and 6 in
       two mirrors). The dummy draws its own base current through its
       followers from vcc, not from vbias. The hold bench sums the
       common-base collectors.
     - hold_balance, 10 samples a corner: -0.168 to +0.061% over all 40 samples, against 0.5%.
       hold_drift: 21.18 to 22.78 mA over all 40 samples. The planted fault hold_dummy_pairs (the 18-pair
       ratio, with the bias block's layout and extraction rebuilt) is judged by hold_balance_typical,
       the nominal circuit at tt, which it takes to +0.62% (``signoff run --only faults`` on commit
       093d4ba). Judged by all 40 samples, 2 of its runs (ss_cold samples 5 and 7) found no operating
       point in the hold bench's temperature sweep in the clean-clone run of c7342eb.
   * - H2
     - Hold power at ff_cold with a dummy half from vcc and the comparator's
       reference sink left on came to 70.1 mW, over the 70 mW row.
     - serious
     - Every comparator branch is cut in hold, its reference sink included,
       and the dummy's collector runs from vddd.
     - power_hold: 61.50 to 69.86 mW, the highest at ff_cold, 0.14 mW under the row (68.54 mW on
       commit 6016988).
   * - H3
     - replica.spice has one mid node for its 18 common-base devices and no
       peaking caps, so a layout drawn as the core's pair column does not
       match it, and with the mids strapped the probes of replica_tracking
       lose their names after extraction.
     - serious
     - replica.spice takes the core's pair (a mid node a pair, the core's
       peaking cap on every emitter), the hold sink reaches every mid through
       a switch of its own, and the column's end dummies are tied-off devices
       in the circuit.
     - LVS of the replica matches (signoff/replica.toml, SIGNOFF PASS), the 18
       common-base devices keep their names on the extraction, and
       replica_tracking reads 0.542 to 0.562% over 100 samples a corner.
   * - H4
     - The comparator's 11.36 ohm sense resistor makes 0.1 ohm of wire 0.88%
       of the target, and a bus fed at one end adds about 1.9%, which
       capacitance-only extraction cannot show.
     - serious
     - A Kelvin tap of 3.5 ohm at every head of every sense piece, into hubs
       over the reference, and the reference's sink current on a route of its
       own. The replica's ground return widened with a Metal1 to Metal4 plate
       and a gnd pin between every two columns.
     - Computed from the drawn widths by layout/comparator.py and
       layout/replica.py: sense error +0.065% and the replica's worst ground
       drop 0.128 mV (0.099% of a half's current), under 0.1% each with 22 mA
       fed at the buses' centre labels and every gnd pin grounded. The
       comparator's own row reads 22.0005 to 22.0055 mA, and comparator_decision
       0.228 to 0.256%.
   * - H5
     - The plan's table gave hold_n the wrong sense. A series switch gated by
       it would tie vbias to gnd in hold and keep the replica off in a search.
     - moderate
     - hold is high in hold and hold_n low, and the circuit files name the
       signal that gates every switch.
     - calibrate at tt: 65.50 mW and 27 cycles in the sign-off run. On commit
       093d4ba, every block extracted, ``make recalibrate`` ended both
       searches on code 27 with 22.088 and 22.087 mA in hold. In the powerup bench at tt hold
       rises 7.67 ns and hold_n falls 1.13 ns after done.
   * - H6
     - With vddd up before vcc, the comparator's xpup on vddd exceeds 1.65 V
       as vcc ramps, because pbias has no pull-down until nlocal exists.
     - moderate
     - Operating conditions: vddd not before vcc.
     - Seen in supply-order runs at tt, outside the benches.

Stretch rows at the crossed corners
-----------------------------------

The two stretch rows are printed at the four locked corners by the sign-off
run (flatness 0.31 to 0.96 dB, output P1dB 7.76 to 8.59 dBm). At the crossed corners,
from ``make crossed`` below, flatness reads 0.90 dB (ss_cold_high), 1.01 dB
(ff_hot_low), 1.20 dB (ss_hot_bcs) and 0.94 dB (ff_cold_wcs), so it is missed
at ff_hot_low and ss_hot_bcs, and output P1dB reads 8.35, 8.07, 7.30 (a
sample, the nominal run gave none) and 9.08 dBm, missed at ss_hot_bcs.

Crossed corners
---------------

Each block's shortest bench was run once at four crossings of the
specification's ranges that the locked corners leave out. The corners are in
benches/crossed.toml, which includes signoff/beitaperdriver.toml, and ``make
crossed`` runs them with ``signoff sim`` and two mismatch samples besides the
nominal run. Every block with transistors is taken from its extraction. The
figures below are from ``make crossed`` on commit 4da8e6b (21.6 minutes),
nominal runs unless stated, and the comparator's from its bench run again on
commit fb9f1cb with the corrected target (design notes, Comparator error
against the replica's dummies). The calibrated current and the power in hold
are the range over the nominal run and the two samples, the OP1dB over the
runs that gave one, and the hold columns the range over the two samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - S21 min, S11, S22, K
     - OP1dB
     - Calibrated cells in hold, cycles, power in hold
     - Change into hold, cells at the other temperature
     - Comparator error of the two samples, thin oxide
   * - ss_cold_high
     - ss, 2.625 V, 0 C, wcs
     - 11.28 dB, -15.8 dB, -8.67 dB, 37.8
     - 8.35 to 8.44 dBm
     - 22.08 to 22.44 mA, 27, 68.69 to 69.74 mW
     - -0.00 to +0.03%, 21.58 to 21.60 mA
     - +0.11 and +0.42%, 1.438 V
   * - ff_hot_low
     - ff, 2.375 V, 85 C, bcs
     - 11.84 dB, -22.5 dB, -10.85 dB, 49.7
     - 8.07 to 8.15 dBm
     - 21.91 to 22.24 mA, 27, 61.85 to 62.79 mW
     - +0.01 to +0.03%, 22.25 to 22.34 mA
     - +0.07 and +0.43%, 1.491 V
   * - ss_hot_bcs
     - ss, 2.375 V, 85 C, bcs passives, wcs HBT
     - 10.70 dB, -18.2 dB, -10.88 dB, 40.8
     - 7.30 to 7.33 dBm (samples)
     - 21.68 to 22.19 mA, 27, 61.56 to 63.02 mW
     - -0.07 to -0.02%, 22.74 to 22.78 mA
     - +0.05 and +0.42%, 1.283 V
   * - ff_cold_wcs
     - ff, 2.625 V, 0 C, wcs passives, bcs HBT
     - 12.15 dB, -18.3 dB, -8.65 dB, 44.7
     - 9.08 to 9.15 dBm
     - 21.59 to 22.22 mA, 27, 66.97 to 68.88 mW
     - +0.05 to +0.06%, 22.06 to 22.18 mA
     - +0.12 and +0.42%, 1.487 V

What failed: the compression bench's nominal run at ss_hot_bcs lost an
operating point of its trim search (gmin stepping, true gmin stepping and
source stepping failed, and the transient operating point ran past the bench's
20 minute time-out), so it gave no figure; its two samples did. The sparam
bench at ss_hot_bcs completed in the nominal run and both samples. Every
operating point of every run still goes through gmin stepping and prints the
HBTs' self-heating NaN once, which is not mended (design notes, Operating
points through gmin stepping). No other block stopped working, and no binding
or project row was missed where it was measured. The lowest OP1dB is 7.30 dBm
at ss_hot_bcs, where the stretch row (8 dBm) is missed, as it is at ss_hot.
The power in hold at 2.625 V reaches 69.74 mW (ss_cold_high, a sample), 0.26
mW under the 70 mW of the project's row, which is judged at the locked
corners. The largest thin-oxide voltage is 1.491 V (ff_hot_low).

# Bias chain review runs

The bias chain sets the cells' 22 mA from the bench's 100 uA. The DAC mirrors iref into binary-weighted sinks and folds their sum through an HV PMOS mirror (1 to 8) into the bias diode, two pairs exactly like a cell's pair with a 30 kohm feed. vbias drives the four cells and a replica of as many pairs (18), whose collector current the comparator weighs against 200 uA from nref through a matched rppd ratio. V_CAS is a divider from vcc_pa. This note describes the design-review benches and keeps their results. The current results come from `make review` on the circuits as they stand (cascode pairs of two 0.61 mA halves with 170 ohm emitter rppd, an 18-pair replica, the second comparator, one mid node a pair and a local vcas cap beside each cell), on the extracted core. The results with single units of 1.22 mA follow them, and the earlier results were taken through the former review script on earlier circuits; each section says which.

## Blocks

The key figures are those of the first review, with the 40.8 ohm emitter rppd and the first comparator. The comparator has since changed (see Comparator response below).

| Block | Contents | Key figures at tt |
|---|---|---|
| dac | reference diode of 50 units (3u/12u, 2 uA each), a mirror stage into a local diode of 50 short units (1u/4u), sinks of 128 fixed units plus 1 to 32 units switched by thin-oxide NMOS in their sources, PMOS mirror 200u/1u to 1600u/1u | 16 uA a code into vbias, 2.52 mA at code 27, 0.63% of the target a code |
| bias | 2 units with their own RE and a 10-piece 30 kohm feed (as cell 3), 3.7 pF on vbias, divider 600 ohm over 3.4 kohm from vcc_pa to gnd, 2.4 pF on vcas | vbias 1.064 V, vcc_pa - vcas 0.412 V, divider 0.69 mA |
| replica | 16 units and 16 common-base units as in the cells, 10-piece 3.75 kohm feed of 2 um wide pieces | 19.52 mA at the trimmed code |
| comparator | sense rppd 12.77 ohm (ten 58.77u by 28.61u pieces), reference rppd 1249 ohm (6u by 28.61u) with 200 uA from a cascoded 100-unit sink, NMOS input pair 160u/5u, symmetrical OTA, level shift into vddd, two inverters | inputs 0.25 V below vcc, gain to the OTA output 1500 |

The bias block's vcc and nref ports are not used inside. An earlier V_CAS, a sink of 1 mA from nref into one rppd, followed the sheet resistance and reached 0.51 V below vcc_pa at ss_hot.


## Running

The review benches are benches of signoff/beitaperdriver.toml that no row names. `signoff run` leaves such benches out (it lists them as not run), so they add nothing to CI, and `make review` runs them through `signoff sim` with two cores:

```
make review                            # every bench below; REVIEW_CORNERS, REVIEW_SAMPLES and REVIEW_JOBS can be set
make review REVIEW_FLAGS=--schematic   # the same on the schematic core
signoff sim signoff/beitaperdriver.toml code_sweep --corner ss_hot -j 2 --out build/review/code_sweep
```

By default the core is simulated from its extraction, as in CI, and `make review` rebuilds the layout first. Each bench's printout (every figure of every run, or its range and sigma over the samples) is written to build/review/BENCH.txt, and the run folders with deck, log and post output are under build/review/BENCH/spec/BENCH/. The spec/table.md of these runs holds rows only, so it is empty except for the comparator and mismatch runs, which also judge comparator_decision and replica_tracking at 300 samples. signoff sets the corner, models, temperature and seed. With `--samples N`, sample k draws the mismatch of every part with seed k at every corner.

| Bench | Deck | In make review | Figures |
|---|---|---|---|
| code_sweep | benches/review/code_sweep.sp, post code_sweep_post.py | four corners | cells at codes 0 and 63, smallest and largest step (% of 22 mA), monotonic (1 or 0), target_code (22 mA crossing), flip_code (cmp crossing); at the code below the flip the cells, replica, vbias, cascode_v (vcc_pa - vcas), margin_v (DAC output PMOS Vds - Vdsat) and the largest Vce of the bias diode and of the replica's common-emitter and common-base devices; the V_CAS drop range and the worst Vce over all codes, vbias and margin at code 63 |
| cascode_load | benches/review/cascode_load.sp | four corners | unloaded_v (vcc_pa - vcas with no base current), pushed_ua and drawn_ua (base current that takes the drop to 0.3 V and to 0.5 V) |
| power | benches/review/power.sp | tt | trim_code and the currents at it, then from a transient vcc_mw, vcc_pa_mw, vddd_uw, cells_mw, divider_mw, replica_mw, diode_mw, rest_mw (DAC sinks, comparator and the reference source), total_mw |
| settling | benches/review/settling.sp | four corners | step_pct, replica error in LSB 60 and 100 ns after the code steps 31 to 32 and back, nref and its excursion in mV |
| comparator_check | benches/review/comparator_check.sp, post benches/comparator_post.py | four corners | decision_ma, error_pct, transition_pct (cmp from 10 to 90% of vddd), hysteresis_pct, gain_out1, gain_shift, cmp_below and cmp_above (fraction of vddd one LSB either side) |
| comparator_speed | benches/review/comparator_speed.sp | four corners | fall and rise delays to vddd/2 and to within 10% of the rail, cmp levels 300 ns after the steps, the comparator's own current from vcc and vddd |
| one_cell | benches/review/one_cell.sp | four corners | vbias_v and unit_ma at 14.667 mA in cell 1, cascode_v, vce_ce_v and vce_cb_v over the 12 units, divider ratio, unit transconductance and delay at 2, 10 and 18 GHz, mid_18 and vcas_18 (mid1_1 and vcas over b1 at 18 GHz) |
| vcas_rail | benches/review/vcas_rail.py (command) | four corners | k_min and delta_max from 0.1 to 40 GHz with the vcas rail inductance |
| comparator | benches/comparator.sp, post comparator_post.py | 300 samples, four corners | error_pct (its CI row takes 100 samples) |
| mismatch | benches/mismatch.sp | 300 samples, four corners | ratio_pct (its CI row takes 100 samples) |

- code_sweep, power and settling simulate the whole driver with the code pins through 50 ohm and the RF ports at rest. At an operating point the cells and the replica are summed at their common-base collectors, because the choke's branch current can break KCL by mA after gmin stepping. The decks list the replica's 18 common-base devices and 36 halves by name, so a replica of another size needs those lists changed. The power transient takes the cells at the choke, and settling follows the drop across the sense resistors. The former decks used a chain of their own, with the base line reduced to its 50 ohm dumps and ammeters at c1 to c4.
- comparator_check, comparator_speed and the comparator bench drive rep with a bench current and take nref from the DAC's reference diode, with every bit off and the DAC output held at 1.1 V. comparator_speed steps around the comparator's own DC decision point, which it finds first.
- one_cell sets vbias by a DC search for 14.667 mA in cell 1 and takes V_CAS from the bias block's divider, so the core's local vcas caps act as in the driver. It reads Vce from each pair's own mid node.
- vcas_rail writes a copy of circuits/ndpa_core.spice (subcircuit ndpa_core_rail) in which the vcas devices of cells 2 to 4 sit on nodes of their own, each reached from the core's vcas pin through 0.15 nH, and runs a copy of benches/sparam.sp on it with 10 MHz steps. The rail's resonance with the local caps is narrow and the sparam bench's 0.1 GHz steps can step over it.
- The former item parts (rppd alone or npn13G2 alone mismatched) has no counterpart, because a signoff sample draws the mismatch of every part.

## Hold mode runs

On commit 6016988 (the hold mode, the core extracted), outside CI:

- `make recalibrate` (the recalibrate bench at tt): the controller calibrates from power-up, done rises at 1540 ns, rst_n is pulled low in hold from 1810 to 2810 ns, and the second search raises done at 3340 ns. Both searches end on code 26, 0 codes apart (the limit is one step), and the cells carry 21.94 mA in hold after each.
On commit 093d4ba (every block drawn and extracted, the bias and calibration blocks with merged fingers), outside CI:

- `make recalibrate` (`signoff sim signoff/beitaperdriver.toml recalibrate --corner tt`, 2.7 minutes): done rises at 1540 ns and again at 3340 ns after rst_n is pulled low in hold from 1810 to 2810 ns. Both searches end on code 27, 0 codes apart, and the cells carry 22.088 and 22.087 mA in hold after them.

On commit 6016988, as above:

- The review bench power at the trimmed code with done low, four corners (`signoff sim signoff/beitaperdriver.toml power --corner tt,ss_hot,ss_cold,ff_cold`): 121.79 mW at tt (replica 54.83 mW), 115.75 mW at ss_hot, 115.39 mW at ss_cold and 128.07 mW at ff_cold (replica 57.64 mW). In hold the calibrate bench reads 65.07, 61.83, 61.93 and 68.54 mW in the sign-off run of the same commit.
- `make review` was not run again on the hold mode. The code sweep, settling and comparator decks run in search (done low), and their circuits in search differ from those below only by the replica's feed switch, the dummy and the comparator's hold switches.

## Current results

From `make review REVIEW_JOBS=4` on the tree of commit 048979a (cascode pairs, 25 fF peaking caps, the core extracted), every bench at tt, ss_hot, ss_cold and ff_cold unless stated; the later commits change only comments in these decks. The mismatch bench was run again with `signoff sim signoff/beitaperdriver.toml mismatch --samples 300 -j 7` on the deck of commit f09d170, because two ss_hot samples of the first run found no operating point (design notes).

### Code sweep

| Corner | Cells at code 0 / 63 | Step | 22 mA at code | cmp flips at | vbias there | PMOS Vds - Vdsat there / at code 63 |
|---|---|---|---|---|---|---|
| tt | 18.30 / 27.10 mA | 0.634 to 0.636 % | 26.5 | 26.5 | 1.061 V | 1.200 / 1.115 V |
| ss_hot | 17.47 / 25.92 mA | 0.610 to 0.611 % | 33.8 | 33.5 | 1.224 V | 0.878 / 0.764 V |
| ss_cold | 17.89 / 26.61 mA | 0.628 to 0.632 % | 29.8 | 29.5 | 1.161 V | 0.984 / 0.889 V |
| ff_cold | 18.97 / 27.93 mA | 0.645 to 0.649 % | 21.3 | 21.5 | 0.997 V | 1.406 / 1.335 V |

Every corner is monotonic. At the code below the flip the cells carry 21.89 to 21.96 mA and the replica 21.90 to 21.96 mA. ff_cold sits 10.5 codes below mid-scale (9.5 with single units).

Largest terminal Vce of the bias chain's npn13G2 at the code below the flip, and over codes 0 to 63:

| Corner | Bias diode | Replica common-emitter | Replica common-base | Worst over codes 0 to 63 |
|---|---|---|---|---|
| tt | 0.957 V | 1.095 V | 1.052 V | 0.997, 1.131, 1.075 V |
| ss_hot | 1.110 V | 0.935 V | 1.050 V | 1.186, 1.002, 1.061 V |
| ss_cold | 1.049 V | 0.920 V | 1.070 V | 1.101, 0.969, 1.092 V |
| ff_cold | 0.904 V | 1.229 V | 1.078 V | 0.927, 1.251, 1.099 V |

### V_CAS and settling

| Corner | vcc_pa - vcas at the flip (codes 0 to 63) | No base current | 0.3 V at, pushed in | 0.5 V at, drawn | Error 60 / 100 ns after 31 to 32 | After 32 to 31 |
|---|---|---|---|---|---|---|
| tt | 0.414 V (0.406 to 0.428) | 0.375 V | 147 uA | 245 uA | +0.088 / +0.023 LSB | +0.086 / +0.022 LSB |
| ss_hot | 0.465 V (0.436 to 0.495) | 0.355 V | 98 uA | 256 uA | +0.117 / +0.028 LSB | +0.115 / +0.027 LSB |
| ss_cold | 0.417 V (0.402 to 0.437) | 0.356 V | 100 uA | 258 uA | +0.086 / +0.022 LSB | +0.084 / +0.021 LSB |
| ff_cold | 0.410 V (0.407 to 0.416) | 0.395 V | 207 uA | 229 uA | +0.079 / +0.021 LSB | +0.078 / +0.021 LSB |

The step itself is 0.61 to 0.63% of the replica current, and nref moves by less than 0.01 mV after it.

### Power at tt

After the trim search (code 26, cells 21.932 mA, replica 21.932 mA, 2.505 mA into vbias), from a transient:

| Supply | Power | Of which |
|---|---|---|
| vcc | 64.41 mW | replica 54.83, bias diode feed 6.26, DAC sinks, comparator and the 100 uA reference 3.32 |
| vcc_pa | 56.56 mW | cells 54.83, V_CAS divider 1.73 |
| vddd | 47.5 uW | |
| total | 121.01 mW | |

### Comparator

The comparator and its reference are as before, and comparator_check and comparator_speed read the same figures to the digits given with single units: flips within +0.004 to +0.026% of the target, gain to out1 1019 to 1103, falling delays to vddd/2 of 19.4 to 22.0 ns and rising delays of 21.9 to 25.6 ns, 707 to 720 uA from vcc. Decision error under mismatch (comparator bench, 300 samples a corner): sigma 0.228% (tt), 0.214% (ss_hot), 0.219% (ss_cold), 0.243% (ff_cold), against 0.5%.

### Mismatch

Cells-to-replica ratio at the reset code (mismatch bench, 300 samples a corner, every part mismatched, seeds 1 to 300). The mean and the worst samples were read from the runs' logs:

| Corner | Ratio mean | Sigma, 300 samples | Sigma, samples 1 to 100 | Worst |
|---|---|---|---|---|
| tt | 100.00 % | 0.546 % | 0.521 % | -1.49 / +1.41 % |
| ss_hot | 99.95 % | 0.529 % | 0.506 % | -1.45 / +1.36 % |
| ss_cold | 99.97 % | 0.527 % | 0.502 % | -1.45 / +1.32 % |
| ff_cold | 100.03 % | 0.551 % | 0.525 % | -1.48 / +1.55 % |

The first 100 samples are those of the CI row replica_tracking. Over 300 samples the sigma is 0.527 to 0.551%, under the 0.95% that case L8 asks the design for.

### Cell 1 alone

| Corner | vbias | vcc - vcas | Divider at 2 / 10 / 18 GHz (0.1 GHz) | Pair transconductance at 2 / 10 / 18 GHz | Delay at 2 / 18 GHz | Largest Vce, common-emitter / common-base |
|---|---|---|---|---|---|---|
| tt | 1.062 V | 0.395 V | 0.884 / 0.883 / 0.880 (0.809) | 7.02 / 7.27 / 7.78 mS | 0.66 / -0.12 ps | 1.116 / 1.280 V |
| ss_hot | 1.225 V | 0.411 V | 0.882 / 0.881 / 0.876 (0.755) | 6.18 / 6.47 / 7.06 mS | 1.45 / 0.54 ps | 0.991 / 1.269 V |
| ss_cold | 1.163 V | 0.387 V | 0.888 / 0.887 / 0.883 (0.813) | 6.54 / 6.86 / 7.51 mS | 0.36 / 0.08 ps | 0.952 / 1.309 V |
| ff_cold | 0.998 V | 0.403 V | 0.883 / 0.882 / 0.880 (0.818) | 7.88 / 8.08 / 8.50 mS | 0.55 / -0.47 ps | 1.238 / 1.292 V |

Every pair runs at 1.222 mA. The divider is lower than with single units (0.88 against 0.94 to 0.95), because the halves' junctions raise the cell's input capacitance, and the pair's transconductance is 5 to 8% higher at 2 GHz. vcas moves by 0.9 to 1.0% of the b1 swing at 18 GHz, and mid1_1 by 0.42 to 0.51 of it.

### Line taps and V_CAS rail

The taps bench reads cell 1 and its wiring at 141.3 fF on b1 and 61.3 fF on c1 at tt (128.6 to 157.9 fF and 57.6 to 65.4 fF over the corners); the base taps are balanced on the tt figures. vcas_rail, with 0.15 nH between the core's vcas pin and each of cells 2 to 4 and the 20 ohm damping under each far cap, gives K of at least 32.8 (tt), 29.1 (ss_hot), 28.8 (ss_cold) and 35.2 (ff_cold), and abs(Delta) of at most 0.32, from 0.1 to 40 GHz in 10 MHz steps.

## Results with single units

From one `make review REVIEW_FLAGS=--schematic` on the circuits with the 85 ohm emitter rppd, the 18-unit replica and the 110 to 1 sense ratio, every bench at tt, ss_hot, ss_cold and ff_cold unless stated. The core is the schematic, because the drawn core's GDS in build/ still had the 70 ohm emitters at the time. The whole run took 40 minutes on two cores, most of it the 2400 mismatch samples.

### Code sweep

| Corner | Cells at code 0 / 63 | Step | 22 mA at code | cmp flips at | vbias there | PMOS Vds - Vdsat there / at code 63 |
|---|---|---|---|---|---|---|
| tt | 18.18 / 26.90 mA | 0.628 to 0.631 % | 27.6 | 27.5 | 1.118 V | 1.143 / 1.045 V |
| ss_hot | 17.29 / 25.71 mA | 0.603 to 0.614 % | 35.4 | 35.5 | 1.328 V | 0.772 / 0.640 V |
| ss_cold | 17.79 / 26.53 mA | 0.625 to 0.641 % | 30.6 | 30.5 | 1.234 V | 0.911 / 0.798 V |
| ff_cold | 18.88 / 27.76 mA | 0.639 to 0.645 % | 22.1 | 22.5 | 1.035 V | 1.368 / 1.290 V |

Every corner is monotonic. At the code below the flip the cells carry 21.92 to 21.99 mA and the replica 21.92 to 21.98 mA. ss_hot sits 3.5 codes above mid-scale, and ff_cold 9.5 codes below it, outside the 32 plus or minus 8 of case R3.

Largest terminal Vce of the bias chain's npn13G2 at the code below the flip, and over codes 0 to 63:

| Corner | Bias diode | Replica common-emitter | Replica common-base | Worst over codes 0 to 63 |
|---|---|---|---|---|
| tt | 1.014 V | 1.095 V | 1.053 V | 1.069, 1.132, 1.075 V |
| ss_hot | 1.215 V | 0.934 V | 1.049 V | 1.313, 1.005, 1.061 V |
| ss_cold | 1.121 V | 0.920 V | 1.069 V | 1.194, 0.970, 1.092 V |
| ff_cold | 0.942 V | 1.229 V | 1.078 V | 0.973, 1.252, 1.100 V |

### V_CAS and settling

| Corner | vcc_pa - vcas at the flip (codes 0 to 63) | No base current | 0.3 V at, pushed in | 0.5 V at, drawn | Error 60 / 100 ns after 31 to 32 | After 32 to 31 |
|---|---|---|---|---|---|---|
| tt | 0.414 V (0.405 to 0.427) | 0.375 V | 147 uA | 245 uA | +0.088 / +0.023 LSB | +0.086 / +0.022 LSB |
| ss_hot | 0.466 V (0.435 to 0.493) | 0.355 V | 98 uA | 256 uA | +0.122 / +0.028 LSB | +0.121 / +0.027 LSB |
| ss_cold | 0.417 V (0.402 to 0.436) | 0.356 V | 100 uA | 258 uA | +0.088 / +0.022 LSB | +0.087 / +0.022 LSB |
| ff_cold | 0.410 V (0.407 to 0.416) | 0.395 V | 207 uA | 229 uA | +0.079 / +0.021 LSB | +0.077 / +0.021 LSB |

The step itself is 0.61 to 0.63% of the replica current, and nref moves by less than 0.01 mV after it.

### Power at tt

After the trim search (code 27, cells 21.916 mA, replica 21.917 mA, 2.520 mA into vbias), from a transient:

| Supply | Power | Of which |
|---|---|---|
| vcc | 64.42 mW | replica 54.79, bias diode feed 6.30, DAC sinks, comparator and the 100 uA reference 3.32 |
| vcc_pa | 56.52 mW | cells 54.79, V_CAS divider 1.73 |
| vddd | 47.5 uW | |
| total | 120.98 mW | |

### Comparator

| Corner | Nominal flip | Gain to out1 | Gain to the level shift | Falling, to vddd/2 / rail | Rising, to vddd/2 / rail | Own current from vcc, cmp high / low |
|---|---|---|---|---|---|---|
| tt | +0.019 % | 1057 | 25100 | 20.5 / 20.5 ns | 22.8 / 22.9 ns | 714 / 714 uA |
| ss_hot | +0.004 % | 1045 | 14800 | 22.0 / 22.1 ns | 25.6 / 25.7 ns | 710 / 708 uA |
| ss_cold | +0.009 % | 1103 | 22800 | 20.7 / 20.8 ns | 25.3 / 25.4 ns | 709 / 707 uA |
| ff_cold | +0.026 % | 1019 | 31000 | 19.4 / 19.4 ns | 21.9 / 22.0 ns | 719 / 720 uA |

The flip is against the replica's 22 mA target. cmp goes from 10 to 90% of vddd within 0.0004% of the target, sits at 0.000 and 1.000 of vddd one LSB either side, and an up and a down sweep flip within 0.0003% of each other. It draws 19 to 20 uA from vddd with cmp high and 38 to 40 uA with cmp low.

Decision error under mismatch (comparator bench, 300 samples a corner, every part mismatched, seeds 1 to 300). signoff prints range and sigma, and the means were read from the runs' post.log:

| Corner | Error mean | Sigma | Range |
|---|---|---|---|
| tt | +0.126 % | 0.228 % | -0.47 to +0.77 % |
| ss_hot | +0.110 % | 0.214 % | -0.47 to +0.71 % |
| ss_cold | +0.115 % | 0.219 % | -0.46 to +0.74 % |
| ff_cold | +0.135 % | 0.243 % | -0.50 to +0.81 % |

The CI row comparator_decision takes the first 100 of these samples and gives 0.209 to 0.242%, against 0.5%.

### Thin-oxide devices at power-up

The powerup bench (a CI bench, `signoff sim signoff/beitaperdriver.toml powerup --schematic -j 2`) ramps every supply and iref over 100 ns, holds the reset code 32 and steps to 63 at 1 us, when the replica current has settled to within 0.002% over the last 100 ns. The largest voltage across any thin-oxide MOS over the whole run:

| Corner | Any device | Where | vcc domain | Where |
|---|---|---|---|---|
| tt | 1.211 V | drain to source of the output inverter xni2, 308 ns | 1.020 V | gate to bulk of the clamp xcldn, 327 ns |
| ss_hot | 1.094 V | drain to source of xni2, 401 ns | 1.050 V | gate to bulk of xcldn, 343 ns |
| ss_cold | 1.175 V | gate to bulk of xcldn, 336 ns | 1.175 V | the same |
| ff_cold | 1.325 V | gate to drain of the DAC switch xw5, at the code step | 0.930 V | gate to bulk of xcldn, 1087 ns |

The vddd-domain devices reach vddd plus a few mV of switching overshoot, so at ff_cold (vddd 1.32 V) they stand 4.6 mV over 1.32 V. The row thin_oxide_voltage holds them to the VGS of at most 1.65 V in the SG13G2 Process Specification Rev. 1.2, sections 2.1 and 2.2.

### Mismatch

Cells-to-replica ratio at the reset code (mismatch bench, 300 samples a corner, every part mismatched, seeds 1 to 300). The mean and the worst samples were read from the runs' logs:

| Corner | Ratio mean | Sigma, 300 samples | Sigma, samples 1 to 100 | Worst |
|---|---|---|---|---|
| tt | 99.94 % | 1.05 % | 0.96 % | -2.84 / +2.96 % |
| ss_hot | 99.90 % | 1.01 % | 0.92 % | -2.79 / +2.80 % |
| ss_cold | 99.92 % | 1.04 % | 0.95 % | -2.84 / +2.92 % |
| ff_cold | 99.98 % | 1.03 % | 0.94 % | -2.72 / +2.92 % |

The first 100 samples are those of the CI row replica_tracking, which meets its 1.1% at every corner. Over 300 samples the sigma is 1.01 to 1.05%, above the 0.95% that case L8 asks the design for.

### Cell 1 alone

| Corner | vbias | vcc - vcas | Divider at 2 / 10 / 18 GHz (0.1 GHz) | Unit transconductance at 2 / 10 / 18 GHz | Delay at 2 / 18 GHz | Largest Vce, common-emitter / common-base |
|---|---|---|---|---|---|---|
| tt | 1.119 V | 0.395 V | 0.945 / 0.943 / 0.939 (0.842) | 6.62 / 7.26 / 8.40 mS | -1.22 / 0.11 ps | 1.116 / 1.280 V |
| ss_hot | 1.329 V | 0.411 V | 0.942 / 0.939 / 0.932 (0.767) | 5.78 / 6.54 / 7.75 mS | -0.65 / 1.17 ps | 0.991 / 1.269 V |
| ss_cold | 1.235 V | 0.387 V | 0.947 / 0.944 / 0.938 (0.845) | 6.05 / 6.85 / 8.15 mS | -1.85 / 0.78 ps | 0.952 / 1.309 V |
| ff_cold | 1.035 V | 0.403 V | 0.946 / 0.945 / 0.942 (0.860) | 7.54 / 8.06 / 9.06 mS | -1.04 / -0.63 ps | 1.239 / 1.292 V |

Every unit runs at 1.222 mA. With the local vcas caps and the bias block's divider, vcas moves by 0.8 to 1.0% of the b1 swing at 18 GHz, and mid1_1 by 0.45 to 0.55 of it.

### V_CAS rail inductance

With 0.15 nH between the core's vcas pin and each of cells 2 to 4 (vcas_rail), the sweep shows a narrow band near the resonance of the rail with the 0.29 pF local caps:

| Corner | K, lowest | abs(Delta), highest | K below 1 |
|---|---|---|---|
| tt | -1.40 at 23.69 GHz | 1.13 at 23.67 GHz | 23.61 to 26.62 GHz, 21 of 3991 points |
| ss_hot | -0.99 at 22.58 GHz | 0.98 at 22.57 GHz | 22.52 to 25.38 GHz, 19 points |
| ss_cold | -1.37 at 22.59 GHz | 1.46 at 22.58 GHz | 22.52 to 25.39 GHz, 19 points |
| ff_cold | -1.47 at 24.96 GHz | 1.04 at 24.94 GHz | 24.88 to 28.04 GHz, 23 points |

With a lossless rail the driver is not unconditionally stable at any corner, which is case L7. Without the inductance the same 10 MHz sweep gives K of at least 113 at tt, so the sparam bench's 0.1 GHz steps miss nothing there today. We tried four changes by hand in copies of the rail run at tt and ss_cold, with ideal resistors and nothing changed in circuits/:

| Change in the copy | K, lowest, tt | K, lowest, ss_cold |
|---|---|---|
| 0.5 ohm in series with each rail | 5.67 | 5.98 |
| 20 ohm in series with each rail | 56.7 | 55.0 |
| 20 ohm in series with each local cap | 55.1 | 51.5 |
| local caps of 28 um (1.2 pF) | 5.28, at 16.9 GHz | 4.66, at 16.1 GHz |

Half an ohm of the rail's own resistance already lifts K above 1, so the lossless rail is the worst case. An rppd of about 20 ohm in each far cell's vcas feed costs less than 1 mV of base-current drop and keeps K above 50. S21 from 2 to 18 GHz is the same with each of them (11.87 dB lowest at tt, 11.50 dB at ss_cold).

The same changes on the earlier core (70 ohm emitters, 16-unit replica) gave the same picture: K down to -2.80 at tt and abs(Delta) up to 25.5 at ss_cold with the lossless rail, and 57 to 61 with 20 ohm in series.

## Earlier results

These were taken through the former review script (benches/review/review.py, since removed), which wrote its own corner libraries and seeds (1000 + k at tt, 2000 + k at ss_hot, 3000 + k at ss_cold, 4000 + k at ff_cold for the ratio, 500 above those for the comparator). Every earlier figure predates the one mid node a unit and the local vcas caps, when the core had one mid node a cell and a single 1.4 pF vcas cap. Every figure up to the section on the comparator's response was also taken with the first emitter rppd of 40.8 ohm (l = 1.3 um) and the first comparator, and that section states its own conditions. The mismatch figures are those that led to the 70 ohm emitter rppd.

### Code sweep

Bias chain, cells and replica at DC, code 0 to 63 (code_sweep.sp).

| Corner | Cells at code 0 / 63 | Step | 22 mA at code | cmp flips at | vbias there | PMOS Vds - Vdsat there / at code 63 |
|---|---|---|---|---|---|---|
| tt | 18.23 / 26.93 mA | 0.627 to 0.630 % | 27.3 | 27.5 | 1.064 V | 1.196 / 1.110 V |
| ss_hot | 17.36 / 25.81 mA | 0.605 to 0.615 % | 34.7 | 34.5 | 1.268 V | 0.834 / 0.705 V |
| ss_cold | 17.83 / 26.58 mA | 0.625 to 0.640 % | 30.2 | 30.5 | 1.176 V | 0.969 / 0.867 V |
| ff_cold | 19.03 / 27.85 mA | 0.634 to 0.641 % | 21.1 | 21.5 | 0.986 V | 1.417 / 1.350 V |

Every corner is monotonic. The crossings at tt and both ss corners lie within 32 plus or minus 8 (R3), and ff_cold sits 11 codes low. The DAC current must also cover the base currents of all 36 units on vbias (cells, replica and diode), not only the diode's own: 3% of the target at tt and 8% at ss_hot, which is most of the corner spread of the crossing.

### Mismatch

Cells-to-replica ratio, normalised by 18/16, 300 samples a corner with every part mismatched (mismatch_ratio.sp, at code 32).

| Corner | Ratio mean | Sigma | Worst | Cells at code 32, sigma |
|---|---|---|---|---|
| ff_cold | 1.0018 | 1.34 % | -3.8 / +3.8 % | 3.05 % |
| ss_hot | 1.0007 | 1.17 % | -3.8 / +3.4 % | 2.46 % |
| tt | 0.9984 | 1.34 % | -4.1 / +5.3 % | 2.69 % |

The ratio misses the 1.1% budget at ff_cold and tt even with 16 replica units. With 100 samples, rppd alone gives 0.11 to 0.21% and npn13G2 alone 0.88% (ss_hot), 1.26% (tt) and 1.54% (ff_cold), so the HBT area draw dominates.

Replica sizing runs (ff_cold and ss_hot, 300 samples):

| Replica | ff_cold | ss_hot |
|---|---|---|
| 8 units, 1 um feed pieces | 1.77 % | 1.37 % |
| 12 units, 1 um feed pieces | 1.61 % | 1.28 % |
| 16 units, 1 um feed pieces | 1.30 % | 1.17 % |
| 16 units, 2 um feed pieces | 1.29 % | 1.16 % |

We took 16 units with 2 um pieces. The wider pieces change the sigma little, but they remove a mean shift of the ratio (+0.5% at ff_cold, -0.6% at ss_hot) that the 1 um pieces showed. The kit's rppd draws `gauss(1, 1, 1)` standard deviations, which has a mean of one, so every rppd in the mismatch sections sits one sigma high, and a small piece shifts more than a large one.

The area draw weighs more than the plan's D predicts. Within cell 1 (one base node) the current follows ln(area) with a slope of 0.54 at tt, 0.49 at ff_cold and 0.58 at ss_hot, so the device's own resistance is about 48 ohm at tt. Across cells, where the feed should add its drop, the slope is still 0.38 at tt instead of the 0.25 that RE plus Rf/beta would give. Beta rises with the drawn area (d ln beta / d ln area = 0.19 at tt), because the unit runs at about half the card's IKF and a larger area eases high injection, so a larger unit draws relatively less base current and the feed degenerates it less. The cells' own 18 units then give 10% x 0.38 / sqrt(18) = 0.9% at tt whatever the replica is, and the levers left are in the core (RE, current density, Nx).

### Comparator

Decision point against an ideal replica current (comparator_check.sp nominal, comparator_offset.sp with mismatch, 300 samples).

| Corner | Nominal flip | Decision error mean | Sigma | Gain to OTA output | Gain to level shift |
|---|---|---|---|---|---|
| tt | -0.005 % | +0.060 % | 0.252 % | 1515 | 63300 |
| ss_hot | -0.017 % | +0.051 % | 0.268 % | 1400 | 41000 |
| ss_cold | -0.015 % | +0.036 % | 0.275 % | 1545 | 56200 |
| ff_cold | -0.003 % | +0.052 % | 0.311 % | 1537 | 77600 |

cmp goes from 10% to 90% of vddd within 0.0005% of the target, and it sits at 0.000 and 1.000 of vddd one LSB either side. An up and a down sweep flip at the same current, so there is no hysteresis. The first version, with 80u/5u inputs, a 1u/4u reference mirror and a 4u by 19u reference rppd, had 0.40 to 0.52%.

### Second review cases

1. With the 10-piece feed strings the ratio sigma at ss_hot is 1.17% (16 replica units, 300 samples). The feeds are no longer the problem there: rppd alone gives 0.21%, and the HBT area draw gives the rest.
2. At ss_hot with the 60 kohm unit feed, vbias is 1.268 V at the crossing and 1.379 V at code 63. The bias diode's Vce is then 1.214 V and 1.316 V against the card's vce_max of 1.6 V, and the DAC's output PMOS keeps 0.834 V and 0.705 V above its Vdsat. Both hold.

### Device limits

Largest terminal Vce of every npn13G2 at the crossing code (code sweep). The comparator has no npn13G2.

| Corner | Bias diode | Replica common-emitter | Replica common-base | Worst over codes 0 to 63 |
|---|---|---|---|---|
| tt | 1.014 V | 1.151 V | 1.050 V | 1.070, 1.178, 1.073 V |
| ss_hot | 1.214 V | 1.001 V | 1.044 V | 1.316, 1.056, 1.057 V |
| ss_cold | 1.122 V | 0.982 V | 1.066 V | 1.196, 1.020, 1.089 V |
| ff_cold | 0.941 V | 1.278 V | 1.077 V | 0.973, 1.294, 1.098 V |

### V_CAS

vcc_pa - vcas is 0.404 to 0.424 V (tt), 0.431 to 0.486 V (ss_hot), 0.400 to 0.432 V (ss_cold) and 0.407 to 0.415 V (ff_cold) over codes 0 to 63 with the real base currents. With the base current replaced by a bench source (cascode_load.sp), the drop stays within 0.3 to 0.5 V from 98 uA pushed in to 256 uA drawn at ss_hot, and from 207 uA pushed in to 229 uA drawn at ff_cold.

### Settling

A code step of 31 to 32 and back (settling.sp) leaves 0.08 to 0.12 LSB of error in the replica current 60 ns later and 0.02 to 0.03 LSB 100 ns later at tt, ss_hot and ff_cold, and nref does not move. Before the local reference diode was added, the bits switched against nref itself: its 17 pF and 0.47 mS gave a 4.4 MHz pole, the MSB kicked it by 60 mV, and the error 60 ns after the step was 1.5 to 1.7 LSB.

### Power at tt

After the trim search (code 27, cells 21.96 mA, replica 19.52 mA), from a transient:

| Supply | Power | Of which |
|---|---|---|
| vcc | 56.99 mW | replica 48.79, bias diode feed 6.30, DAC sinks and comparator 1.90 |
| vcc_pa | 56.61 mW | cells 54.89, V_CAS divider 1.72 |
| vddd | 4.9 uW | |
| iref source | 0.11 mW | |
| total | 113.7 mW | |

The divider's 0.69 mA flows from vcc_pa, so a cell current taken from the vcc_pa supply reads 3% high. The benches must measure the cells at the choke or at c1 to c4.

### Comparator response

The figures in this section were taken with the 70 ohm emitter rppd and gear in the calibrate deck. The controller samples cmp 60 ns after it sets a trial code, so cmp must settle within about 55 ns, of which the DAC and replica take about 20 ns. The earlier comparator took 180 ns to more than 300 ns to come back from a large overdrive of the other sign at one LSB: out1 swung from rail to rail on a 10 uA stage, the load diodes had an 18 ns pole, and the level shift ran on 2 uA. In tt sample 8 of the calibrate bench (still with 40.8 ohm emitters) the code went from 32 to 16 at 520 ns, the sense node crossed the reference at 531.6 ns, and cmp fell only at 586.7 ns, after the 580 ns sample, so the MSB decision was wrong and the cells ended at 20.585 mA.

The comparator now works as follows.

- The input pair is 480u/3.33u (twice the earlier area) at 80 uA a side, from a 160 uA tail on a local bias diode fed by one nref unit, so nref and pcb carry no more gate area than before.
- The loads are thin-oxide PMOS diodes 32u/1.6u, 0.66 V below vcc, which leaves the pair 0.6 V of drain headroom. The mirrors are 64u/1.6u (1 to 2) with thick-oxide cascodes 48u/0.5u, whose gate comes from a copy of one load and one cascode. The fold mirror is 64u/4.6u.
- Two thin-oxide PMOS clamps (4u/0.3u and 12u/0.3u) hold out1 within 0.57 to 0.70 V of fold. Their well follows fold through a thin-oxide source follower, about 0.4 V above it.
- The level shift runs at 20 uA, and its NMOS is 2u/1u to keep out1 light.

The bench benches/review/comparator_speed.sp steps the current into rep from +20 % of target to -1 LSB and from -20 % to +1 LSB, each after 300 ns at the large value, with 1 ns edges, and loads cmp with 20 fF. The delay runs from the sense node crossing the reference (refn - rep through zero) to cmp at vddd/2 and to within 10 % of its final rail (`review.py speed`).

| Corner | Before, +20 % to -1 LSB | Before, -20 % to +1 LSB | After, +20 % to -1 LSB | After, -20 % to +1 LSB |
|---|---|---|---|---|
| tt | 187.2 / 187.4 ns | 288.0 / 288.3 ns | 20.3 / 20.4 ns | 23.0 / 23.1 ns |
| ss_hot | 202.2 / 202.6 ns | 275.4 / 275.8 ns | 22.0 / 22.1 ns | 25.6 / 25.7 ns |
| ss_cold | 180.1 / 180.3 ns | 242.6 / 242.9 ns | 20.7 / 20.8 ns | 25.4 / 25.5 ns |
| ff_cold | 183.7 / 183.9 ns | no flip within 300 ns | 19.1 / 19.2 ns | 22.2 / 22.3 ns |

The comparator's own current (without the replica current through the sense resistors) rose from 244 uA to 714 uA from vcc at tt, 709 to 720 uA over the corners, and from 2 to 4 uA to 20 to 40 uA from vddd. The power item at tt went from 113.70 to 114.92 mW. The settling item is unchanged (0.08 to 0.12 LSB at 60 ns, nref steady).

Decision point, 300 mismatch samples a corner with every part mismatched (same seeds as before):

| Corner | Nominal flip | Error mean | Sigma (before) | Gain to out1 | Gain to the level shift |
|---|---|---|---|---|---|
| tt | +0.015 % | +0.071 % | 0.242 % (0.252 %) | 1058 | 24900 |
| ss_hot | +0.000 % | +0.081 % | 0.237 % (0.268 %) | 1046 | 14200 |
| ss_cold | +0.006 % | +0.049 % | 0.238 % (0.275 %) | 1102 | 23100 |
| ff_cold | +0.022 % | +0.056 % | 0.258 % (0.311 %) | 1019 | 31200 |

cmp still sits at 0.000 and 1.000 of vddd one LSB either side, goes from 10 % to 90 % within 0.0005 % of the target, and shows no hysteresis. With the loads at 28u/1.4u and the pair at 320u/2.5u the response was 3 ns faster, but the sigma at tt was 0.282 %. A tail of 240 uA with every stage scaled to it gave no faster response.

Every thin-oxide device on vcc keeps its terminals within 0.77 V of each other, except the low clamp, whose gate comes 1.14 V from its well at ss_cold. No junction is forward biased by more than 0.31 V. Through the power-up of the calibrate bench at tt the largest voltage across a thin-oxide device is 1.02 V.

Calibration (`signoff sim signoff/beitaperdriver.toml calibrate --corner tt` and `--corner ss_hot`, 10 mismatch samples, 27 cycles each), cells in mA. The rows marked before are the same netlists with the earlier comparator put back, run with ngspice in copies of the run folders.

| Corner | Comparator | Nominal | Samples 1 to 10 | Range |
|---|---|---|---|---|
| tt | before | 22.369 | 21.875, 21.866, 22.395, 20.878, 21.935, 21.876, 21.863, 20.563, 21.836, 22.227 | 20.563 to 22.395 |
| tt | after | 21.954 | 22.140, 21.866, 22.255, 22.008, 21.665, 21.741, 21.863, 21.834, 22.102, 22.227 | 21.665 to 22.255 |
| ss_hot | before | 21.499 | 22.881, 23.198, 23.641, 22.028, 23.235, 23.139, 23.152, 21.790, 22.952, 23.489 | 21.790 to 23.641 |
| ss_hot | after | 22.036 | 22.101, 22.026, 22.171, 22.028, 21.669, 21.830, 21.836, 21.790, 22.043, 22.315 | 21.669 to 22.315 |

Before, samples 4 and 8 at tt ended low and six samples at ss_hot ended above 23.1 mA. After, every value lies within 20.9 to 23.1 mA.

Power at tt is 115.06 mW. In tt sample 8 the sense node now crosses the reference at 531.9 ns and cmp falls at 543.4 ns, 11.5 ns later, where it took 55 ns before.

We wrote code, cmp and the sense voltage out of the same 22 runs. A cmp edge came later than 40 ns after a code change only in trials whose sense voltage ends within about one LSB of zero, and in four of them (tt samples 4, 7 and 8, ss_hot sample 7) it came 71 to 78 ns after the change, after the sample. The sense node still moves 20 to 40 ns after a code change there, and the comparator is slower at a smaller overdrive (the same bench with a smaller final overdrive, ns to within 10 % of the rail):

| Corner | Overdrive | +20 % to below target | -20 % to above target |
|---|---|---|---|
| tt | 1 LSB | 20.4 ns | 23.1 ns |
| tt | 0.5 LSB | 26.6 ns | 32.0 ns |
| tt | 0.25 LSB | 35.6 ns | 46.7 ns |
| tt | 0.1 LSB | 51.5 ns | 80.4 ns |
| ss_hot | 0.5 LSB | 29.2 ns | 35.1 ns |
| ss_hot | 0.25 LSB | 39.9 ns | 49.5 ns |
| ss_hot | 0.1 LSB | 61.2 ns | 78.4 ns |

A decision that misses the sample therefore had well under half an LSB of overdrive, and it moves the result by less than that.

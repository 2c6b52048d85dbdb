# beitaperdriver

beitaperdriver is a 2 to 18 GHz non-uniform distributed modulator driver on IHP SG13G2, the last analog stage before an off-chip optical modulator. Four npn13G2 cascode cells of 12, 3, 2 and 1 cascode pairs sit between a 50 ohm base line and a collector line whose impedance tapers from 100 ohm at the dump to 50 ohm at the output, so every cell sees its optimum load and the same swing. A pair is two common-emitter npn13G2 halves of 0.61 mA, each with its own 170 ohm rppd emitter resistor and peaking cap, under one common-base npn13G2, and each cell takes its base bias through a ten-piece rppd feed and its signal through a series cap_cmim. A replica cell of 18 pairs, a 6-bit current DAC and a continuous-time comparator set the cells to 22 mA at power-up under a successive-approximation controller in SystemVerilog. When the search is done the driver enters hold: a level shifter of thick-oxide devices switches the replica and every branch of the comparator off and the code is kept, and a base-current dummy draws from vbias what the replica's bases drew, so the cells' settled current does not move. As done rises, the replica's feed switch kicks vbias as it opens, and the cells' current dips briefly before it settles at the calibrated value. Pulling rst_n low leaves hold, and the next search recalibrates from the reset code. A Python model of the lines and cells, with its parameters from block simulations at each corner, gives the gain ripple, group-delay ripple and compression and drives a PRBS eye record.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
            vcc_pa -- choke, 100 nH (off core)
                          |
 rf_in - base line B1..B4 (50 ohm, half inductors at the ends) - 50 ohm dump
                |Cs1   |Cs2   |Cs3   |Cs4         series cap_cmim, 97 fF a pair
              cell1  cell2  cell3  cell4          cascodes of 12, 3, 2, 1 pairs
                |      |      |      |
 100 ohm dump - collector line C1..C4 (100, 66.7, 54.5, 50 ohm) - DC block - rf_out
 (AC coupled)                                          50 ohm + 80 fF pad
 iref - reference mirror - DAC (code[5:0]) - bias diode (2 pairs) - vbias
        vbias - one feed string per cell - cells and replica (18 pairs)
        replica current - comparator - cmp
 clk, rst_n, cmp - bias_cal (SystemVerilog) - code[5:0], done
 done - hold_shifter - hold: replica and comparator off, dummy's sink on vbias
```

## Results

Every block with transistors is drawn, and every figure below is simulated with ndpa_core, the replica, the bias block, the DAC, the comparator and the level shifter taken from their extracted layouts (capacitance only; the bias and calibration blocks with each transistor's fingers merged, as under Sign-off). The lines, dumps, DC blocks, choke and inductor models stay schematic, as the plan has it. The RF benches trim as the controller does and then take their figures in hold. The figures are from `signoff run signoff/beitaperdriver.toml` as `bash .ci/run` runs it (through `make test`) in a clean clone of commit 1a715f4, at the four locked corners (tt, ss_hot, ss_cold and ff_cold), and they are read from that run's build/signoff/beitaperdriver/spec/table.md and values.csv, and for the model's own figures from its run logs (spec/model/CORNER/command.log). That table reads "met on the schematic" for every row that simulates a circuit, because signoff marks a row schematic when any block of its bench has no layout, and the inductor model inductor_q15 has none (signoff/pending, extracted_status). `make typical` repeats the tt column of the main benches alone.

| Figure | Limit | tt | Worst corner |
|---|---|---|---|
| S21, lowest 2 to 18 GHz | at least 9 dB | 12.03 dB | 10.71 dB (ss_hot) |
| S11, highest 2 to 18 GHz | at most -7 dB | -20.1 dB | -14.8 dB (ss_hot) |
| S22, highest 2 to 18 GHz | at most -7 dB | -9.65 dB | -8.57 dB (ss_hot) |
| Group-delay variation 2 to 18 GHz | at most 20 ps | 6.3 ps | 12.6 ps (ss_hot) |
| Rollett K, lowest 0.1 to 40 GHz | above 1 | 43.6 | 36.6 (ss_hot) |
| abs(Delta), highest 0.1 to 40 GHz | below 1 | 0.31 | 0.36 (ss_cold) |
| S21 against the hand calculation | within 1 dB | 0.58 dB | tt only |
| Output P1dB at 10 GHz | at least 6 dBm | 8.32 dBm | 7.76 dBm (ss_hot) |
| Cell current after calibration, in hold, 10 mismatch samples a corner | 20.9 to 23.1 mA | 21.43 to 22.47 mA | 21.33 (ff_cold) to 22.61 mA (ff_cold) over all 40 samples |
| Cell current at the reset code (spread, no limit) | printed | 21.91 to 23.00 mA | 21.04 (ss_hot) to 23.78 mA (ff_cold) |
| Calibration cycles of 50 MHz | at most 40 | 27 | 27 |
| Power in hold, RF off | at most 125 mW | 65.50 mW | tt only |
| Model S21 against the transistors at 10 GHz | within 0.7 dB | 0.028 dB | 0.031 dB (ff_cold) |
| Failed checks of the controller's testbench (RTL) | 0 | 0 | no corner |
| Outputs unknown after reset (RTL) | 0 | 0 | no corner |
| Routing violations of the stock OpenROAD flow (layout of bias_cal) | 0 | 0 | no corner |
| Worst setup and hold slack, slow and fast, 5% derate (layout of bias_cal) | at least 0 ns | 7.815 and 0.130 ns | no corner |
| Gain flatness (stretch) | within 1 dB | 0.31 dB | 0.96 dB (ff_cold) |
| Output P1dB (stretch) | at least 8 dBm | 8.32 dBm | 7.76 dBm (ss_hot), missed |

The project's own rows, from the same run at the four corners:

| Figure | Limit | Result |
|---|---|---|
| Largest intrinsic Vce of every npn13G2 at the operating point | at most 1.6 V | 1.528 V (ff_cold) |
| Largest terminal Vce of the RF devices up to 6 dBm out | at most 2.0 V | 1.912 V (ff_cold) |
| Largest voltage across a thin-oxide MOS from a power-up with every supply ramping together, through a code step and hold | at most 1.65 V | 1.487 V (ff_cold, gate to drain of a DAC switch) |
| Sigma of the comparator's decision error, 100 mismatch samples a corner | at most 0.5% | 0.257% (ff_cold) |
| Model S21, lowest 2 to 18 GHz | at least 9 dB | 10.73 dB (ss_hot) |
| The same at tt (model_gain_typical, which judges the lines' fault) | at least 9 dB | 12.09 dB |
| Sigma of the cells-to-replica ratio, 100 mismatch samples a corner | at most 1.1% | 0.562% (ff_cold) |
| Power in hold, RF off | at most 70 mW | 69.86 mW (ff_cold), 65.50 mW at tt |
| Change of the cells' current into hold, 10 mismatch samples a corner | within 0.5% | -0.168 to +0.061% over all 40 samples |
| The same at tt, nominal circuit (hold_balance_typical, which judges the hold fault) | within 0.5% | -0.017% |
| Cells' current in hold with the code held at the other end of the temperature range, 10 samples a corner | 20.9 to 23.1 mA | 21.18 to 22.73 mA over all 40 samples |
| Base-current dummy's emitter 1 us after the supplies start (its loop has started) | at least 0.07 V | 0.100 to 0.115 V |

Each drawn block also has its own configuration and row, judged on its own extraction in the same clean-clone run:

| Block | Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| ndpa_core | cell 1's transconductance at 18 GHz | at least 80 mS | 93.3 mS | 84.7 mS | 90.1 mS | 101.9 mS |
| replica | current at the reset code (2.44 mA into a four-half diode) | 20.6 to 22.4 mA | 21.44 mA | 21.04 mA | 21.34 mA | 21.74 mA |
| bias | V_CAS less 0.85 vcc_pa at the reset code | within 10 mV | -0.08 mV | +1.02 mV | +0.38 mV | -1.25 mV |
| dac | largest step error over codes 0 to 63 | at most 0.25 LSB | 0.0013 | 0.0014 | 0.0013 | 0.0012 |
| comparator | sense current at the decision | 21.89 to 22.11 mA | 22.0045 mA | 22.0005 mA | 22.0015 mA | 22.0055 mA |
| hold_shifter | slowest switching of hold and hold_n after done, 5 pF each | at most 20 ns | 11.9 ns | 17.0 ns | 14.6 ns | 9.2 ns |

The replica's tracking missed its row with units of one npn13G2 at 1.22 mA (1.075 to 1.135%, three recorded attempts in runs/attempts/replica_tracking-1 to -3), because each unit's current followed its drawn area with a slope of about 0.31 near high injection. Every unit is now a cascode pair of two half-current devices, which draw their areas apart at a lower slope (runs/attempts/replica_tracking-4), and the ratio's sigma is 0.54 to 0.56% over 100 samples a corner in the run above.

Hold takes the replica and the comparator off the supplies. In hold the driver draws 65.50 mW at tt and 69.86 mW at ff_cold, 0.14 mW under the 70 mW row and 1.32 mW more at ff_cold than on commit 6016988 with the blocks schematic (the cause was not isolated). The search power at the trimmed code with done low was 121.79 mW at tt and 128.07 mW at ff_cold on commit 6016988, before the blocks were drawn (the review bench power), and was not run again. The hold bench trims as the controller does, compares the cells' current in the last search step with hold, and then sweeps the temperature to the other end of the range in equal steps of at most 5 C with the code held; the base-current dummy keeps the change into hold within 0.17%, and the drift over temperature (-1.04 to -0.79% at tt, +2.30 to +2.79% from ss_hot to 0 C, -2.70 to -2.23% from ss_cold to 85 C, -0.14 to +0.20% at ff_cold) is that of the HBTs and resistors with a fixed code. `make recalibrate` pulls rst_n low for 1 us in hold at tt, and on commit 093d4ba, every block extracted, the second search ended on the same code (27) as the first (doc/review_runs.md).

![S-parameters and group delay at the four corners](doc/sparam.png)

S-parameters (S21 solid, S11 dotted, S22 dashed) and group delay of the sparam bench at the four corners, every drawn block extracted, from the same run, drawn by `make datasheet`. The grey band is 2 to 18 GHz and the black lines are the 9 dB and -7 dB limits.

## Model

model/ndpa.py holds the hand calculation and the model in one set of equations: the lines as ABCD sections with the Q 15 inductor, each cell as a two-port admittance (input, transfer, reverse and output) at its taps, the 80 fF pad, and a memoryless compression curve. The model bench (benches/driver_model.py, a command bench) takes every parameter from block simulations at the corner being judged: each line element alone at 10 GHz, the four cells' admittances on the extracted core at the calibrated bias (trim search as the controller makes it, then .sp from 1 MHz to 100 GHz), and a 10 GHz drive sweep of cell 4 into its 600 ohm share of the taper. It also simulates the whole driver's S21 at 10 GHz and compares. In the run above, the model's S21 at 10 GHz is within 0.023 to 0.031 dB of the transistors', its lowest S21 from 2 to 18 GHz is 10.73 to 12.57 dB (transistors 10.71 to 12.52 dB), its group-delay variation 4.3 to 12.7 ps (transistors 4.2 to 12.6 ps), and its output P1dB 8.11 to 9.20 dBm, 0.35 to 0.61 dB above the transistors', because the one-cell curve sees a resistive load and no line. The model bench trims with the driver in hold, as the other RF benches do.

`make eye` drives one period of PRBS15 (and PRBS7) at 25 and 32 Gb/s through the model at the four corners, with 10 ps edges and the drive of a tone at the model's input P1dB, and writes an eye plot into each run folder. The datasheet gives its figures from the run on commit 8e1a68d, every block extracted. The PRBS15 eyes are nearly closed by baseline wander (164 to 307 mV high, 0.8 to 5.0 ps wide), because the on-chip DC blocks, choke and series caps put the driver's low-frequency corners near 0.1 GHz. PRBS7 eyes are open (1.23 to 1.42 V high, 27.8 to 36.1 ps wide), and the group-delay ripple adds at most 0.66 ps of jitter there. A system that must pass long runs needs its DC block and choke off chip.

## Layout

![The drawn core](doc/ndpa_core.png)

Every transistor of the driver is drawn, each block by a short KLayout script in layout/ that reads every size from its circuit file and places the kit's npn13G2 cell and the SG13_dev PCells. The scripts share layout/drawing.py (the core's pair column and strap, via stacks, MOS rows and a routing channel). Only the lines, dumps, DC blocks, choke and inductor models stay schematic. Each script prints its size and the static drop that matters to its matching, computed from the drawn widths at the process specification's maximum sheet resistances, and the area is signoff's figure for the drawn cell (CELL.area_um2 in the clean-clone run of commit 1a715f4):

| Block | Script | Size (um) | Area (um2) | Drop that matters to matching |
|---|---|---|---|---|
| ndpa_core | layout/ndpa_core.py | 267.8 by 98.2 | 26,312 | worst half's ground drop 0.637 mV |
| replica | layout/replica.py | 274.2 by 69.0 | 18,916 | worst half's ground drop 0.128 mV, 0.099% of its current |
| bias | layout/bias.py | 122.5 by 252.8 | 30,972 | 0.208 mV between the diode's units at their emitter feet |
| dac | layout/dac.py | 377.1 by 231.2 | 87,725 | legs' mean ground drops within 0.036 mV |
| comparator | layout/comparator.py | 713.4 by 199.2 | 142,074 | sense error +0.065% of the target through the Kelvin taps |
| hold_shifter | layout/hold_shifter.py | 32.4 by 157.6 | 5,100 | none at rest (leakage only) |

ndpa_core has its cells in line order, every pair a column of two mirrored halves under their common-base device, cell 1 folded into two rows of six pairs facing c1, base pins on the bottom edge and collector pins on the top edge, and ground strapped on Metal1 to Metal4. The replica is one row of the same pair column (18 pairs and a tied-off dummy pair at each end) with a Metal1 to Metal4 ground plate over its emitter resistors. The DAC interleaves its binary legs and fixed leg about a common centroid, each sink unit beside its own switch finger. The comparator draws its input pair common-centroid in one line and its ten sense pieces about the reference, each head with its own equal Kelvin tap. The bias block has its diode and dummy HBTs in the core's orientation, and the shifter is one device a row beside its routing channel. The plots of every block are in doc/ (`make datasheet` draws them after `make layout`).

## Sign-off

The project needs `signoff`, the sign-off command installed on the chip machines. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. There are seven configurations, and `make test` runs them side by side:

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/ndpa_core.toml | analog | DRC, LVS and extraction of the drawn core, cell 1's transconductance at 18 GHz at the four corners, the core's layout fault |
| signoff/replica.toml | analog | DRC, LVS and extraction of the replica, its current at the reset code (replica_current) |
| signoff/bias.toml | analog | DRC, LVS and extraction of the bias block, V_CAS against 0.85 vcc_pa (vcas_divider) |
| signoff/dac.toml | analog | DRC, LVS and extraction of the DAC, its largest step error over the code sweep (dac_step_error), the DAC's layout fault |
| signoff/comparator.toml | analog | DRC, LVS and extraction of the comparator, its decision point (decision_point) |
| signoff/hold_shifter.toml | analog | DRC, LVS and extraction of the level shifter, its slowest switching at the corner's vddd |
| signoff/beitaperdriver.toml | models | every locked row and the project's rows on the whole driver, with every drawn block from its extraction, fixed-seed mismatch where a row asks for it, and the circuit and logic faults |

The driver's configuration takes the bias and calibration blocks from Magic's extraction with each transistor's fingers merged into one device (layout/merge_fingers.py, run by `make merged`), which keeps every capacitor and net, because the DAC alone extracts as 600 PSP instances against the 23 of its circuit and the driver's transients ran several times slower. signoff matches each merged netlist against its circuit with netgen before it simulates it, and requires it to hold at least half of Magic's capacitance.

Each includes its locked limits file (the specification's corners and rows, kept unchanged). The faults are patches under tests/faults:

| Fault | Caught by |
|---|---|
| cell 1's series cap drawn a decade small, with the layout rebuilt from the patched schematic | hand_calculation |
| a missing via in cell 1's base riser | LVS of ndpa_core |
| the 32 units of the DAC's bit 5 strapped to the fixed leg's source track | LVS of the DAC |
| the base line's dump rppd drawn ten times too long (about 500 ohm) | the model's S21 at tt (model_gain_typical) |
| the controller taking cmp with the wrong sign | the controller's testbench (logic_bench) |
| the dummy's sink mirroring the replica's 18 pairs instead of its 36 halves | the change of the cells' current into hold at tt (hold_balance_typical) |

The two faults of the model and the hold block are judged by rows at the typical corner, on the nominal circuit, because signoff runs a fault's row at every corner and sample it names with two cores, and the hold fault's 40 runs alone took longer than the rest of the CI's fault check.

## Use

On a fresh machine of the chip kind, from the project's root:

```
python3 -m pip install -r requirements.txt   # numpy, scikit-rf, pytest, matplotlib
make typical          # the main job: the typical benches (S-parameters, compression, calibration) and their tables
make test             # the tests: pytest, then signoff run on every configuration in signoff/
```

`bash .ci/run` does the same from nothing: it installs the apt and pip packages, builds the controller's cosimulation image and the layout, runs `make test` and prints signoff/pending. ngspice, Icarus Verilog, KLayout (with its Python module in /opt/eda/bin/python3, PYTHON_EXE), Magic, Netgen and signoff come with the chip machine's image and are checked, not installed.

`make test` is the test command. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws every block into build/layout/ and prints each one's size and drop |
| `make merged` | extracts the bias and calibration blocks through their own configurations and writes them with merged fingers into build/merged/ (`make build` runs it after `make layout`) |
| `make review` | the design-review benches through `signoff sim` (code sweep, V_CAS load, power, settling, comparator, one cell, line taps, vcas rail, 300-sample mismatch), results in build/review/ (doc/review_runs.md) |
| `make crossed` | each block's shortest bench at the crossed corners of benches/crossed.toml (doc/design_review.rst) |
| `make eye` | the model's PRBS eye records at the four corners, results and eye plots in build/eye/ |
| `make datasheet` | redraws the datasheet's plots in doc/ from build/signoff/beitaperdriver (the last `make test`) and build/eye |
| `make touchstone` | one .s2p a corner of the sparam bench, build/touchstone/beitaperdriver_CORNER.s2p; a failed run stops it |
| `make recalibrate` | the controller and transistors at tt: calibration, hold, rst_n low for 1 us in hold, and a second search (doc/review_runs.md) |
| `make logic`, `make flow` | the controller's testbench and reset test, and its stock OpenROAD flow, outside signoff |

The supplies vcc, vcc_pa and vddd must ramp together, as the powerup bench has them, and vddd must not come up before vcc. With vddd up first the thin-oxide row fails, because a comparator PMOS on vddd goes over 1.65 V while vcc ramps. The power-up reset must be held for 1 us after the supplies are up, because the bias chain is still drifting by several percent 100 ns after them.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level beitaperdriver.spice that wires them |
| layout/ | one KLayout script a drawn block, drawing.py that they share, and merge_fingers.py |
| rtl/ | bias_cal.sv, its d_cosim wrapper and the make fragment that builds it for Icarus |
| flow/ | the OpenROAD flow's configuration, constraints and run script for bias_cal |
| benches/ | the sign-off decks (sparam, compression, calibrate, hold, mismatch, comparator, powerup, core) and the recalibration deck, their Python posts, the model bench and its decks (model/), the controller's testbenches (logic/), the crossed corners, and review/ for the design-review benches |
| measure/ | S-parameters, group delay, Rollett K, compression, eye and device tables, with tests in tests/ |
| model/ | ndpa.py, the hand calculation and the model of the tapered lines and cells |
| signoff/ | the configurations, the locked limits and the pending list |
| runs/attempts/ | the recorded attempts on rows that stay unmet |
| doc/ | datasheet, design review, design notes, review runs, plots and their scripts |

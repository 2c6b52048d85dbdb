# replica_tracking, attempt 2: 90 ohm emitter resistors, 18 replica units

## Change

Every unit's emitter rppd went from 70 ohm (w 10 um, l 2.45 um) to 90 ohm (l 3.19 um) in the cells, the replica and the bias diode. The peaking cap_cmim went from 8.78 um to 7.78 um square (117 fF to 92 fF), which keeps RE C at 8.3 ps. The replica grew from 16 to 18 units with a 60 kohm / 18 feed, the comparator's sense rppd followed the replica's target of 22 mA (110 to 1 against the 200 uA reference), and the mismatch bench normalises by 18 / 18 and sums the cells at their common-base collectors.

The runs were made in a copy of the tree at commit d8cc4fd with these values. The copy's mismatch bench also printed every npn13G2's drawn area and collector current, which the figures below use for the sensitivities.

## Runs

| Run | Corner | Samples | Figure |
|---|---|---|---|
| `signoff sim signoff/beitaperdriver.toml mismatch --corner tt,ff_cold --samples 100 -j 2` | tt | 100 | sigma 0.907 % |
| same | ff_cold | 100 | sigma 0.878 % |
| `signoff sim signoff/beitaperdriver.toml mismatch --corner tt --samples 300 -j 2` | tt | 300 | sigma 1.048 % |
| `signoff sim signoff/beitaperdriver.toml sparam --corner ss_hot,tt -j 2` | ss_hot | | S21 lowest 10.46 dB |
| same | tt | | S21 lowest 11.56 dB |

Every figure is from the schematic core.

## Why it fell short

The ratio's sigma is almost all npn13G2 area draw. A least-squares fit of ln(ratio) on the mean ln(area) of the cells' and the replica's common-emitter devices over the 300 samples at tt gave a slope of 0.310 for the cells and 0.312 for the replica (0.337 with 70 ohm, 100 samples). The area draw has a sigma of 10 %, so the cells' own 18 units give 0.310 x 10 % / sqrt(18) = 0.73 % whatever the replica is, the replica's 18 give 0.74 %, and the rppd draws and the rest 0.13 %. Together that is 1.05 %, which the 300 samples confirm. The first 100 samples read 0.91 % only because their cell and replica mean areas happen to be correlated (+0.2).

The slope falls slowly with RE because the base feed hardly degenerates an area error. A larger unit runs further from high injection, so its beta rises with its area and its base current barely moves. One unit with 90 ohm, its area stepped by 1 % at a fixed base voltage, gave d ln Ib / d ln area of 0.10 at tt and 0.03 at ff_cold. The feed's drop then does not change, and only RE and the device's own resistance (about 47 ohm at tt) divide the error.

The gain also fell below the 10.5 dB kept for the extracted core: 10.46 dB at ss_hot.

# replica_tracking, attempt 3: 110 ohm emitter resistors, 19 replica units

## Change

This attempt went past the gain and power limits on purpose, to see whether RE and the replica's size can reach 0.95 % at all. Every unit's emitter rppd went to 110 ohm (w 10 um, l 3.96 um) in the cells, the replica and the bias diode, with a 7.03 um square peaking cap_cmim (75 fF, RE C still 8.3 ps). The replica grew to 19 units with a 60 kohm / 19 feed, and the comparator's sense rppd and the mismatch bench's normalisation followed it.

The runs were made in a copy of the tree at commit d8cc4fd with these values, and the copy's mismatch bench also printed every npn13G2's drawn area and collector current.

## Runs

| Run | Corner | Samples | Figure |
|---|---|---|---|
| `signoff sim signoff/beitaperdriver.toml mismatch --corner tt --samples 300 -j 2` | tt | 300 | sigma 0.975 % |
| `signoff sim signoff/beitaperdriver.toml sparam --corner tt,ss_hot,ss_cold,ff_cold -j 2` | ss_hot | | S21 lowest 9.50 dB |
| same | ss_cold | | S21 lowest 9.90 dB |
| same | tt | | S21 lowest 10.50 dB |
| same | ff_cold | | S21 lowest 11.05 dB |
| `signoff sim signoff/beitaperdriver.toml calibrate --corner tt --samples 0 -j 2` | tt | nominal | power 123.95 mW |

Every figure is from the schematic core.

## Why it fell short

Even here the 300 samples at tt give 0.975 %. The fitted slope of ln(ratio) on the mean ln(area) is 0.290 for the cells and 0.292 for the replica, so the cells' 18 units alone give 0.68 %, the replica's 19 give 0.67 %, and the rppd draws 0.13 %. S21 at ss_hot is 1 dB under the 10.5 dB kept for the extracted core, and the power at tt leaves 1 mW to the limit.

Reaching 0.95 % with RE and the replica alone needs either about 30 replica units at 85 ohm (about 158 mW at tt) or RE near 120 ohm with 18 units (S21 near 9 dB at ss_hot by the trend of these attempts), and neither fits the gain and power limits. The slope is set by the unit itself. One unit at a fixed base voltage, its area stepped by 1 %, shows that a unit of Nx = 2 (its area still drawn with the same 10 %) has about 0.7 of the Nx = 1 unit's area sensitivity at the same transconductance, at tt, ss_hot and ff_cold.

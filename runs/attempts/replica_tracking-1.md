# replica_tracking, attempt 1: 85 ohm emitter resistors, 18 replica units

## Change

Every unit's emitter rppd went from 70 ohm (w 10 um, l 2.45 um) to 85 ohm (l 3.00 um) in the cells, the replica and the bias diode. The peaking cap_cmim went from 8.78 um to 8.00 um square (117 fF to 97 fF), which keeps RE C at 8.3 ps. The replica grew from 16 to 18 units, which leaves 4 mW of the 125 mW at tt (a 19th unit would leave 1 mW for about 0.01 % less sigma), with a 60 kohm / 18 feed (ten pieces of 2 um by 2.305 um). The comparator's ten sense rppd went from 58.77 um to 66.12 um wide (11.36 ohm, 110 to 1 against the 200 uA reference, for the replica's target of 22 mA). The mismatch bench normalises by 18 / 18, and it now sums the cells at their common-base collectors, because the choke's branch current broke KCL by up to 2.6 mA in some samples after gmin stepping. This change is kept in the tree.

## Runs

The ndpa_core schematic is simulated (`--schematic`), because the configuration also names a drawn layout for it.

| Run | Corner | Samples | Sigma |
|---|---|---|---|
| `signoff sim signoff/beitaperdriver.toml mismatch --schematic --corner tt,ss_hot,ss_cold,ff_cold --samples 100 -j 2 --out build/signoff/match_m100` | tt | 100 | 0.961 % |
| same | ss_hot | 100 | 0.924 % |
| same | ss_cold | 100 | 0.953 % |
| same | ff_cold | 100 | 0.938 % |
| `signoff sim signoff/beitaperdriver.toml mismatch --schematic --corner tt --samples 300 -j 2 --out build/signoff/match_m300_tt` | tt | 300 | 1.050 % |
| `signoff sim signoff/beitaperdriver.toml mismatch --schematic --corner ff_cold --samples 300 -j 2 --out build/signoff/match_m300_ff` | ff_cold | 300 | 1.028 % |

For comparison, the design at commit d8cc4fd (70 ohm, 16 units) with the same bench fix gave 1.009, 0.954, 0.996 and 1.009 % at 100 samples and 1.145 % at 300 samples at tt. The same change made in a copy of that commit, whose devices draw other numbers because the lines have changed since, gave 0.889 to 0.923 % at 100 samples and 1.066 % at 300 samples at tt.

## Why it fell short

The ratio's sigma is almost all npn13G2 area draw. Over the 300 samples at tt of the copy, a least-squares fit of ln(ratio) on the mean ln(area) of the cells' and the replica's common-emitter devices gave a slope of 0.315 for the cells and 0.318 for the replica (0.337 with 70 ohm). With the kit's 10 % area sigma the cells' own 18 units give 0.74 %, the replica's 18 give 0.75 %, and the rppd draws and the rest 0.14 %, so the expected sigma is 1.06 %. A sigma over 100 samples scatters by about 7 % of itself (0.91 to 1.21 % at two standard deviations), which is why the first 100 samples looked better.

RE dilutes the area error only against the device's own resistance (about 47 ohm at tt), and the base feed adds little, because a larger unit's beta rises with its area and its base current barely moves. S21 at ss_hot is 10.72 dB on the schematic core with the lines of commit d8cc4fd, so RE cannot rise much further.

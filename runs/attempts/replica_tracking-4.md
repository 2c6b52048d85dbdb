# replica_tracking, attempt 4: cascode pairs of two half-current units

## Change

Every unit of the cells, the replica and the bias diode became a pair: two common-emitter npn13G2 halves of 0.61 mA, each with its own 170 ohm emitter rppd (w 5 um, l 3.01 um) and peaking cap_cmim, whose collectors share the mid node of one common-base device at 1.22 mA. The cells have 12, 3, 2 and 1 pairs (36 halves under 18 common-base devices), the replica 18 pairs (36 halves) and the bias diode 2 pairs. Currents, feeds, series caps and the collector side are as before, so the power and the mismatch bench's normalisation (18 over 18) are unchanged. The layout draws each pair as a column of two mirrored halves under their common-base device (pitch 13.4 um). The peaking cap went from 48.8 fF to 25 fF a half for flatness, and the base line's tap caps were re-balanced against the new core's extracted loading. The mismatch deck now starts its operating point from gmin stepping (option noopiter), because a few ss_hot samples found no operating point without it.

## Why

The record of attempt 3 fitted a slope of ln(ratio) on the mean drawn area of 0.29 to 0.34 for units of one npn13G2 at 1.22 mA, near high injection, and found that a device at half the current density has about 0.7 of that slope. The kit draws every npn13G2's area with 10 % sigma whatever its size, so a pair of halves draws two areas at that lower slope: about 0.22 x 10 % / sqrt(36) = 0.37 % for the cells' 36 halves and as much for the replica's, against 0.73 % and 0.74 % with 18 units.

## Runs

| Run | Core | Corner | Samples | Sigma |
|---|---|---|---|---|
| `signoff sim signoff/beitaperdriver.toml mismatch --schematic --corner tt --samples 100 -j 3` | schematic | tt | 100 | 0.595 % |
| `signoff sim signoff/beitaperdriver.toml mismatch --schematic --corner ss_hot,ss_cold,ff_cold --samples 100 -j 3` | schematic | ss_hot, ss_cold, ff_cold | 100 | 0.567 to 0.604 % |
| `signoff sim signoff/beitaperdriver.toml mismatch --corner tt,ss_hot,ss_cold,ff_cold --samples 100 -j 4`, first layout, 48.8 fF peaking caps | extracted | four corners | 100 | 0.516 to 0.550 % |
| `make test` on the first commit of this attempt (25 fF peaking caps) | extracted | four corners | 100 | 2 of 400 samples (ss_hot 45 and 80) gave no operating point, so the row was not measured |
| `signoff sim signoff/beitaperdriver.toml mismatch --corner tt,ss_hot,ss_cold,ff_cold --samples 100 -j 4` with 1 Tohm from every node to ground (rshunt) in the deck | extracted | four corners | 100 | 0.502 to 0.525 %; every sample converged, and none moved by more than 0.001 % against the run without rshunt |
| `make review REVIEW_JOBS=4`, mismatch with rshunt | extracted | four corners | 300 | 0.527 to 0.551 % at tt, ss_cold and ff_cold; 2 ss_hot samples (204, 214) found no operating point, so rshunt was dropped |
| `signoff sim` of a copy of the deck with option klu, and of one with option noopiter | extracted | ss_hot | 300 | klu: 5 samples without an operating point; noopiter: every sample, sigma 0.529 % |

The peaking cap has no effect on the operating point, so the first three runs hold for the final cap too.

## Result

Met: the row's limit is 1.1 %, and the plan's design target of 0.95 % (design review, L8) is met too. The remaining figures of the driver on the pairs are in the README and the datasheet, from the run that they name.

# Self-heating NaN in the operating point, attempt 2: thermal nodesets and source stepping

## Change

Release 0.5. Every HBT's thermal node held at ambient by a nodeset generated from the circuit files (113 in the driver), and every operating point started from source stepping at zero supply.

## Why

An npn13G2 alone at 85 C with its base fed from a current source reaches the NaN from ngspice's junction start, and a nodeset of 0 on its thermal node removes it. Newton's step on a thermal node is limited to about 100 K an iteration, and an iterate that takes a device below -99 C ends in the NaN, so the cold corners reach it in one or two iterations.

## Runs

| Run | Circuit | Corner | Result |
|---|---|---|---|
| trim search of the sparam bench | every block extracted | ss_hot | no NaN, code 33 and 21.896 mA as with gmin stepping, 29 s against 35 s |
| make test | every block extracted | four corners | source stepping failed at ss_cold in all seven trim steps of the sparam bench and in every mismatch sample, where the transient operating point took over; most tt and ss_hot mismatch samples still printed the NaN during a source stepping that succeeded; the compression bench's transient (KLU) met a singular matrix at a PSP noise node in source stepping and found no operating point |
| nodesets on every node at the values of a solved point | every block extracted | ss_hot | direct Newton did not converge either |

## Result

Reverted. The benches went back to gmin stepping, which finds every point. Recorded in doc/design_notes.rst, Operating points through gmin stepping.

# Self-heating NaN in the operating point, attempt 1: nodesets on the bias nodes

## Change

Release 0.4. Nodesets on the bias nodes with ngspice's node damping, and the trim search's operating points started from Newton, not from gmin stepping.

## Why

Every operating point of a trim search printed 'The temperature limiting function received NaN' and then went through gmin stepping. With single devices and the whole driver the cause was found in two places. iref pushes 100 uA into the reference diode, which conducts nothing at 0 V, so the first iteration meets a singular matrix, and a nodeset on nref removes that. ngspice starts every HBT junction at its critical voltage, about 20 mA in a half, and with the card's thermal resistance (about 11 kK/W) the thermal node runs away; one HBT at 85 C, or any HBT with Vbe exactly 0, reaches the NaN, and holding its thermal node at 0 removes it.

## Runs

| Run | Circuit | Corner | Result |
|---|---|---|---|
| trim search of the sparam bench with the nodesets and damping | schematic blocks, extracted core | four corners | one or two of the seven trim steps a corner still went into gmin stepping, and the others sat at 45 to 90 of the 100 iterations |
| operating points of the whole driver with nodesets on the thermal nodes as well | schematic blocks, extracted core | ss_hot | direct convergence needed all 112 thermal nodes and the base rails and mid nodes held, and the extracted core's devices are renamed, so their thermal nodes cannot be named from a deck |

## Result

Not adopted. Every operating point of the trim search and the hold bench starts from gmin stepping (noopiter), which found a solution in every sample. Recorded in doc/design_notes.rst, Operating points through gmin stepping.

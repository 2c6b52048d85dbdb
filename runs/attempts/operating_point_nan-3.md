# Self-heating NaN in the operating point, attempt 3: the transient operating point

## Change

ngspice's transient operating point in place of Newton, gmin and source stepping (`optran 0 0 0 10n 2u 0`), so that the circuit settles from rest and no junction starts at its critical voltage; and the same with a 1 us supply ramp (`optran 0 0 0 10n 4u 1u`).

## Why

The calibrate and power-up benches start from rest with uic and ramp the supplies, and print no NaN and no gmin step. A start-up path of that kind for every operating point would remove the junction start that attempts 1 and 2 traced the NaN to.

## Runs

ngspice on a copy of the mismatch bench's run folder at tt, sample 1, every block extracted, against the same deck with gmin stepping (ratio 100.744 %, 2.6 s, 339 iterations).

| Run | Result |
|---|---|
| optran without a supply ramp | no NaN, but 56 s and 13,807 iterations, and the ratio read 100.757 %, so the circuit had not settled after 2 us |
| optran with a 1 us supply ramp | reached the NaN |

## Result

Not adopted: twenty times slower than gmin stepping for one operating point, and off by 0.013 % where it avoided the NaN. The NaN line stays in the run logs.

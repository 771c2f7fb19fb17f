# Reference buffer

The reference buffer squares the 100 MHz input into clk_ref. It is a CMOS Schmitt trigger (M1 to
M6) followed by three inverters with a taper of three (M7 to M12), so the output has the polarity of
the input. The hysteresis keeps a slow or noisy input edge from producing a double edge, and the
taper gives fast edges into the pfd's ref input and the logic's clock.

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| in | in | 100 MHz, 0 to VDD, from a 50 ohm source with 1 ns edges |
| out | out | clk_ref to the pfd and the logic |

## Results

Schematic. Scratch transient deck with the signoff corner headers and the xschem netlist. The input
is a 0 to VDD pulse with 1 ns edges through 50 ohm. The output is loaded with 55 fF, which stands for
the pfd's ref input and the logic's clock input (30 fF) and the 25 fF wire that the loop netlist
places on clk_ref. Edges are 10 to 90 %, delays from input to output at VDD/2, and power is the
average supply current over four periods times VDD.

| corner | temp (C) | rise (ps) | fall (ps) | delay rise / fall (ps) | duty (%) | power (uW) |
|---|---|---|---|---|---|---|
| tt | 27 | 60 | 53 | 436 / 526 | 50.9 | 47 |
| slow | 125 | 74 | 70 | 512 / 583 | 50.7 | 43 |
| slow | -40 | 71 | 57 | 516 / 660 | 51.4 | 40 |
| fast | -40 | 50 | 40 | 372 / 465 | 50.9 | 53 |
| fast | 125 | 58 | 58 | 390 / 403 | 50.1 | 62 |

Input thresholds from a 1 us ramp up and down, without the 50 ohm source:

| corner | temp (C) | rising (V) | falling (V) | hysteresis (mV) |
|---|---|---|---|---|
| tt | 27 | 1.073 | 0.694 | 379 |
| slow | 125 | 1.026 | 0.717 | 309 |
| slow | -40 | 1.059 | 0.544 | 515 |
| fast | -40 | 1.112 | 0.701 | 411 |
| fast | 125 | 1.124 | 0.842 | 281 |

The delay includes about half of the 1 ns input edge, because the thresholds sit near the middle
of the swing. The loop aligns the divided edge to clk_ref, so the delay only shifts the phase of
the whole loop. The buffer's contribution to jitter has not been estimated.

## Crossings

The buffer has no bench of its own. It runs inside the spur bench (`benches/pfdcp.py`), which was
run at the four crossings of benches/crossings.toml: ss at -40 C with the passives high and 1.71 V,
ff at 125 C with the passives low and 1.71 V, ss at 125 C with the passives low and 1.71 V, and ff at
-40 C with the passives high and 1.89 V. At each crossing clk_ref clocked the pfd through the first
pass and the lock run, and the spur and power rows held (figures in the pfd note). Its edges and
delays were not measured at the crossings.

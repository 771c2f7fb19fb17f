# Lock window model counted the reset pulse as phase error

The first cold start on the model never locked. The loop settled in frequency, the divided edges
sat within 0.7 ns of the reference, and yet inwin read outside in most cycles, with widths of 0.6 to
1.2 ns where the pulses differed by a few tens of picoseconds.

The model integrated up XOR dn from a continuous assignment and an always block on its changes. At
the end of each pulse up and dn fall in the same time step, one after the other. The XOR went high
and low again before the always block ran, so the block saw only the final low level and added the
time since the last rising change, which was the whole 0.6 ns that both pulses were high.

Fix: the block now runs on up and dn themselves, adds the state in force since the previous change,
then takes the new state. Two changes in one time step add nothing, in whichever order they come.
The same cold start then locked 16.5 us after reset release.

Run: `python3 benches/modelrun.py cases --case cold_start` on a hand-made parameter file, model.

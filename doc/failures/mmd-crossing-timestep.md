# mmd bench stopped with a time step too small at the crossing slow_passives_low

At the crossing slow_passives_low (ss, 1.71 V, 125 C, passives low) ngspice stopped the mmd
bench's main run at 239.5 ns with "timestep too small", naming the branch of the behavioural
source of p3, which drives the modulus bit through a kit buffer. The run was near its end, and
ngspice returned an error, so the bench stopped with no figures. The three locked corners and the
other three crossings ran to the end with the same schedule.

Cause not found yet. The earlier stalls of this bench (see the note on the bench time step) came
from PWL corners that fell on divider edges, and the tanh-edged sources that replaced them have no
corners.

Not fixed. The divider rows have no result at that crossing.

Run: `signoff sim benches/crossings.toml mmd --corner slow_cold,fast_hot_low,slow_passives_low,fast_passives_high --samples 0 -j 1`.

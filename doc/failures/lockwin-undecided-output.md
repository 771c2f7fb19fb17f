# Lock window output undecided at the threshold at ss and 1.71 V

At the crossings slow_cold (ss, 1.71 V, -40 C, passives high) and slow_passives_low (ss, 1.71 V,
125 C, passives low) the lockwin bench stopped with inwin between 30 and 70 % of the supply at the
logic's sampling edge. At slow_passives_low the errors of +1.08 and -1.08 ns pulled inwin down to
1.09 and 0.86 V for part of their cycles, and the cycle with +1.10 ns left 1.15 V at the sampling
edge. inwin read 0 from the next cycle on. At slow_cold the same happened at -1.18 ns (0.75 V at
1.03 us). The three locked corners and the two ff crossings resolved every cycle.

Cause, as far as it was looked into: an error at the threshold leaves the comparator near its trip
point when the latch opens, and at ss and 1.71 V the latch and its long-gate keeper do not
regenerate to a rail within the cycle. The step limit is not the cause: slow_passives_low failed
the same way at 10 ps.

Not fixed yet. At the threshold either decision is acceptable, but the lock detector samples inwin
with one flop, so a level between the rails reaches a flop input. The bench gives the window only
from decided samples, so it has no result at these crossings.

Run: `signoff sim benches/crossings.toml lockwin --corner slow_cold,fast_hot_low,slow_passives_low,fast_passives_high --samples 0 -j 1`,
and the bench with a 10 ps step limit on the slow_passives_low header and netlist.

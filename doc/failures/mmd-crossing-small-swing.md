# No divided edge at 0.16 V at ff, 1.71 V and 125 C

At the crossing fast_hot_low (ff, 1.71 V, 125 C, passives low) the mmd bench's small-swing probe,
a tank of 0.16 V peak a side at 3.0 GHz from reset release, gave 34 input edges and no out edge:
out stayed between -1 and 8 mV to the end of the probe at 11.7 ns, with rstn released at 2 ns. The
main run at 0.6 V counted every cycle right at 2.5 and 3.0 GHz, and restarted after 22.67 cycles.

A scratch rerun of the probe deck to 30 ns gave the first out edge at 18.3 ns, 49 input periods
after the release against about 23 at the other corners, and no second edge by 30 ns, where ratio
21 would have given one 7 ns later. The divider therefore does not run right at 0.16 V there. The
cause inside the divider (first cell, converter or TSPC cells) has not been looked into.

Not fixed. The small-swing row has no result at that crossing.

Run: `signoff sim benches/crossings.toml mmd --corner slow_cold,fast_hot_low,slow_passives_low,fast_passives_high --samples 0 -j 1`,
and the probe deck of that run with its stop time moved to 30 ns.

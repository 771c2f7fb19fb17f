# No divided edge at 0.16 V at ff, 1.71 V and 125 C

At the crossing fast_hot_low (ff, 1.71 V, 125 C, passives low) the mmd bench's small-swing probe,
a tank of 0.16 V peak a side at 3.0 GHz from reset release, gave 34 input edges and no out edge:
out stayed between -1 and 8 mV to the end of the probe at 11.7 ns, with rstn released at 2 ns. The
main run at 0.6 V counted every cycle right at 2.5 and 3.0 GHz, and restarted after 22.67 cycles.

Cause not found yet. The probe lasts 29 input periods after the release, and the restart takes
about 23 at 2.5 GHz, so either the first cell does not toggle at 0.16 V there or the restart at
3.0 GHz with the small swing takes longer than the probe.

Not fixed. The small-swing row has no result at that crossing.

Run: `signoff sim benches/crossings.toml mmd --corner slow_cold,fast_hot_low,slow_passives_low,fast_passives_high --samples 0 -j 1`.

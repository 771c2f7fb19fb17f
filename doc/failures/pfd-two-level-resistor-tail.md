# Resistor tails starve the two-level gates

In the latches and the AND gate the clock (or lower) pair is driven from the follower level, about
1.0 V high, so its common source sits near 0.3 V. A resistor tail there carried 15 uA instead of 25 uA
and moved ±30 % with the pair's threshold. The output swing fell to 0.25 V, the slave did not hold a
full level, and the flip-flop outputs sat at -0.14 V differential between pulses.

Fix: the two-level gates (four latches and the AND) take a 25 uA mirror tail from ib. The single-level
gates (input buffers, reset delay buffers, reset injection), whose common source sits near 0.9 V, keep
their resistor tails.

Run: scratch transient of pfd and cp at tt with the pump output held at 0.9 V.

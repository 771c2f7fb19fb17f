# Regulator oscillates through its compensation loop

The first regulator put its compensation capacitor (0.5 pF) from vreg to the diode side of the first
stage's load mirror, with nothing else on n1, and a 45 pF output capacitor. A loop gain broken at the
divider showed 105 degrees of margin, but in transient the output grew into a 50 MHz oscillation of
almost 1 V within 200 ns, and in the first ldo bench run (tt) the output swung by 20 mV at 5 MHz
and the rejection read 27 dB.

Cause: the capacitor and the second stage form an inner loop that the break at the divider leaves
closed. Its gain is G2 (C2 / C3) times the impedance of n1, which crossed over at 350 to 600 MHz,
far beyond the poles at o1 (the mirror diode behind C2) and at the pass gate.

Fix: the loop gain is now taken at the gate of M15, which every loop passes through. C4 (0.7 pF)
on n1 brings the inner crossover down, M12 and M13 add 40 uA to the load mirror to raise the pole at
o1, C2 is 0.35 pF and C3 99 pF. The phase margin is 43 to 53 degrees over the corners, and a load
step settles with a single overshoot.

Runs: transient with a 0.5 mA load step and AC loop gain, scratch decks with the schematic netlist,
tt, slow and fast. Bench ldo at tt with the first schematic.

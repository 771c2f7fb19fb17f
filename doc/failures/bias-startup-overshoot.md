# Bias start-up overshoot and relaxation

The first start-up circuit pulled the mirror gate down with a short NMOS (W 0.42, L 1) and released it
when vmid passed an NMOS threshold. vmid lags the core through 90 kOhm, so the gate was pulled far past
its operating point. At tt the outputs peaked at five times their final value and the amplifier, with
its 2.5 uA tail slewing 5 pF of mirror gates, took 1.3 us to settle to 1 %. At slow it took 1.8 us.

Once the amplifier drove the mirror through M15 (see the note on supply rejection), the same
start-up, which still pulled on pg, relaxed in a loop with a 0.7 us period. Each kick raised vref,
released the start-up and let the currents fall again, because g2 had not yet reached the Vgs of
M15.

Fix: the start-up now charges g2 (M24) and is released by an LVT sense on vref (M20), which follows
the core through 137 kOhm and a small load. The latest 1 % settling is 0.95 us (slow, -40 C).

Run: transient of the en step, schematic netlist, tt, slow and fast at both ends of temperature.

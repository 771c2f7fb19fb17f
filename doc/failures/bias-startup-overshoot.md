# Bias start-up overshoot

The first start-up circuit pulled the mirror gate down with a short NMOS (W 0.42, L 1) and released it
when vmid passed an NMOS threshold. vmid lags the core through 90 kOhm, so the gate was pulled far past
its operating point. At tt the outputs peaked at five times their final value and the amplifier, with
its 2.5 uA tail slewing 5 pF of mirror gates, took 1.3 us to settle to 1 %. At slow it took 1.8 us.

Fix: the gate capacitance was cut by a smaller mirror unit (W 2, L 1 instead of W 4, L 2), the
pull-down was lengthened to L 4, and the release now senses vref with an LVT NMOS, which follows the
core through 130 kOhm and a small load. The latest 1 % settling is now 0.72 us (slow, -40 C).

Run: transient of the en step, schematic netlist, tt, slow and fast at both ends of temperature.

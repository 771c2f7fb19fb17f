# PMOS clamp did not hold the tank peak

To keep the tank peak under 1.8 V at ff and -40 C while keeping the tail current for ss and 125 C,
we tried a pfet_01v8_lvt diode (W 4, L 0.35, gate and drain on VREG, body on VDD) from each tank node,
meant to conduct once a node rose a threshold above VREG. With a 2.7 mA tail, band 0 at vtune 1.4 V
still peaked at 1.859 V against 1.854 V without the clamp. The clamp would have to sink milliamperes
at the crest, which needs a device whose capacitance and loss the tank cannot carry.

Fix: no clamp. The tail went down to 36 times ib (1.8 mA at tt) and the pair up to W 80, and the
worst peak became 1.74 to 1.77 V at ff and -40 C.

Runs: scratch transients at ff, 1.89 V, -40 C, bands 0 and 15, vtune 0.4 and 1.4 V, ib 60.4 uA, with
the clamp at W 4 and at W 0.42.

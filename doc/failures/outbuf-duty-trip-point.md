# Output duty followed the inverters' trip point

The first outbuf fed one CML output through a MIM capacitor into an inverter biased by a resistor
from its own output, then through a chain into the load. A self-biased inverter with a full-swing
output holds its input at the mean of its output, so its output duty settles at about its trip
point over VDD, and each later stage with another P to N ratio moved the duty again. The duty read
39 % at tt, and 47 to 56 % once the chain was balanced by hand, moving a point or more for a
change of 2 um in one PMOS.

A shorted replica inverter that biased the AC-coupled inputs at the trip point fixed the mean, but
the single-ended CML output is not symmetric about its mean (54.6 % at slow with 0.3 V of tank
swing), and at slow with 0.3 V the duty read 56 to 60 %.

Fix: both CML phases drive identical chains of two AC-coupled inverters biased at the replica's
trip point, every stage has the same 3.8 to 1 ratio, and weak cross-coupled inverters tie the two
second-stage outputs together. Each output edge then lands midway between a rising and a falling
edge of the two phases, so the rise and fall skews of the front end cancel. The predriver and its
dummy on the other phase load both sides alike. The duty then read 47.5 to 49.8 % over the three
corners, 2.46 and 2.58 GHz, and 0.3 to 0.9 V of tank swing.

Run: outbuf bench at tt, slow and fast, with the tank swing set to 0.3, 0.6 and 0.9 V, and a
scratch rerun of its decks that writes the duty of each stage.

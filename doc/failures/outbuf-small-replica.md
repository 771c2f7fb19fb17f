# Trip-point replica made too narrow

To save its static current, the replica inverter that biases the AC-coupled inputs was cut to a
quarter of the first inverter (2.85 / 0.75 um against 11.4 / 3 um, and 1.9 / 0.5 um in a second
try). The narrow NMOS has a higher threshold than the first inverter's, so the replica's trip point
sat above the first inverter's, the inputs were biased off centre, and the duty read 38 to 49 % at
tt with 0.3 V of tank swing. At slow, out stopped toggling.

Fix: the replica stays at half the first inverter's width (5.7 / 1.5 um). Power was brought under
5.4 mW at fast instead by a smaller second stage (19 / 5 um) and driver (38 / 13 um).

Run: scratch transients of the buffer alone with a 20 uA source for ib, tt, slow and fast,
2.46 and 2.58 GHz, 0.3, 0.6 and 0.9 V.

# Bias draws current while disabled

With en low, M3 pulls the mirror gate pg to VDD, but the amplifier output device then conducts
backwards from pg into the tail, and the other input device passes that current into the load diode because its gate
(node b) sits at 0 V. The block drew 37 uA at tt while disabled and pg stopped at 1.64 V.

Fix: a switch (now M13) opens the sources of the NMOS load while en is low. The disabled supply current is now
0.13 nA at tt and 2 nA at 125 C.

Run: DC operating point with en at 0 V, schematic netlist, tt, slow and fast at both ends of
temperature.

# VCO amplitude limited by the pair, not the tank

With the 3 nH coil, in band 15 at ss and -40 C the single-ended amplitude stayed near 0.66 V although the tank's own
parallel resistance (400 ohm differential, from an .ac of the tank with the pair off) allowed about
1.1 V at 4.4 mA. The tank trough reached 0.61 V while the tail node averaged 0.43 V and swung from
0.27 to 0.59 V at twice the carrier, so the conducting transistor sat in triode at every trough.

None of these raised the amplitude: a tail capacitor of 2 or 5 pF (0.66 V to 0.62 V), a pair of W 16,
24, 60 or 90 um instead of 40 (smaller pairs lost tail current, larger ones gained under 0.01 V),
switches 2.5 times as wide (0.61 V), and a tail mirror of four times the width (0.66 V to 0.68 V).

Fix: none of these was kept. The pair is voltage limited at this VREG, so the reach that the
amplitude could not give was bought with varactor area (see the note on the varactor centre).

Runs: scratch transients of band 15 at ss, 1.71 V, -40 C with ib at 50 uA, each setting changed alone.

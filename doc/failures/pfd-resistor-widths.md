# PFD rail resistors at widths the kit does not make

The first PFD layout could not draw five of its resistors: RSh (W 2, L 7), RRn1 (W 1, L 55), RRn2
(W 1, L 27), RRp1 (W 1, L 19) and RRp2 (W 1, L 39). The kit's res_high_po comes only in the widths
0.35, 0.69, 1.41, 2.85 and 5.73 um, and Magic's generator refuses any other. The ngspice model
takes any width, so the schematic simulated and no bench saw it.

Fix: the five resistors take kit widths, with lengths chosen so that each has the resistance it had
at tt (an operating-point run of each pair of sizes with the kit models at tt, equal within 0.01 %):

| device | was | now | R at tt |
|---|---|---|---|
| RSh | W 2, L 7 | W 2.85, L 10.49 | 1.31 kOhm |
| RRn1 | W 1, L 55 | W 1.41, L 78.02 | 17.8 kOhm |
| RRn2 | W 1, L 27 | W 1.41, L 38.53 | 8.94 kOhm |
| RRp1 | W 1, L 19 | W 1.41, L 27.25 | 6.41 kOhm |
| RRp2 | W 1, L 39 | W 1.41, L 55.46 | 12.7 kOhm |

The lengths are not simply scaled with the width, because the model's end resistance and width
offset do not scale. The other blocks still use W 1 in places (bias, ldo, lpf, mmd, outbuf, vco);
they must take kit widths the same way before they are drawn.

# Rail resistors with widths that the kit does not have

The first PFD layout could not draw five resistors of the schematic: RSh (W 2, L 7) and the rail
resistors RRn1, RRn2, RRp1 and RRp2 (W 1, L 55, 27, 19 and 39). `signoff extract
signoff/pfdcp.toml pfd` and the lvs check of `signoff run signoff/pfdcp.toml --only drc,lvs,pex -v`
reported 11 res_high_po against 16 and the nets vsh, vhn, vlp, vhn_s and vlp_s unmatched, and
nothing else.

The kit's res_high_po comes only in the widths 0.35, 0.69, 1.41, 2.85 and 5.73 um. Magic has one
generator for each, with its own contact layout, and each has its minimum width equal to its
maximum. Asked for W 1, the 0.35 generator printed "Resistor width must be <= 0.350 um" and drew a
0.35 um resistor instead (a scratch Magic run of the generators). Widths of 1 or 2 um cannot be made
from legal widths in parallel either (0.69 + 0.35 is 4 % over 1 um, 1.41 + 0.69 is 5 % over 2 um),
against the 1 % that LVS allows. The ngspice model takes any width, so the schematic simulated and
no bench saw it.

Fix, in two steps:

- The schematic gives the five resistors kit widths, with lengths chosen so that each keeps the
  resistance it had at tt (an operating-point run of each pair of sizes with the kit models at tt,
  equal within 0.01 %). The lengths are not simply scaled with the width, because the model's end
  resistance and width offset do not scale.
- The layout draws them with the 2.85 and 1.41 generators, straight. RSh stands in the load row
  beside the AND's loads, its lower end on the `vsh` rail. RRp1 and RRp2 stand in a column left of
  the `vlp` capacitors, RRn1 and RRn2 in a column right of the `vhn` capacitors, and both ends of
  each drop to the wiring channel under the P row.

| device | was | now | R at tt |
|---|---|---|---|
| RSh | W 2, L 7 | W 2.85, L 10.49 | 1.31 kOhm |
| RRn1 | W 1, L 55 | W 1.41, L 78.02 | 17.8 kOhm |
| RRn2 | W 1, L 27 | W 1.41, L 38.53 | 8.94 kOhm |
| RRp1 | W 1, L 19 | W 1.41, L 27.25 | 6.41 kOhm |
| RRp2 | W 1, L 39 | W 1.41, L 55.46 | 12.7 kOhm |

With the resistors drawn (commit aa8e0a7), `signoff run signoff/pfdcp.toml --only drc,lvs,pex -v`
reports no DRC violation and an LVS match of 97 devices and 12 ports for pfd.

In this worktree bias, ldo and lpf still have res_high_po of W 1 in their schematics. They must take
kit widths the same way before they are drawn.

# Rail resistors with widths that the kit does not have

Five resistors of the schematic could not be drawn: RSh (W 2, L 7) and the rail resistors RRn1,
RRn2, RRp1 and RRp2 (W 1, L 55, 27, 19 and 39). Magic's generators exist only for the kit's
res_high_po widths, 0.35, 0.69, 1.41, 2.85 and 5.73 um, each with its own contact layout, and every
one of them has its minimum width equal to its maximum. Asked for W 1, the 0.35 generator printed
"Resistor width must be <= 0.350 um" and drew a 0.35 um resistor instead (a scratch Magic run of
the generators outside the project). Widths of 1 or 2 um cannot be made exactly from parallel legal
widths either (0.69 + 0.35 is 4 % over 1 um, 1.41 + 0.69 is 5 % over 2 um), against the 1 % that
LVS allows.

The layout leaves the five resistors out and the schematic is unchanged. `signoff extract
signoff/pfdcp.toml pfd` and the lvs check of `signoff run signoff/pfdcp.toml --only drc,lvs,pex -v`
report 11 res_high_po against 16 and the nets vsh, vhn, vlp, vhn_s and vlp_s unmatched, and nothing
else.

Sizes with the same number of squares in a legal width would be W 2.85 L 9.975 for RSh and W 1.41 L
77.55, 38.07, 26.79 and 54.99 for RRn1, RRn2, RRp1 and RRp2. The end resistance and the width
correction of the model differ between widths, so the rails would have to be simulated again at
those sizes.

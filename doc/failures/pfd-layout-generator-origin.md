# Device generators place the cell by its drawn layers

The first extraction of the layout (`signoff extract signoff/pfdcp.toml pfd`) gave 74 nets against
the schematic's 52, with every CML load open at both ends. The met1 drops to the load resistors
missed their contact pads by 0.46 um, and the drops onto the NMOS were 0.125 um off the centre of
their source, drain and gate metal.

magic::gencell puts the lower left corner of the cell's Magic layers at the cursor box, not that of
the GDS cell. Implants are not Magic layers, so an nfet is placed by its diffusion and poly, a
res_high_po by its poly (0.175 um either side of the centre, 2.08 um past the body at the ends),
while a pfet is placed by its n-well, which is the whole cell. The script took the GDS bounding box.

Fix: layout/pfd.tcl places each generator's cell from those corners. The next `signoff extract`
left only the five undrawn resistors unmatched (see the note on the resistor widths).

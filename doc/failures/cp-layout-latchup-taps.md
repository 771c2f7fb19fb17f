# Pump layout: diffusion too far from a tap

The first DRC run of layout/cp.tcl, with a tap ring only around each source array, gave 22 LU.2
errors in Magic's full rules: the middle row of the NMOS array lay more than 15 um from the ring.
Once tap bars ran between the array rows, the follower and vmid buffer rows gave 38 LU.2 and 14 LU.3
errors. Their only tap was a bar above the gate tracks, 16 to 19 um above the lowest diffusion,
because those rows carry 14 to 21 source and drain tracks below the devices and 10 gate tracks
above them.

Fix: a tap bar between the rows of each array, and tap islands between the device groups of the
small rows, each tied to its rail track like a source strip. Magic's full rules and the kit's deck
then report no error.

The same runs also asked for more metal around the vias than the via squares give: 0.03 um more
metal1 in one direction at via1 (via.5a) and 0.045 um more metal2 in one direction at via2
(via2.4a). Every via1 now has a metal1 pad 0.4 um tall and every track runs 0.3 um past its last via.

Run: Magic DRC (`drc style drc(full)`, `drc check`) of the cell built by layout/cp.tcl, then
`signoff run signoff/pfdcp.toml --only drc,lvs,pex -v`.

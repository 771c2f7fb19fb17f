# VCO varactor centred below vmid

The nfet_01v8 varactor has its gate on the tank (1.3 V DC), its source and drain on vtune and its body
on VSS. Its threshold rises with vtune through the body effect, so the small-signal C-V step sits at
vtune = 0.65 to 0.7 V at tt and is nearly flat above 1.2 V. Geometry does not move it: L from 0.15 to
2 um and fingers from 0.5 to 10 um wide all put the step within 0.05 V of the same place.

With a 2.5 nH coil and a 90 um varactor, reach above vmid (0.9 V) in band 15 was 18 MHz at tt and
9 MHz at ss and -40 C, against 36 MHz. Reach below was 55 MHz. Kvco ran from 2 to 124 MHz/V across the
pump's range.

Fix: the tank swing averages the C-V curve over about twice the amplitude, so we raised the coil to
3 nH for more swing from the same 4.5 mA and sized the varactor (W 168, L 0.5) until the worst band and
corner reached 36 MHz above vmid. The cost is Kvco, now 180 to 260 MHz/V at vmid. A body tied to vtune
moved the step to 0.85 V but made the curve turn back up above 1.2 V, so it was not used. Moving vmid
to about 0.8 V would balance the reach and is proposed to the bias design.

Runs: scratch small-signal C-V sweeps and 5-point tuning transients at tt, ss and ff, -40 and 125 C,
with the corner headers. Final figures from `signoff sim` of the vco bench at each corner.

Later fix: the single pair was replaced by three segments, one on vtune and two on res_high_po dividers
of it (0.6 vtune, and 0.6 vtune + 0.4 VREG), so the steps fall near 0.25, 0.65 and 1.1 V. Kvco at
the lock points is now 107 to 218 MHz/V over every corner and temperature, from `signoff sim` of the
vco bench (see the VCO note, Tuning gain attempts).

# Loop preset off the vco bench's curves

The first preset chose the band and vtune from the vco bench's tuning curves alone, and the probe
run took the loop's frequency from the divided period at the reset ratio. At slow with the first
divider the probe read 2.616 GHz in band 1 at vtune 0.93 V, where the curve gives 2.53 GHz. The
retune then put vtune at 0.40 V, the bottom of the pump's range, and in the main run at that point
the first divider gave no output edge at all (`signoff sim` loop bench, slow).

Two things were wrong. A frequency taken from divided periods trusts the divider's count, and the
band was never chosen again once the loop's own frequency was known.

Fix:

- The probe counts the oscillator's own edges (vcodiff crossings) between its divided edges.
- The preset compares the probe's frequency with the curve at the same band and vtune, chooses the
  band again against the curves shifted by that offset, and probes once more when the band changes.
  The loop bench prints the offset (curve_offset_mhz).

With the second divider the offset is -19.1 MHz at slow. The band moved from 1 to 0 and the probe
then read 2.5303 GHz against the 2.53 GHz target (`signoff sim` loop bench, slow, schematic).

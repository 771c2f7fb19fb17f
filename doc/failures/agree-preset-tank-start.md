# Loop preset read the oscillator during a VREG jump

The loop preset left the whole transistor loop 5.5 MHz above its target at tt and 12.2 MHz at slow
when the agree step came (agree bench in `make ci` on a clean clone of 6ca0d92, schematic). The
settle bench corrects its preset for VREG pushing, and the loop preset did not, so the first
suspect was the regulator sitting at 1.32 to 1.34 V against the curves' 1.3 V.

The probe run, however, measures the loop's own oscillator with the loop's own regulator, so the
regulator's level was already in its reading. What was missing was time. The decks started the tank
with an initial condition on lp and ln, 25 mV either side of 1.3 V. That condition is applied
through the coil's DC path in the operating point, and at time zero the coil's current threw VREG
from 1.33 V up to 1.52 V within 10 ns. It took 50 to 80 ns to come back (agree decks of that run,
run again by hand with VREG probed). The probe took its frequency between 25 and 50 ns, while the
oscillator was still rising by 15 to 20 MHz, so it read 5 to 12 MHz low, and the retune overshot by
that much. The same start pushed the low varactor tap 10 to 20 mV off its DC level, and its megohm
divider relaxed it over microseconds, moving the oscillator by -1 to -2.5 MHz/us through every run.

Fix (benches/loopdeck.py):

- The oscillator starts as in its characterisation: a current across the tank and a current into
  each tap, both flowing in the operating point alone, taken from the preset's characterisation
  at the band and vtune (the kick and tap currents that land that point on its swing with its taps
  at their DC level). A hand run at slow with these currents kept VREG within 1.339 to 1.343 V and
  both taps within 2 mV of their DC level from the first nanosecond.
- The probe runs to 90 ns and takes its frequency from 60 ns on. The oscillator still moved by
  2.5 MHz over the first 50 ns (amplitude and VREG), and by under 0.1 MHz after 60 ns.

With the fix the loop bench at tt probed 2.5204 GHz at 0.8425 V and retuned to 0.8971 V. In its
main run the oscillator ran at 2.5303 GHz over the 10 ns before the pump was released, against the
2.53 GHz target (vcodiff edges from 20 to 30 ns, `signoff sim` loop bench, tt, schematic). The
agree bench measures the same over its open cycles at each corner (model note).

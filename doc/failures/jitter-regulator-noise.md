# Regulator noise through pushing misses the jitter row

The first complete jitter budget gave 20.4 ps rms from 10 kHz to 50 MHz at tt against the
specification's 2.5 ps. The regulator alone gave 20.27 ps, and every other source together gave
1.98 ps.

## What was seen

- The regulator's output noise with the oscillator's VREG current as load is 5.3 uV/rtHz at 10 kHz,
  0.66 uV/rtHz at 1 MHz and 0.34 uV/rtHz at 10 MHz, and falls only above its crossover near 30 MHz.
- The oscillator's pushing at vmid is -193 MHz/V, larger than Kvco at the lock point
  (175 MHz/V). Every varactor has its gate on the tank, whose DC level is VREG, and the vhi divider
  also returns to VREG. A volt on VREG therefore moves the varactors about as much as a volt on
  vtune.
- The product is 128 Hz/rtHz of frequency noise at 1 MHz, about -78 dBc/Hz at the output, which
  the loop does not remove above its bandwidth.

## Cause

With vref replaced by an ideal source and the regulator's bias by an ideal 20 uA (a round value, not
the bias block's own), the output noise
at 1 MHz is still 0.59 uV/rtHz (scratch .noise deck, tt, the regulator from the model bench's noise
deck). The regulator's own error amplifier sets the level, doubled by its divider, and the
reference filter (R1, C1) cannot help above 33 kHz. The budget's allocation for the regulator was
0.6 ps, which needs about 20 nV/rtHz at 1 MHz at this pushing.

## Fix

Not made here, because it changes the regulator or the oscillator. The remaining sources allow the
regulator about 1.5 ps, so its noise must fall by about 22 dB across 100 kHz to 10 MHz, or the
pushing by as much. The candidates are:

- a lower-noise error amplifier (a wider input pair at more current, and no gain of two from the
  divider at high frequency, for example a capacitor across R2);
- less pushing, for example the vhi divider returned to a filtered node instead of VREG, though the
  varactors' gates stay on the tank's DC level, which is VREG itself.

## Run

`signoff sim signoff/sikspreadclock.toml model --corner tt -j 1`, model bench with the jitter
budget (benches/jitter.py), schematic netlists with the PFD and pump extracted. jitter_ps = 20.36,
jitter_ldo_ps = 20.27, jitter_ldo_nv_1mhz = 663, jitter_pushing_mhz_per_v = -193.1.

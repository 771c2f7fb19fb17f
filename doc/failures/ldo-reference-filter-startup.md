# The regulator's reference filter was still charging during the search

The regulator's reference filter (R1 490 kOhm, C1 10 pF) is shorted by M3 while en is low, and was
meant to be charged by the time the logic enables the regulator. The bias block's vref was then
4.8 uA into 137 kOhm, so C1 charged with a time constant of 1.37 us, and the logic raised en_reg
only 1 us after en_bias, before the bias itself had settled. From en_reg on, R1 C1 (4.9 us) filtered
the rest, and VREG crept up through the whole band search. At the first count it was 147 mV below its
settled level at tt, 234 mV at slow and 67 mV at fast (startup bench, signoff sim, schematic). With
a supply pushing of -130 to -180 MHz/V the search counted an oscillator 12 to 30 MHz fast, one to
three counts, and could pick a neighbouring band.

The model hid it. Its regulator start-up was taken with the bias already running, so C1 was charged,
and the model then held VREG at its settled level.

Fix:

- The bias block drives vref with 8 I0 into R6 of one eighth the length (17 kOhm), so C1 charges
  with a time constant of 0.17 us and follows vref as the bias settles.
- BIAS_WAIT goes from 100 to 150 clk_ref cycles, because the bias block's own vref settles to
  about 1 mV only 1.1 us after en_bias at tt. The search starts 0.5 us later, and the lock time grows
  by the same amount.
- The model's VREG follows a transistor start-up of the bias and regulator with the logic's waits,
  and the cold start runs at N = 24.8, 25.3 and 25.8.

With the fix VREG stays within 0.81, 0.61 and 0.17 mV of its settled level from the first count on
at tt, slow and fast, and within 3.48 mV at the four crossings, worst at ss, 1.71 V and -40 C
(startup bench, signoff sim, schematic). In scratch start-up decks run in plain ngspice, BIAS_WAIT at
125 cycles left 5.3 mV at tt, too close to the 5 mV row. A shorter VREG_WAIT was not tried, because
the oscillator's varactor taps follow VREG with a time constant of about a microsecond.

Rows: startup_vreg_settled (startup bench) and startup_band (model bench).

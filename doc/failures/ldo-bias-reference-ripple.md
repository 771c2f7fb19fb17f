# Reference ripple limits the regulator

In the first AC runs of the regulator with the bias block, vref itself followed VDD by -11 to -32 dB
at 1 MHz (worst at fast and 125 C and at slow and -40 C). The divider by two doubles whatever
reaches the error amplifier, so the reference alone held the rejection to 5 to 26 dB.

Fix: the bias block now drives its mirrors from a VDD-referenced diode with cascoded references
(see the bias notes), and the regulator filters vref with R1 (490 kOhm) and C1 (10 pF) at 33 kHz.
M3 shorts R1 while en is low, so the filter has settled when the regulator starts. The bias
ripple left at vf is below -60 dB at 1 MHz.

Run: AC on VDD with the regulator and the bias block, scratch deck, schematic netlists, tt, slow and
fast at both ends of temperature.

# Second-cell clock lost its swing at slow and cold

At slow and -40 C (16.4 uA for ib) and 3.0 GHz, every ratio with p0 set counted one too many, and
16 counted right. The clock of the second cell, from the CML-to-CMOS converter, inverter and NAND,
then reached only 0.8 to 1.2 V on some pulses. The converter's PMOS mirror (2 um, on an 80 uA tail)
was too slow at the higher cold threshold for the one-period pulses of the first cell's q, so the
second cell and the modulus to the first cell slipped against the first cell's decisions. At
2.6 GHz the same divider counted right. A wider input pair as well (4 um) made it worse.

Fix: the mirror PMOS are 4 um and the tail is six units of the ib diode (120 uA). Every ratio tried
then counted right at slow and -40 C at 3.0 GHz, and the mmd bench passed at tt, slow and fast.

Run: scratch transients of the divider at slow and -40 C with 16.4 uA, 3.0 GHz, words 21, 16, 31,
23, counted from half a period after the input edges, with three converter variants.

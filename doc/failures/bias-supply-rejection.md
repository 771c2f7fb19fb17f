# Bias supply rejection

In the first bias the amplifier drove the mirror gate pg directly. pg must follow VDD, so the
amplifier output moved one for one with the supply and its input offset moved with it. At fast and
125 C vref changed by 32 % of the VDD ripple at 1 kHz, and at slow and -40 C by 21 % at 1 MHz. In
the regulator that gave 5 dB of rejection at fast and 125 C.

Fix: the amplifier now drives an NMOS (M15) into a diode on pg, so pg is VDD-referenced and the
amplifier output sits at an NMOS Vgs. The amplifier reads taps at 0.7 of the PNP resistors, because
at 125 C the pair was pushed into triode and the loop gain fell to -18 dB. The core and the vref and
vmid mirrors are cascoded. vref now follows VDD by -53 to -92 dB at 1 kHz and -31 to -35 dB at
1 MHz, and the regulator filters what remains at 1 MHz.

Run: AC on VDD and loop gain broken at g2, schematic netlist, tt, slow and fast at both ends of
temperature.

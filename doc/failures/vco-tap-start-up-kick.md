# VCO tap voltages kicked by the start-up

The varactor taps vlo and vhi sit on 2 MOhm dividers with about 3 pF on each, so they settle with a
time constant near a microsecond. When the oscillator starts, the varactors' average channel charge
changes with the swing and that charge comes from the tap capacitors. At tt, band 0, vtune 0.9 V the
kick moved vlo up by 8.6 mV and vhi by 1.0 mV, and the frequency read 1.8 MHz high for the whole
30 ns run, because the taps had no time to return.

Fix: every tuning point starts its transient with the taps' initial voltages set below their DC level
by the kick, so that the kick lands them on it. The bench measures the kick in a short first pass on
band 0 and then takes each band's kick from the band before it, since it changes little from band to
band. A band whose taps end more than 2 mV from their DC level is run again with its own kick, and
the bench fails if that is not enough. With the corrected start the taps ended within 0.3 mV and the
frequency read 2.7102 GHz against 2.7120 GHz.

In the loop the taps see only the slow change of swing between bands and corners, so the search
sees a transient of well under one count.

Runs: scratch transients of band 0 at tt, 27 C, vtune 0.9 V, 30 ns, with and without the initial tap
voltages.

# Spur bench: oscillator load, tap current and the carrier in the tone fit

The spur bench loaded vtune with a capacitor for the oscillator's input and placed the divided edge
for zero net charge. With the oscillating vco cell on vtune the pump must also supply the current
that the varactor taps draw (0.25 uA at vmid), and the carrier's feed-through onto vtune aliased into
the tone fit, which resampled the record at 64 points a reference cycle.

On the first run with the vco cell in place the bench took the tap current as the mean of the
oscillator's supply of vtune over a 6 ns transient, which read 2.25 uA while the taps were still
settling from the start-up kick. The offset was placed to deliver 22 fC a cycle, at +340 ps, and
the tone read 64.8 uV (-85.8 dBc) with vtune drifting 43 mV/us.

Fix: the tap current is the DC current of the dividers at the operating point (251 nA at vmid in
band 5, tt), the offset is placed for that charge, and the tone is fitted on the mean of vtune over
each carrier cycle, with the window's sinc loss divided out. The tone at tt is now 16.8 uV
(-97.5 dBc).

Run: `signoff sim signoff/sikspreadclock.toml pfdcp --corner tt --samples 0 -j 1`, before and after.

# Output buffer stopped switching at ss and -40 C

At ss, -40 C and 1.71 V, with 0.3 V of tank swing a side at 2.46 GHz, CLKOUT stayed at 0 V and the
bench found fewer than two rising edges. The first inverters swung only 0.37 to 1.00 V, and the
second stage of the output phase (fn) only 0.83 to 1.69 V, so the weak cross-coupled inverters held
fp low and fn high and the output stage never crossed mid-supply. At 0.6 and 0.9 V of swing the
output switched, but with a duty of 34 to 42 %.

Cause: at ss and -40 C the NMOS and PMOS thresholds together come close to 1.71 V, so an inverter
biased at its trip point carries almost no current (the whole buffer drew 0.26 mA at its operating
point, against 2.0 mA at fast). The AC-coupled inverters then act as slow small-signal amplifiers
with a gain of about 1.2 a stage at 2.5 GHz, and the 0.5 V CML swing was too small to switch them.

First fix and a second failure: a CML tail of 14 units instead of 8 (0.9 V of CML swing) and a
smaller chain made the buffer switch, and the bench, which settled 10 ns, read 45.4 to 54.6 % over
the corners and crossings. Scratch runs at ss and -40 C then showed the duty still falling after the
bench's window, to 43.3 % at 80 ns (output NMOS 11.5 um) and 41.9 % at 190 ns (11.7 um). The edges
on the driver's gate (fn) were slow there, and the driver, whose NMOS is wider than 3.8 to 1,
switches below mid-supply, so its high time came out short. The bench had not seen it because it
measured 12 ns after the swing started.

Fix: the second inverter of the inn phase, which drives the output stage, is three times the one of
the inp phase (22.8 / 6 um against 7.6 / 2 um), the output stage is 32 / 12.5 um, and the first
inverters are 7.2 / 1.9 um with a replica of 2.85 / 0.75 um. The steady duty at ss and -40 C with
0.3 V is 45.8 % (scratch run of 500 ns), and the bench now runs its six cases in one transient after
a first settle of 200 ns. The outbuf rows run at both ends of the temperature range at each corner,
so ss at -40 C is a row case, and ff at 1.89 V and 125 C, where the first revision drew 6.21 mW, is
one as well.

Tried and dropped: low-threshold NMOS in the small-signal stages (more gain at ss and -40 C, but 5.6
to 6.6 mW at ff and 125 C and a duty that still fell to 42 %), a replica of a third of the first
inverter's width (59 to 69 % at ss and -40 C), a replica of the inverter's full width (37.5 %), and
a resistor from a filtered out back to the inn phase's first input (the buffer stopped switching at
ss and -40 C).

Run: `make crossings BENCH=outbuf CROSSINGS=slow_cold` (before), scratch decks written by the bench's
deck function on signoff-style headers of every corner, crossing and temperature, and
`signoff sim` of the outbuf bench at tt, slow and fast and at the four crossings (after), as listed
in the output buffer note.

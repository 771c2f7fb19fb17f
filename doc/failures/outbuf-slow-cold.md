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
At fast and 125 C the same stages drew most of the 6.2 mW that the buffer took there.

Fix: the CML tail grows from 8 to 14 units (280 uA at tt, 0.9 V of CML swing into the first
inverters), and the inverter chain shrinks to draw less at fast and hot (first inverters 7.2 / 1.9
um, second 15.2 / 4 um, cross-coupled 3.8 / 1 um, replica 2.85 / 0.75 um, output 34 / 11.7 um). The
output NMOS is sized so that the duty at ss and -40 C and at ss and 125 C sits at equal distance
from the limits. Low-threshold NMOS in the small-signal stages gave more gain at ss and -40 C but
6.6 mW at fast and 125 C, and a replica of a third of the first inverter's width missed its trip
point at ss and -40 C by enough to give a 59 to 69 % duty.

The outbuf rows now run at both ends of the temperature range at each corner, so ss at -40 C is a
row case. Over 2.46 and 2.58 GHz and 0.3 to 0.9 V of swing, scratch runs of the bench deck gave
46.6 to 53.8 % and at most 5.24 mW (ff, 1.89 V, 125 C) over the three corners at -40 and 125 C and
the four crossings.

Open: at ss and -40 C with 0.3 V of swing the duty keeps falling after the bench's window. A scratch
run of 80 ns read 51.5 % at 4 ns, 46.6 % at 22 ns and 43.3 % at 80 ns, still moving. The trip-point
line vt is kicked 60 mV up when the swing starts and returns to its operating point with a time
constant of some tens of ns, because the replica carries very little current there. The steady
duty at that case is therefore below 45 %, and the bench, which settles 10 ns, does not see it.

Run: `make crossings BENCH=outbuf CROSSINGS=slow_cold` (before), scratch decks written by the bench's
deck function on signoff-style headers of every corner, crossing and temperature (after), and the
runs listed in the output buffer note.

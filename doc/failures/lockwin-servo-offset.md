# lockwin: servo inverter offset across corners

## Cause

In the first inverter-based servo the servo inverter drove the ib diode directly. Its output sat at
the diode voltage while the comparator decides with its output near the latch threshold, and it had
to carry the trim current (about a quarter of ib at slow and fast). Its input settled tens of mV away
from the comparator threshold, in opposite directions at slow and fast. The window ran from 1.09 ns
(fast) to beyond 1.28 ns (slow) in the scratch decks.

## Fix

The servo inverter now drives only the gates of a second, long-gate inverter, so its output sits near
the latch threshold as the comparator's does. The second inverter supplies the trim into the ramp
master diode, and its gain keeps the first inverter's input within a few mV of its threshold.

## Run

Scratch decks in /tmp/lockwin at tt, slow and fast, ideal upc and dnc with a 0.55 ns reset.

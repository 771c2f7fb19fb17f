# lockwin: window threshold set by a slow current comparator

## Cause

The servo makes the replica end at vc, so the first window comparator compared vw with vc: a PMOS
with its gate on vw against an NMOS mirror of a PMOS at vc, about 10 uA each. Its output moved only
a few volts per nanosecond per 100 mV of overdrive, so the decision kept changing while the latch was
open. The threshold followed the PFD reset time that holds the latch open: 1.03 ns with a 0.3 ns
reset and 0.86 ns with a 0.55 ns reset at tt.

## Fix

The comparator is now a CMOS inverter on vw. A servo inverter with the same ratio, loaded by a gate
like the comparator, sets vc at its own threshold, and a second inverter turns the error into a trim
current in the ramp master. The replica therefore ends where the comparator trips.

## Run

Scratch decks in /tmp/lockwin at tt, ideal upc and dnc with 0.3 and 0.55 ns reset, 64 settling cycles.

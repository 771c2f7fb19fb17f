# lockwin: replica share and reset squeezed into upc high

## Cause

The first servo started its sequence at the rising edge of upc: share the replica's final level with
vc, then reset the replica, both while upc was still high. upc is high for only the PFD reset time
(0.2 to 0.6 ns) when the divided edge leads. The seven-inverter chain needed about 300 ps, the two
series reset transistors were on for about 100 ps with their gates half driven, and the replica
stayed at 0.5 to 0.8 V after its reset. vc crept by a few mV a cycle.

## Fix

The sequence now starts when upc and dnc fall together (idle rises) and runs in the long idle part of
the cycle: share while idle and i2 are high, reset while i3 and i4 are high, with i2 and i4 slowed by
long NMOS gates. The charge time runs from one fall to the next, so its mean is exactly the reference
period less the reset, whatever the phase error does to the fall.

## Run

Scratch decks in /tmp/lockwin at tt with ideal upc and dnc (60 ps edges, 0.3 ns reset), probing vr,
vc and the chain nodes.

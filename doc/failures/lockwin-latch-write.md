# lockwin: latch not written within a short PFD reset

## Cause

With a keeper of L = 1 um against a clocked inverter of three 1.5 um PMOS in series, the latch output
took 300 ps to rise. With a 0.3 ns PFD reset the latch closed before it flipped, so errors of 1.3 ns
still read inside.

## Fix

The keeper is L = 6 um and the PMOS stack is 3 um wide. The latch now flips within about 100 ps of
the second edge.

## Run

Scratch decks in /tmp/lockwin at tt, ideal upc and dnc with a 0.3 ns reset, probing the latch nodes.

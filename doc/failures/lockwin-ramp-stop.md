# lockwin: ramp still charging after the second edge

## Cause

The node both (NOR of upcb and dncb) drove the gates of nine switch units of 1 um and rose in about
250 ps, and its switch sat on the source side of the ramp transistor. The ramp kept charging at about
half its rate for 0.2 ns after the second edge, partly from the charge left on the source nodes.
That charge reached vw while the latch was open, so the threshold moved with the PFD reset time.

## Fix

The switch gated by both moved to the drain side, between the ramp transistor and vw, so nothing
reaches vw once it opens. The units are 0.5 um wide and the NOR's PMOS are 4 um. The replica keeps
an always-on copy of each switch in the same place, so the drops still match.

## Run

Scratch decks in /tmp/lockwin at tt, probing both, wa, ws and vw over a 1.3 ns error.

# Bench stopped with a time step too small

The mmd bench first drove the modulus bits from PWL sources with 50 ps ramps. With trapezoidal
integration ngspice stopped at tt with "timestep too small" at a PWL corner that fell on the
transition 23 to 24 (all four bits) at 0 ns after a divided edge. Gear integration passed that
point at tt but stopped at the same event at slow. Moving every corner by 7 ps let the run through,
which showed a numerical coincidence rather than a circuit fault. Later, with the held pfd on the
output, trapezoidal integration stopped again at a divided edge with no source event near it.

Fix: the bits come from tanh-edged behavioural sources (33 ps from 10 to 90 %) into the kit
buffers, which have no breakpoints, and the bench uses gear integration. Every corner then ran to
the end.

Run: the mmd bench at tt and slow on a header written the way signoff writes it (the pfd netlist
did not exist yet, so `signoff sim` could not start), and a rerun of the failing deck to 240 ns
with gear at tt.

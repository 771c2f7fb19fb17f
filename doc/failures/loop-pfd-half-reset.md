# Behavioural PFD settles halfway through its reset

The first behavioural PFD set its hold and reset states in proportion to its own outputs. In the loop
it found a steady state with up and dn both at 1.095 V, the reset flag at 0.39 and the holds at 0.61.
The pump saw no net current, so the phase error stayed near 1.4 ns and the run never settled.

A second version latched reset until both outputs had fallen below 0.2, but the edge flags then
stopped at 0.01 to 0.02, and the holds crept up while the inputs were high.

Fix: every set and clear term goes through a threshold (a clipped smooth step), the hold is set by the
input and its edge flag rather than by the output, and reset clears only once both outputs are below
0.02. The loop then settles in 230 ns to within the 1.2 ns window.

Run: the behavioural loop, `python3 benches/beh_loop.py`, tt, first 600 ns with the PFD states written
out.

# Divided edge timing follows the time step

The first phase-domain divider drove its output through a slew-limited integrator. With the default
tolerances ngspice took 50 ps steps straight into the edge, and the divided edges moved against the
analytic sequence by 8 ps peak to peak at a 10 ps step limit, 15 to 17 ps at 50 ps and 135 ps at
200 ps. A tanh precursor on the edge did not help. `trtol=1` or `reltol=1e-4` brought it to 0.05 ps
at a 50 ps limit, but every later bench with transistors would have to carry that tolerance.

A bare deck (a tanh edge through an RC) showed the cause. ngspice does not shorten its step for an
edge that begins between time points.

Fix: the output is an algebraic function of the phase node, a linear ramp over 0.25 cycle centred on
the end mark, so it is exact at every time point and interpolates exactly across the crossing while
the step stays below about 50 ps. The largest edge error over 2 us is now 0.007 ps before the output
resistor at 10, 20 and 50 ps steps, and 0.07, 0.31 and 0.49 ps at clk_div through 100 Ohm into 10 fF.

Run: `python3 benches/beh_loop.py --divider --max-step S`, constant vtune, 204 edges over 2.0 us.

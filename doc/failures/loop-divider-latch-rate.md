# Divider latches written with the wrong rate

The state and armed latches of the behavioural divider were written with a 1e-14 A/V rate on 1 fF,
a time constant of 0.1 s instead of 100 ps. The divider gave one edge in 2 us.

Fix: rates of 5e-6 A/V (state, 200 ps) and 2e-5 A/V (armed, 50 ps) on 1 fF. The mark stores first
loaded in 10 ps, and at a 200 ps step limit they rang under trapezoidal integration and the divider
lost count (edges 1.2 ns off on average). They now load in 100 ps (1e-5 A/V), and all 204 edges of
the analytic check come out with the expected count at 10 to 200 ps step limits.

Run: `python3 benches/beh_loop.py --divider`, tt.

# Loop bandwidth spreads past the row

With the first-cut filter and Icp 200 uA, the closed-loop bandwidth over Kvco 38 to 85 MHz/V, Icp R1
within +-8 %, R1 C1 from 0.74 to 1.35 and N from 24.68 to 25.8 runs from 0.544 to 1.615 MHz, against
0.6 to 1.6 MHz in the specification. Peaking stays at 1.35 dB or less. The design review's 0.73 to
1.39 MHz came from a narrower grid (Kvco 45 to 80 MHz/V, N 25, Icp R1 nominal), where it reproduces.

The spread is set by the loop gain, not by the filter. At one Kvco the other axes spread the bandwidth
by 1.31, and Kvco adds 2.24, against the 2.67 allowed. A filter sized by `size()` for 1 MHz gives
0.538 to 1.594 MHz.

Fix, not yet made: a pump trim set by band code. With ideal steps, a trim of two steps gives 0.710 to
1.395 MHz and 1.00 dB, and four steps give 0.791 to 1.261 MHz and 0.93 dB. Otherwise the Kvco spread at
the lock points must stay within about 2.0.

Run: `python3 -m model.loop_eq` (model, loop equations, five points on each axis).

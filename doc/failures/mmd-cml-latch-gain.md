# CML latch without enough gain

The first CML latch had a data pair of W 1.5 um, a hold pair of W 1 um, 2.5 kOhm loads and a tail
whose gate line sat too low for its current. A DC sweep of one latch gave a gain of 1.2 around zero
input and 0.37 V of swing when fully switched. Wired as a divide-by-2, the flip-flop settled at the
balanced point (both outputs at 1.62 V) and did not divide at 1, 2 or 3 GHz at tt.

Fix: data pair W 2 um, hold pair W 1.5 um, loads of res_high_po 0.35 x 3.5 um (3.7 kOhm), tail of
six W 4 L 0.5 units (120 uA), clock pairs biased at the ib node about 1.0 V through the input
resistors. The divide-by-2 then ran at 4 GHz at tt, slow and fast with 0.45 to 0.69 V of swing.

Run: scratch transient of one CML flip-flop with D tied to its inverted output, sine clock 0.15 to
0.45 V peak a side on a 1.0 V bias, 1 to 4 GHz at each corner.

# Pump match staircase read before the pump settled

The pump match bench (benches/pumpmatch.py) drives the pump from the pfd latched by one clock edge
and steps the output through 0.3 to 1.5 V. Its first form started the staircase 40 ns after the edge,
with 20 ns plateaus and trap integration. The up state then read 59 to 69 uA over the first ten
plateaus and still rose, the dn state crept from 65.7 to 69.2 uA over the first microsecond, and
at 0.3 V i(vout) alternated between 93 and 28 uA from one time point to the next. A later form with
200 ns plateaus failed its own settling check at slow (up to 0.022 % across a read window at 0.5 to
0.7 V) and at fast (0.031 % at 1.36 V).

The cause is the slow nodes of the two blocks. After the driver edge the pfd's rails recover on
their 3.6 pF of MIM, the pump's PMOS mirror gate gp carries about 17 pF, and in a one-sided state
the dummy node is pinned at a rail, so the dummy follower kicks gp at every step. The alternation
was trap integration ringing on the forced output node.

Fix: the staircase starts 3 us after the edge, every level is held 400 ns and read over the last
quarter of its plateau, and the bench integrates with gear. Each level from 0.4 to 1.4 V must move by
less than 0.02 % between the two halves of its read window, or the bench fails.

Run: `signoff sim signoff/pfdcp.toml cpmatch --corner tt,slow,fast --schematic`, schematic, each
form in turn. The final form reads 0.34 % at tt, 1.10 % at slow and 0.27 % at fast.

# Second stage driven through too small a coupling capacitor

The 20-transistor buffer first kept the 4 x 4 um coupling capacitor ahead of the second inverter,
which had grown to 22.8 / 6 um to drive the output stage without a predriver. The capacitor (about
32 fF) and that gate (about 45 fF) divided the first stage's swing to about 40 %, the second stage
no longer switched fully, and out reached only 1.44 V at tt, so no edge crossed 90 % of VDD.

Fix: an 8 x 8 um MIM (about 128 fF) ahead of the 19 / 5 um second inverter, and a 7 x 7 um MIM ahead
of the first. The duty then read 48.3 to 52.1 % over the three corners, both frequencies and the
three swings.

Run: scratch transients of the buffer alone with a 20 uA source for ib, tt, 2.46 GHz, 0.3 V.

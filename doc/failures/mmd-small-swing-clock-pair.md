# First cell stopped at the smallest tank swing at slow

With 0.16 V a side at 3.0 GHz the mmd bench at slow gave no out edge at all. A scratch run of the
same deck showed 16.4 uA from the bias block at slow, so each CML tail carried about 98 uA. The
coupling capacitors put about 0.13 V a side on the clock gates, and the 2 um clock pairs, at that
current and 125 C, did not steer the tail far enough for the first cell to toggle: q swung by
about 30 mV. The same divider with an ideal 20 uA source divided, and so did the bench deck at
0.6 V.

Fix: the clock pairs of the CML latches are 4 um wide, which lowers their overdrive. The divider
then counted right at 0.16 V at slow with 16.4 uA, at 2.6 and 3.0 GHz, and the bench passed at
every corner. The input capacitance rose from about 8.5 to 14 fF a side.

Run: the mmd bench at slow (small-swing probe), and scratch transients of the divider with 16.4 uA
at slow, 0.16 V, 2.6 and 3.0 GHz, with 2 and 4 um clock pairs.

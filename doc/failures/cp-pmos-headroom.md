# Up current falls at 1.4 V in the slow corner

At 1.71 V the PMOS source and the PMOS switch share 0.31 V of headroom at a 1.4 V output. The first
cut (low-threshold switch of W 20, L 0.35, source of W 233, L 2) lost 17 % of Iup at 1.4 V in the slow
corner, because the switch went deep into triode and pushed the source out of saturation.

Fix: a regular PMOS switch of W 40, L 0.2, a source of W 700, L 2, and a tail level of VDD - 0.25 V
set by the rail replica. The loss at 1.4 V in the slow corner is now 2 % (mismatch 1.5 % over 0.4 to
1.4 V at 166 uA from the bias block). The top of the range stays the pump's weakest point.

Run: scratch DC sweeps of the pump with ideal levels, then `benches/cpmatch.py` with the slow corner
header.

At the crossings with the resistors low and VDD at 1.71 V (ff at 125 C, and ss at 125 C) Icp is about
220 uA and the mismatch at 1.4 V is 2.28 % and 2.17 %. This stays open. A lower Icp or a regulated
PMOS tail would recover it.

Run: `benches/cpmatch.py` with crossing headers (ff, res and cap low, 125 C, 1.71 V; ss, res and cap
low, 125 C, 1.71 V).

With Icp at 70 uA the mirror units kept their size, so MPs runs at half its former current density
and has more headroom. The same two crossings now give 1.19 % (ss) and 1.09 % (ff, worst at 0.4 V).

Run: `benches/cpmatch.py` with the same crossing headers, pump at 70 uA.

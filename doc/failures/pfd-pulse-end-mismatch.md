# Slow pulse end spreads the lock offset under mismatch

The first slim pfd ended each pump pulse through two slow edges. The converter output rose only as
its mirror diode discharged through itself, and the dn and dnb drivers pulled up through a W 4 PMOS
whose source is the 1.1 V rail. At tt both paths were slow by about the same amount, so the nominal
offset was -1 ps, but the mismatch samples moved them apart. `signoff sim
signoff/sikspreadclock.toml pfdcp --corner tt --samples 2 -j 2` gave lock offsets of +125 ps and
-3 ps. In the first sample the dn pulse ended 79 ps after the up pulse, the converter outputs rose
36 ps apart, and dnb took 220 ps to rise against 80 ps for upb.

Fix: rst also drives one small NMOS on the diode node of each output converter, so both mirrors
empty on the reset edge, and the dn and dnb driver PMOS are W 10 with the inverters before them
scaled up. The pump pulse at tt fell from 722 to 604 ps. The offset spread is not closed: four
scratch mismatch samples gave -34, +104, +53 and +18 ps, against +126, -3, -19 and -61 ps before
the change and +39 to +89 ps for the first-cut pfd.

Run: the sample's own trial deck rerun with its nodes written out, then the bench's first-pass
charge runs at 0 and +150 ps with mismatch on, seeds 1 to 4, cells in the order signoff writes them.
A scratch run reproduces signoff's draw only with the same ngspice settings (ngbehavior hsa) and the
same netlist order.

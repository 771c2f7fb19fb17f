# Extracted PFD at ss and -40 C locks outside the bench's trial range

With the extracted pfd (layout of commit aa8e0a7), the spur bench stopped at the slow_cold
crossing (ss, 1.71 V, -40 C, resistors and capacitors high) with "the net charge does not change
sign over the offsets tried". The run was `signoff sim` of the pfdcp bench on scratch copies of
benches/crossings.toml and signoff/sikspreadclock.toml that give the pfd cell its layout key. The
same bench with the pfd schematic (`signoff sim benches/crossings.toml pfdcp --corner slow_cold
--samples 0 -j 1`) locks there, at -273 ps (3.0 minutes of CPU).

To see the characteristic we ran the bench's first-pass deck (pump output held at vmid, band 1,
trim code 0) at more offsets in scratch runs with the run folder's header and netlist. The taps
need +2.3 fC a cycle.

| div offset (ps) | -1000 | -800 | -600 | -300 | -159 | +200 | +500 |
|---|---|---|---|---|---|---|---|
| extracted (fC) | -47.6 | -18.1 | +10.4 | +35.6 | +40.9 | +54.7 | +74.6 |
| schematic (fC) | | | -41.0 | | +19.1 | +49.1 | +70.0 |

The schematic's points are the bench's own trials in the crossing run above, at -600, -154, +200 and
+500 ps. The extracted characteristic reaches +2.3 fC near -660 ps (linear between -600 and
-800 ps), against -273 ps for the schematic. The bench's widest trials are -600 and +500 ps,
so it finds no crossing. Between -300 and +200 ps the extracted curve is flat, at about 37 fC/ns.

The cause is not found yet. At the other corners the layout moved the lock offset by +0.13 to
+0.19 ns, with pulses 0.4 to 0.6 ns longer (see the note on the CML wiring). Here it moves the
offset by about -0.39 ns, so the longer pulses appear to meet an imbalance between the pump's up
and dn charge at this crossing, which the schematic's shorter pulses show as its -273 ps. That has
not been checked with the pulses and currents written out.

An offset near -0.66 ns takes most of the lock window, which is 1.11 to 1.15 ns at the corners and
is not measured at this crossing (see the lock window notes), while the loop bench read 0.56 to
0.81 ns as the largest phase error in lock at the corners. The fix has to shorten the reset pulse on
the extracted loads (the CML gates sized for them), or balance the pump at this crossing. The
bench's trial range was left as it is.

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

To find the cause we ran the same deck at -273 ps with both netlists and wrote the drivers' nodes
out (scratch runs, slow_cold header of the runs above):

| | extracted | schematic |
|---|---|---|
| up pulse, up - upb through zero (ps) | 919 | 643 |
| dn pulse, dn - dnb through zero (ps) | 1196 | 999 |
| highest dn during the pulse (V) | 0.89 | 1.09 |
| `vhn` (V) | 1.06 to 1.07 | 1.07 to 1.09 |
| charge while both are on (fC) | +38.0 over 920 ps | +3.9 over 630 ps |
| charge while dn alone is on (fC) | -0.2 over 270 ps | -4.6 over 370 ps |
| net charge a cycle (fC) | +36.8 | -1.7 |

d_b falls within 0.1 ns in both, but dn then climbs through the W 10 PMOS from `vhn` at about
0.86 V/ns in the extracted cell against 1.1 V/ns in the schematic, and it is still at 0.89 V when
the reset ends it. The pump's dn pair sits on a tail near 0.28 V (at tt), so with an NMOS
threshold that we estimate at about 0.6 V at ss and -40 C it conducts only in the last part of the
pulse, and the pump sinks little
while up, whose driver pulls to VDD, sources its full current. The schematic's dn reaches 1.0 V
after about 0.7 ns and sinks for the rest of its pulse. 
With the 21 wiring capacitors on dn (15.9 fF) taken out of the extracted netlist and the rest kept,
the same deck gives a dn that climbs at about 1.2 V/ns and reaches 1.06 V before the reset, and a
net charge of -27.4 fC a cycle. The wiring on dn alone thus moves the charge by 64 fC a cycle at
this crossing, which shows how little margin the dn drive has at ss and -40 C. The pump's dn pair
has not been probed directly, so the threshold argument above is inferred from the waveforms.

An offset near -0.66 ns takes most of the lock window, which is 1.11 to 1.15 ns at the corners and
is not measured at this crossing (see the lock window notes), while the loop bench read 0.56 to
0.81 ns as the largest phase error in lock at the corners. It is not fixed. The fix is in the circuit: a dn
edge that reaches the pump's on-level early in the pulse at ss and -40 C (a stronger dn driver or
less load on dn), or a pump dn pair that turns on lower. The bench's trial range was left as it is.

# Wiring on the current-mode nodes slows the reset path

The first complete layout (commit 7600890) put 12 to 21 fF of wiring on each CML output. With its
extracted netlist in place of the pfd schematic, and the five undrawn resistors added at their
schematic sizes, benches/pfdcp.py at tt (run outside signoff with signoff's header and netlists)
gave a minimum pulse of 1421 ps and a lock offset of +235 ps, against 677 ps and +86 ps for the
schematic in `signoff sim signoff/sikspreadclock.toml pfdcp --corner tt --samples 0 -j 1`.

The CML loads are 15 kOhm, so every fF on a CML output adds 15 ps to its time constant, and the
converters' mirror nodes carry at most a few tens of uA. In this layout each such net has a track in two or three channels and a riser
across the N row. To find which nodes mattered we reran the bench's first-pass deck (pump output
held at vmid, divided edge 200 ps late) with the wiring capacitance of groups of nets taken out of
the extracted netlist of commit 323a3e2 (scratch runs at tt). The up pulse was 1216 ps with all of
it, 926 ps without that of the eleven CML outputs, 741 ps without any, and 801 ps for the
schematic. At commit 5884570 taking out single groups gave:

| wiring taken out | up pulse (ps) |
|---|---|
| none | 1115 |
| AND outputs and_x, and_y, vcm, and_t (29.7 fF) | 946 |
| reset rst, rst_m (44.2 fF) | 956 |
| converter nodes ca, cu, cd (40.3 fF) | 984 |
| slave outputs qu, qub, qd, qdb (53.9 fF) | 986 |
| driver nets (108.8 fF) | 1050 |

Fix, as far as the layout goes: nets whose spans are apart share a track, which roughly halved the
channels; the CML outputs take the tracks nearest their rows; the AND's inputs sit on the axis;
and the PMOS of the converters, of the first inverters and of the reset gate stand in the N row
beside their NMOS, so those nodes no longer climb to the P row; and the `vhn` replica is drawn in
two halves, which lowers the N row by 1.4 um. The CML outputs now carry 7.0 to 16.9 fF. The full bench at tt, run as above on the layouts along the way:

| pfd | offset (ps) | min pulse (ps) | spur (dBc) | pfd power (mW) |
|---|---|---|---|---|
| schematic (`signoff sim signoff/sikspreadclock.toml pfdcp --corner tt --samples 0 -j 1`) | +86 | 677 | -97.5 | 0.68 |
| extracted, commit 7600890 | +235 | 1421 | -89.3 | 0.78 |
| extracted, commit 70e2d33 | +197 | 1253 | -91.7 | 0.83 |
| extracted, commit 5884570 | +241 | 1162 | -90.9 | 0.82 |
| extracted, commit 6071d99 | +239 | 1138 | -91.4 | 0.82 |
| extracted, commit aa8e0a7, all resistors drawn | +246 | 1149 | -91.2 | 0.82 |

The last row is `signoff sim` on a scratch copy of signoff/sikspreadclock.toml that gives the pfd
cell its layout key, so signoff extracted the layout itself and no resistor was added. The pulse is
still 0.47 ns longer and the offset 0.16 ns larger than the schematic's, and the pfd draws 0.14 mW
more. Against commit 6071d99 the offset moved by 7 ps and the pulse by 11 ps. At slow and
fast the same comparison (commit 6071d99, scratch runs with signoff's headers for those corners,
schematic figures from `signoff sim signoff/sikspreadclock.toml pfdcp --corner slow,fast --samples
0 -j 1`, and commit aa8e0a7 run as the last row above) gave:

| corner | pfd | offset (ps) | min pulse (ps) | spur (dBc) | pfd power (mW) |
|---|---|---|---|---|---|
| slow | schematic | +115 | 780 | -102.4 | 0.60 |
| slow | extracted, commit 6071d99 | +303 | 1362 | -95.9 | 0.70 |
| slow | extracted, commit aa8e0a7 | +308 | 1372 | -95.8 | 0.70 |
| fast | schematic | +78 | 587 | -92.2 | 0.81 |
| fast | extracted, commit 6071d99 | +202 | 973 | -87.0 | 0.97 |
| fast | extracted, commit aa8e0a7 | +210 | 987 | -86.6 | 0.97 |

The spur and power rows still hold there, but the lock offset takes 0.12 to 0.19 ns more of the
lock window's margin. At the fast_hot_low crossing (ff, 1.71 V, 125 C, resistors and capacitors
low), where the schematic drew 1.03 mW, the extracted pfd of commit aa8e0a7 draws 1.09 mW against
the 1.1 mW budget, with an offset of +247 ps, a minimum pulse of 1025 ps and a spur of -91.9 dBc
(`signoff sim` on scratch copies of benches/crossings.toml and signoff/sikspreadclock.toml with the
pfd's layout key). At slow_cold it finds no lock offset (see the note on the extracted pfd at ss
and -40 C).

In the first-pass deck at +200 ps (scratch runs at tt, commit 5884570), up rose 984 ps after the
reference edge against 554 ps in the schematic, and dn 1197 ps against 785 ps. up lasted 1115 ps
against 801 ps and dn 905 ps against 578 ps, so the two pulses grew alike and their difference
changed by 13 ps. The layout adds no asymmetry between up and dn there. The net charge a cycle fell
from +13.1 to -0.6 fC, so the offset moves with the longer overlap of the two pulses at the pump.

What is left is in the circuit: the gates were sized with no wire load on these nodes. Either the
CML gates are sized for the extracted loads (lower load resistance with more tail current), or the
channel layout gives way to one where each gate's devices and loads are wired locally.

# Phase-frequency detector

The PFD is a tri-state detector built around two CML master-slave flip-flops with their data tied
high, one clocked by ref and one by div. A single-level CML AND detects that both are set, a
converter turns its output into CMOS, and the CMOS reset clears the latches. The flip-flop outputs
are converted to CMOS and drive the pump's pairs through inverters whose supplies are replicas of the
pump's on-levels. The design follows the differential PFD of the thesis "A Frequency Synthesizer
with Frequency Divider and Frequency Multiplier for Spur Reduction" (sections 4.2 and 5.1).

The cell has 78 transistors, 16 res_high_po and 3 MIM capacitors (the first cut had 135 transistors,
32 resistors and 2 capacitors).

## Gates

Every CML gate runs at 40 uA from a W 4 mirror of the 20 uA ib diode, with 15 kOhm res_high_po
loads (0.6 V swing). The loads return to a node `vsh` that a 1.3 kOhm resistor holds 0.3 V below
VDD. It carries the sum of all CML currents (220 uA), which does not change as the gates switch, so
`vsh` moves by about 20 mV. The shift leaves every pair the same headroom and lets the converters idle
with a little current (see the failure notes).

- The clock pairs are driven at full swing by ref and div and by one inverter each. They work as
  switches under the upper pairs and take no headroom from them.
- The master has no data pair. While its clock is low the clock device pulls the complement output
  down, so the master sets, and while the clock is high its cross-coupled pair holds.
- The slave has a track pair on the master's outputs and a hold pair.
- The AND is a single-level gate of three devices on one tail. Their gates are qub, qdb and `vcm`,
  which a 20 uA mirror puts at mid-swing in a load resistor. Either flip-flop clear keeps the current
  in `and_x`, and with both set the `vcm` device takes it and `and_y` falls.

The reset is CMOS. rst = NAND(converted AND, holdb), so hold forces the reset for as long as it is
high. In the master one NMOS with its gate on rst sits beside the hold pair, so it clears the master
while its clock is high and leaves it free to set while its clock is low. The slave has one beside
each of its pairs. The full-swing gate outweighs the CML gates of the pair beside it, so the reset
wins in either phase and draws no current between resets.

## Converters and outputs

Each converter is two low-threshold PMOS (L 0.35) whose gates are the true and complement CML
outputs, feeding an NMOS mirror (1:2 for the flip-flops, 1:3 for the AND). The diode side is the one
whose input is asserted only during a pulse, so with the 0.3 V shift the idle current is about
1.4 uA (the DC curve of the PMOS at 0.3 V). The converter output is low while the flip-flop is set. rst also drives a small NMOS on the
diode node of each output converter, so both mirrors empty on the reset edge and the up and dn
pulses end together instead of on the slow release of each mirror.

The first inverter after each converter gives the CMOS copy (upc, dnc) and drives the upb (dnb)
driver and a second inverter, which drives the up (dn) driver. up and dn therefore switch one
inverter after upb and dnb, by the same amount at both edges of a pulse. The dn and dnb driver PMOS
are W 10, because their source is the 1.1 V rail.

| output | low | high | driver |
|---|---|---|---|
| dn, dnb | 0 V | NMOS rail, about 1.11 V | inverter with its PMOS source and well on the rail |
| up, upb | PMOS rail, about 0.52 V | VDD | inverter with its NMOS source on the rail |
| upc, dnc | 0 V | VDD | CMOS copies for the lock window |

up is above upb while the pump sources current, and dn is above dnb while it sinks. Each rail is a
replica stack fed from a resistor: about 37 uA through a copy of the pump switch at half its width,
and a resistor that sets the tail level (the pump's NMOS tail near 0.28 V, its PMOS tail near
VDD - 0.22 V at tt), with 3.6 pF of MIM. The pump copies the on-level from the same lines, so its
mirrors follow the rails. In lock each rail moves about 30 mV through a driver edge.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| ref | in | clk_ref from refbuf, CMOS |
| div | in | divided clock from the mmd, CMOS |
| hold | in | CMOS, high holds the reset so the pump stays off |
| ib | in | 20 uA sourced by the bias block into the diode MB0 |
| up, upb, dn, dnb | out | pump drive at the levels above |
| upc, dnc | out | CMOS copies of up and dn |

## Results

Schematic. The lock figures come from `benches/pfdcp.py` with refbuf, the bias block, the pump at
70 uA, the filter and the vco cell. tt is `signoff sim signoff/sikspreadclock.toml pfdcp --corner
tt --samples 0 -j 1`. slow and fast are the same bench run outside signoff with corner headers built
like signoff's (same model files, temperature and supply, mismatch off). The delays come from
scratch runs of the bench's first-pass deck at the locked offset with the internal nodes written
out, pump output held at 0.9 V.

The table below is from the first loop, before the pump trim. The spur section has the current
bench's figures.

| corner | later Q to rst (ps) | Q width (ps) | min pulse at the pump (ps) | static offset (ps) | power (mW) |
|---|---|---|---|---|---|
| tt | 351 | 543 | 644 | +51 | 0.68 |
| slow | 407 | 626 | 751 | +73 | 0.59 |
| fast | 292 | 463 | 561 | +45 | 0.82 |

The reset delay runs from the later flip-flop output to rst at mid-supply, through the AND, its
converter and the NAND, and the Q width is the flip-flop output pulse (both from the scratch runs).
The minimum pulse is the width of up at the pump (up - upb through zero) in the bench's lock run.
The reset delay is 7 ps over the 0.4 ns aim at slow. The static offset is the divided edge against the
reference edge at the pfd inputs that gives zero net charge. It is negative when the divided edge
comes first.

A scratch re-measure of the reset delay with the present cells (the spur bench's second trial deck
at tt, slow and fast, divided edge 200 ps late, the internal nodes written out) reads 320, 362 and
271 ps from the later flip-flop's differential output through zero to rst at mid-supply, and 285, 345
and 227 ps from its true output through mid-swing. Neither reproduces the 351, 407 and 292 ps above,
whose reference point on the flip-flop output was not recorded. With either definition the slow
corner is inside the 0.4 ns aim.

The net charge a cycle against the offset, with the pump output held at 0.9 V (scratch runs of the
bench's first-pass deck at tt, hold released just before the leading edge):

| offset (ns) | -8.8 | -8 | -4 | -0.5 | -0.1 | +0.1 | +0.5 | +4 | +8 | +8.8 |
|---|---|---|---|---|---|---|---|---|---|---|
| charge (fC) | -533 | -481 | -231 | -43.7 | -14.5 | +2.8 | +31.7 | +193 | +376 | +417 |

The characteristic is monotonic from -8.8 to +8.8 ns of the 10 ns period and has no dead band,
because both outputs reach full level before every reset. At 9.3 ns the detector slips a cycle,
since the next edge arrives while rst is still high. At slow it is monotonic to 8.4 ns and slips at
8.8 ns, as the first-cut detector did in the same run. The slope is 87 fC/ns over +-0.1 ns and
75 fC/ns over +-0.5 ns (Icp is 70.5 uA). Beyond 0.5 ns it falls to 46 to 63 fC/ns, because the
pump's dummy node does not recover between long one-sided pulses (see the pump's failure notes).

Power is within the 1.1 mW budget at every corner. About 0.57 mW at tt is standing current: the CML
gates (220 uA), the two rails (75 uA) and the ib diode. The rest is the drivers and inverters.

## Reference spur

`benches/pfdcp.py` loads vtune with the oscillator itself: the vco cell with its coil, oscillating,
with VREG 1.3 V from a bench source and each tank side loaded with 72 fF. The band is the one the
search picks for N = 25.3, the band whose frequency at vmid is nearest 2.53 GHz (from runs of bands
0 and 15 at vmid and the 1/f^2 law of the bank), and the pump runs at that band's trim code from the
logic's default table. Kvco comes from two runs of the oscillator at vmid plus and minus 25 mV in
that band, and the taps' current from the dividers' DC current at those points (about 0.25 uA).

The bench then finds the divided-edge offset at which the pump's net charge a cycle supplies that
current, with the pump output held at vmid (two trial runs with 30 ps steps, whose charge came within
0.01 fC of 10 ps steps in a scratch check at tt), and runs nine cycles with the pump into the filter
and the oscillator at that offset, 10 ps steps. The tone at 100 MHz is fitted with a line and eight harmonics on the mean of
vtune over each carrier cycle of the last five reference cycles, and the averaging window's sinc
loss (0.3 %) is divided out. Averaging over whole carrier cycles removes the carrier's feed-through
before the fit, so it cannot alias into the tone. The spur is 20 log10(Kvco A / (2 fref)) with A
the tone's amplitude.

Run: `signoff sim signoff/sikspreadclock.toml pfdcp -j 1` (tt, slow, fast and 10 mismatch samples at
tt), schematic, 17.8 minutes of CPU in all (76 to 200 s a run).

The trial and lock decks hold the drawn pfd and pump. ngspice's KLU solver factors their matrix
faster than its default Sparse solver, and the decks keep only the vectors that they write (ngspice
save, where every node used to be stored at every step). Neither changes a printed digit of the
bench's figures. Paired runs of commits 8d0cc2d and 889ae5a, side by side on one machine (Intel Xeon
at 2.00 GHz, 8 cores, with other work on it), `signoff sim signoff/sikspreadclock.toml pfdcp
--corner C --samples 0 -j 1`, user and system time of signoff and its children:

| corner | 889ae5a (s) | 8d0cc2d (s) |
|---|---|---|
| tt | 128 | 99 |
| slow | 146 | 126 |
| fast | 167 | 126 |

The ten mismatch samples at tt with tt itself (`--corner tt --samples 10 -j 2`, commit 8d0cc2d) took
1202 s of CPU for the eleven runs and gave -94.97 to -80.62 dBc (sample 5). With the bandgap's
area-8 PNP drawn as eight instances, each with its own mismatch, the samples of the clean-clone run
of edc36bb in the results table give -94.21 to -81.66 dBc (sample 1). Of a run, the lock deck takes about 60 % and the two trials
about 25 %. The lock deck's step limit comes from the oscillator (40 steps a carrier cycle) and the
trials' from the pump charge, and a scratch trial with a 100 ps limit read 15.1 fC a cycle against
18.9 fC with 30 ps, so neither can take longer steps. Current sources in place of the bias block
moved the vtune drift from 2.40 to 2.74 mV/us (scratch lock deck at tt), so the bias block stays.

| corner | band | trim code | spur (dBc) | tone (uV) | ripple (mV p-p) | Kvco (MHz/V) | offset (ps) | min pulse (ps) | pfd power (mW) | pump power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 0 | -97.5 | 16.8 | 0.125 | 158.5 | +86 | 677 | 0.68 | 0.24 |
| slow | 0 | 0 | -102.4 | 10.4 | 0.099 | 146.6 | +115 | 780 | 0.60 | 0.18 |
| fast | 12 | 1 | -92.2 | 30.7 | 0.161 | 160.5 | +78 | 587 | 0.81 | 0.32 |

Over the 10 samples the spur runs from -101.6 to -91.9 dBc (sample 7), the tone from 10.7 to
33.1 uV, the offset from -9 to +163 ps and the pfd power from 0.66 to 0.76 mW, in bands 5 and 6.
The tone grows with the offset, because a larger offset leaves one side's pulse longer. The
ripple is the peak-to-peak of the carrier-cycle means over the last five cycles with the drift
removed, so it holds the slow settling of the filter as well as the tone.

With the offset placed for the taps' current, vtune still settles over about 30 ns from the
oscillator's start (the taps' start-up kick) and drifts by 4 to 11 mV/us over the fit window. The
tone changed by 6 % between a run of ten cycles and one of nine (15.8 and 16.8 uV, two runs at
tt). The taps draw 224 to 385 nA from vtune over the fit window (the carrier-cycle mean
of the current into the vco, recomputed from the waveforms of the run above after the bench was
changed to average it over carrier cycles; the run's own printed figures for the drift and this
current took plain means and are not used).

The first loop's bench stood a 1.59 pF capacitor in for the oscillator and fitted a record resampled
at 64 points a reference cycle. It read -103.5 dBc at tt, -109.0 dBc at slow and -99.6 dBc at fast,
for a zero net charge rather than the taps' current (see the failure notes).

## Crossings

The spur bench at the four crossings of the ranges in benches/crossings.toml (`signoff sim
benches/crossings.toml pfdcp --corner slow_cold,fast_hot_low,slow_passives_low,fast_passives_high
--samples 0 -j 1`, the command of `make crossings BENCH=pfdcp` on one core, 5.8 minutes of CPU). It
runs refbuf, pfd, pump, filter and the oscillator together, so it is also the crossing run of refbuf
and lpf. slow_cold is from a rerun after the bench gained a refining trial for offsets found between
the wide trials (2.1 minutes of CPU), which moved its offset from -277 to -271 ps.

| crossing | band | trim code | spur (dBc) | tone (uV) | ripple (mV p-p) | Kvco (MHz/V) | offset (ps) | min pulse (ps) | pfd power (mW) | pump power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 1 | 0 | -90.3 | 37.8 | 0.963 | 161.8 | -271 | 630 | 0.51 | 0.20 |
| fast_hot_low | 11 | 0 | -97.1 | 18.3 | 0.105 | 152.7 | +99 | 552 | 1.03 | 0.24 |
| slow_passives_low | 11 | 0 | -94.9 | 23.4 | 0.116 | 153.1 | +109 | 721 | 0.72 | 0.25 |
| fast_passives_high | 1 | 0 | -99.1 | 13.1 | 0.111 | 170.1 | +74 | 646 | 0.66 | 0.23 |

Every crossing runs and meets the spur and power rows. The pfd draws 1.03 mW at ff, 125 C and
1.71 V with the resistors low, against the 1.1 mW budget, because the CML tails follow the bias
current, which rises as res_high_po falls. At ss and -40 C the lock offset moves to -271 ps, the
divided edge early, and the charge against offset bends (135 fC/ns between -600 and -154 ps, 85 fC/ns
from -154 to +200 ps). The ripple there is 0.96 mV p-p against about 0.1 mV elsewhere, with the
tone at 37.8 uV.

## Lock offset against the lock window

The lock offset adds to the modulator's walk in the phase error that the lock window judges. At
the taps' current it is +78 to +115 ps over the three corners, -9 to +163 ps over the ten samples
at tt (+86 ps nominal), and -271 to +109 ps over the four crossings (runs above). The lock bench
read 0.647 ns at tt and the loop bench 0.56 to 0.81 ns over the corners as the largest phase error
in lock (results table of the first loop), with the nominal offset inside them. A sample 77 ps
above nominal puts the fast corner near 0.89 ns, against a window of 1.11 to 1.15 ns (lock window
note), about 0.2 ns to spare. At ss and -40 C the offset moves by 0.36 ns from its tt value, to the
other side, where no loop run has been made yet.

## Layout

The cell is drawn by layout/pfd.tcl (`make layout`), which places the kit's devices through Magic's
SKY130 generators and wires them with straight metal. The figures below are from the layout of
commit f818400, checked with `signoff run signoff/pfdcp.toml --only drc,lvs,pex -v` and extracted
with capacitance only. The plot is plots/layout_pfd.png.

### Floorplan

The cell is 115.23 um wide and 129.89 um tall (14967 um2). From the bottom edge up it holds:

- the ends of the port risers of ref, div, hold, ib, up, upb, dn, dnb, upc and dnc, on met3;
- the `vsh` rail, which joins the lower ends of the eleven CML loads and of RSh;
- the load row (res_high_po, W 0.35, L 14.5), with RSh (W 2.85, L 10.49) right of the AND's loads;
- the N row with its substrate strip. The PMOS of the three converters, of the first inverter after
  the cu and cd converters and of the reset gate sit in it, in n-wells of their own beside their
  NMOS;
- the P row: the input inverters, the second inverters, the output drivers, the hold inverter and
  the `vlp` replica, in n-wells on VDD except the dn drivers', which sits on `vhn`, their body;
- the capacitor field: `vlp` (two 30 x 30 um MIM) on the left, `vsh` (10 x 10 um) on the axis and
  `vhn` (two 30 x 30 um) on the right;
- beside the field, the rail resistors (W 1.41) in two columns that start just above the N row's
  gate channel: RRp1 (L 27.25) and RRp2 (L 55.46) left of the `vlp` capacitors, RRn1 (L 78.02) and
  RRn2 (L 38.53) right of the `vhn` capacitors.

Each row has a wiring channel on either side. Gates run on met1 to the channel above their row,
drains and sources to the channel below, and the loads' ends to a channel each. Both ends of each
column resistor drop to the channel under the P row, the upper end on a met1 strap beside the body.
A channel holds met2 tracks, and nets whose spans are apart share a track. The CML outputs and the
supplies get the tracks nearest the rows. A met3 riser joins the tracks of a net that reaches more
than one channel, carries every input and output to the bottom edge and takes the rail nets up to
the capacitors, whose top plates are reached on met4. The bottom plates are joined on met3 and meet
VSS there. VSS taps the substrate along the N row only, and each n-well tap meets VDD or `vhn` where
the well's own source drops cross it.

We moved the PMOS of the converters, the first inverters and the reset gate into the N row because
the current-mode nodes between them and their NMOS are slow, and any riser to the P row adds to
them (see the failure notes).

### Symmetry and matching

- The dn path (dm, ds, cd and the dn drivers) is the mirror image of the up path (um, us, cu and the
  up drivers) about the cell's vertical axis. A mirrored device has its drain and source swapped, so
  its wiring is the mirror image too.
- Each up net shares its track with its dn net, on its own side of the axis. up and dn leave at
  x = -15.25 and +15.25 um, upb and dnb at -13.865 and +13.865 um, all on met3 from the same track
  height, so each pair has the same length.
- The AND's input devices MA1 and MA2 sit on either side of the axis, so qub and qdb reach the AND
  over equal wires. The five CML tails, the `vcm` mirror MAr and the ib diode MB0, drawn as two
  halves of W 1, sit symmetric about them. To the right are MA3, the ca converter and the half of the
  reset gate driven by ca_o (MNa, MNc), to the left the half driven by holdb (MNb, MNd), the hold
  inverter's NMOS and the `vhn` replica MRn, drawn as two halves of W 2.8 so that it is no taller
  than the rest of the row.
- The two loads of each gate are side by side, under that gate's devices. The AND's three loads sit
  on the axis.
- The rails are common to up and dn and are not mirrored. The two resistor columns stand at the
  same distance from the axis (x = -42 and -45.4 um, +42 and +45.4 um), but their lengths differ.
  `vhn_s` runs from MRn, left of the axis, to RRn2 in the right column.

The up and dn outputs are not loaded exactly alike. The extracted wiring is 14.2 fF on up, 15.9 fF
on dn, 13.5 fF on upb and 15.4 fF on dnb. The dn drivers' PMOS, W 10 against W 3 on the up side and
in a well of their own, are where the two sides' drawings differ.

### Checks

| check | result |
|---|---|
| DRC, Magic full rules and the kit's KLayout deck | no violation |
| LVS | match, 97 devices and 12 ports |
| wiring capacitance | 866.3 fF in all, 7.2 to 17.0 fF on each CML output node |

CPU time: `make layout` takes 4.6 s (user and system time of Magic), `signoff extract
signoff/pfdcp.toml pfd` 3.7 s, and the drc, lvs and pex checks on pfd 18.7 s.

### Extracted against schematic

The spur bench with the extracted pfd in place of its schematic, against the schematic in the same
bench (refbuf, bias, pump, filter and oscillator from their schematics in both). The schematic
rows are `signoff sim signoff/sikspreadclock.toml pfdcp --corner tt --samples 0 -j 1` and the same
for slow and fast, at commit 22e0a7e. The extracted rows are the same command on a scratch copy of
signoff/sikspreadclock.toml that adds `layout = "build/layout/pfd.gds"` to the pfd cell, so signoff
extracts the layout of commit aa8e0a7 (capacitance only) and simulates that netlist. Commits 6233428,
22e0a7e and f818400 write the same GDS as aa8e0a7 (an XOR of every layer is empty).

| corner | pfd | offset (ps) | min pulse (ps) | spur (dBc) | tone (uV) | pfd power (mW) | pump power (mW) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | schematic | +85 | 677 | -97.6 | 16.7 | 0.68 | 0.24 | 2.0 |
| tt | extracted | +246 | 1149 | -91.2 | 34.9 | 0.82 | 0.24 | 3.9 |
| slow | schematic | +114 | 777 | -102.4 | 10.3 | 0.60 | 0.18 | 1.8 |
| slow | extracted | +308 | 1372 | -95.8 | 22.1 | 0.70 | 0.18 | 3.8 |
| fast | schematic | +77 | 587 | -92.2 | 30.6 | 0.81 | 0.32 | 1.9 |
| fast | extracted | +210 | 987 | -86.6 | 58.3 | 0.97 | 0.32 | 3.4 |

The CPU time of a run is its share of the measured user and system time of the whole command (one
ngspice thread a run), split by the run folders' wall times.

With the pump extracted as well (both layout keys in signoff/sikspreadclock.toml, commit 6737e1d,
`signoff sim ... pfdcp --corner tt`), the tt run gives an offset of +201.6 ps, a minimum pulse of
1110 ps, -91.9 dBc and 0.82 mW in the pfd. With only the pump extracted the pulse is 664 ps and the
offset +70 ps, so the longer pulse is the PFD's own wiring.

Since commit ebc364f the benches simulate build/layout/pfd.spice, Magic's flat extraction with
parallel fingers written as one device with m and mult (80 transistors to 78, the 866.3 fF of
wiring kept, pump note, "Simulated netlist"). Over the 10 mismatch samples at tt the spur bench on
it gives lock offsets of -9 to +306 ps, minimum pulses of 873 to 1320 ps and spurs of -95.0 to
-80.6 dBc (`make ci` on a clean clone of commit ec55493), against -9 to +163 ps of offset on the
schematic.

The spur and power rows still hold with the layout, but the pulse is 0.40 to 0.60 ns longer, the
lock offset 0.13 to 0.19 ns larger and the pfd draws 0.10 to 0.16 mW more. The cause is the wiring
on the CML outputs and the converters' mirror nodes, and the failure note on the CML wiring gives
the runs that found it. The extracted pfd also doubles the bench's CPU time.

At the crossings the same bench on a scratch copy of benches/crossings.toml that includes the
scratch configuration gives, at fast_hot_low, a spur of -91.9 dBc, an offset of +247 ps, a minimum
pulse of 1025 ps and 1.09 mW in the pfd against the 1.1 mW budget (3.1 minutes of CPU). At
slow_cold the bench stops because the net charge does not change sign between the offsets it tries
(-600 to +500 ps). Scratch trials put the lock offset there near -660 ps, against -273 ps for
the schematic (see the failure notes).

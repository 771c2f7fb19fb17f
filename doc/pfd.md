# Phase-frequency detector

The PFD is a tri-state detector built from CML gates: two master-slave flip-flops with their data
tied high, clocked by ref and div, and a reset path made of an AND gate and three buffers that
injects current into all four latches. Its outputs are converted to CMOS and drive the pump's pairs
through inverters whose supplies are replicas of the pump's on-levels. The design follows the
differential PFD of the thesis "A Frequency Synthesizer with Frequency Divider and Frequency
Multiplier for Spur Reduction" (sections 4.2 and 5.1), with resistor tails where the headroom allows.

## Gates

All CML gates run at 25 uA with 15.6 kOhm res_high_po loads, a 0.4 V swing below VDD (the upper
level). Two kinds of tail are used:

- Single-level gates (the CMOS-to-CML input buffers, the reset delay buffers and the reset injection
  pairs) have resistor tails. Their common source sits near 0.9 V, so a 33 kOhm resistor sets the
  current to within the spread of one threshold.
- Two-level gates (the four latches and the AND) have 25 uA mirror tails from ib. Their lower pair is
  driven from the follower level, about 0.7 V below the upper level, and leaves the tail only 0.3 V,
  too little for a resistor to define the current.

Low-threshold source followers (10 uA for the clocks, 20 uA for the flip-flop outputs) shift the
upper level down to drive the clock pairs, the AND's lower pair and the converters.

The master latch has no data pair: while its clock is low the clock pair pulls the complement output
down directly. Reset injects 40 uA (more than the latch current) into the true output of every latch,
so both flip-flops clear whatever their clocks are doing, and the master also clears while it holds.
hold (CMOS, high active) adds 40 uA into the complement of the AND output, which then reads as a
reset for as long as hold is high.

## Outputs

Each flip-flop output drives two five-transistor amplifiers (30 uA), one for each polarity, so the
true and complement CMOS signals have the same delay. A taper of three inverters follows each. The
last stage sets the levels for the pump:

| output | low | high | driver |
|---|---|---|---|
| dn, dnb | 0 V | NMOS rail, about 1.1 V | inverter with its PMOS source and well on the rail |
| up, upb | PMOS rail, about 0.5 V | VDD | inverter with its NMOS source on the rail |
| upc, dnc | 0 V | VDD | CMOS copies for the lock window |

up is above upb while the pump sources current, and dn is above dnb while it sinks. Each rail is a
replica stack: 100 uA through a half-width copy of the pump's switch and a resistor that sets the
tail level (3.5 kOhm for the NMOS pair, tail near 0.35 V, and 2.4 kOhm for the PMOS pair, tail near
VDD - 0.24 V), with a 5.5 pF MIM capacitor. The drivers draw about 15 uA from each rail on average
while the clocks run, so the rails sit 60 to 80 mV closer together in operation than when held. The
pump copies the on-level from the same lines, so its mirrors follow the rails.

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

Schematic. The lock figures come from `benches/pfdcp.py`, run outside signoff with corner headers
built like signoff's (same model files, temperature and supply, mismatch off), with refbuf, the bias
block, the pump, the filter and the vco cell. The delays come from a scratch run of the same deck at
the locked offset with the internal nodes written out.

| corner | AND (ps) | reset chain (ps) | min pulse at the pump (ps) | static offset (ps) | power (mW) |
|---|---|---|---|---|---|
| tt | 146 | 257 | 580 | +1 | 1.56 |
| slow | 226 | 327 | 760 | +40 | 1.19 |
| fast | 60 | 207 | 401 | -58 | 2.05 |

The reset chain is the three buffers from the AND output to the injection gates, and the AND delay
runs from the later flip-flop output to the AND output. The minimum pulse is the width of up at the
pump in lock (up - upb through zero). The static offset is the divided edge against the reference
edge at the pfd inputs that gives zero net charge; it is negative when the divided edge comes first.

The net charge a cycle against the offset, with the pump output held at 0.9 V (scratch runs of the
bench's first-pass deck at tt, hold released just before the leading edge):

| offset (ns) | -8.8 | -8 | -4 | -0.5 | +0.5 | +4 | +8 | +8.8 |
|---|---|---|---|---|---|---|---|---|
| charge (fC) | -1584 | -1429 | -638 | -110 | +94 | +549 | +1173 | +1282 |

The characteristic is monotonic from -8.8 to +8.8 ns of the 10 ns period and has no dead band: the
slope through zero is 204 fC/ns (Icp is 201 uA), because both outputs reach full level before every
reset. At 9.3 ns the detector slips a cycle, since the next edge arrives during the reset. Between
0.5 and 8 ns the slope falls to 130 to 200 fC/ns, because the pump's dummy node does not recover
between long one-sided pulses (see the failure notes); in lock the pulses are short and the slope is
the one through zero.

## Reference spur

`benches/pfdcp.py` first finds the divided-edge offset that gives zero net charge with the pump held at
vmid, then runs 16 cycles with the pump into the filter (its vtune node loaded by the vco's input
capacitance from an AC run of the vco cell, plus 30 fF of wire). The ripple is taken over the last 8
cycles with the drift removed. Kvco comes from two short runs of the vco cell and coil at the locked
vtune plus and minus 25 mV, band 8, VREG 1.3 V from a bench source, each tank side loaded with 72 fF.
The spur is 20 log10(Kvco A / (2 fref)) with A the 100 MHz component of vtune.

| corner | spur (dBc) | vtune ripple (mV p-p) | Kvco (MHz/V) |
|---|---|---|---|
| tt | -93.9 | 0.129 | 156.0 |
| slow | -98.7 | 0.156 | 133.5 |
| fast | -91.7 | 0.321 | 170.2 |

`signoff sim signoff/sikspreadclock.toml pfdcp --corner tt --samples 0 -j 1` gave -94.5 dBc, 0.124 mV,
152.1 MHz/V, an offset of -6 ps and a minimum pulse of 558 ps, with the cells as they stood in the
build at that time. It took 4.3 minutes of CPU. Two mismatch samples of the bench at tt (outside
signoff, mismatch on, seeds 1 and 2) gave -97.0 and -94.2 dBc, with offsets of -10 and 0 ps.

Power is above the 1.1 mW budget at every corner. It goes to the 13 CML gates, the 4 converters and
the two 100 uA rail replicas.

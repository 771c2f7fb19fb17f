# Lock window

The lock window flags each reference cycle whose phase error is larger than about 1.1 ns. A capacitor
ramp runs while exactly one of upc and dnc is high, so it measures the width of upc XOR dnc. A CMOS
inverter compares the ramp with its own threshold, and a latch takes the comparator's output while the
PFD holds both inputs high. inwin is high when the last cycle's error was inside the window.

The ramp current is not set by ib alone. A slope from ib and a MIM capacitor would move by about
+35 % at slow and −26 % at fast, because ib follows 1/R of res_high_po and the resistor and the
MIM sit high together at slow and low together at fast. That is far outside the 1.0–1.2 ns the
window is allowed. A replica ramp is instead servoed to the reference period, which is the only
accurate time on the chip, and the window ramp copies it nine times faster.

## Circuit

- **Gates.** idle is NOR(upc, dnc) and both is NOR(upcb, dncb). The source switch MW2 closes when
  idle falls at the first edge and the drain switch MW1 opens when both rises at the second edge,
  so vw rises only over the XOR width. MW1 sits on the drain side so that no charge reaches vw once
  it has opened. MW4 resets vw while idle is high.
- **Window ramp.** Nine units of MW3 (gate pg) charge CW.
- **Comparator and latch.** MC1 and MC2 form an inverter on vw. The clocked inverter ML1 to ML6 is
  open only while upc and dnc are both high, that is during the PFD reset, when vw has stopped. The
  keeper ML9 and ML10 (L 6 um) holds the result, and ML7 and ML8 drive inwin.
- **Replica.** One unit MR3 charges CR through always-on copies of the two switches (MR1, MR2), so
  its drops match those of the window units. MR4 copies the comparator's gate load onto vr.
- **Sequence.** When upc and dnc fall together, idle rises. MR5 and MR6 connect vr to vc while idle
  and i2 are high, then MR7 and MR8 reset vr while i3 and i4 are high. The slow falls of i2 and i4
  (L 3 um NMOS) set the share and reset widths. The replica therefore charges from one fall of upc
  and dnc to the next, and the mean of that time is exactly the reference period less the reset.
- **Servo.** Each share moves vc (on CH) toward the replica's final level. The servo inverter MV1 and
  MV2 has the comparator's P to N ratio and is loaded by a gate, as the comparator is. Its output
  drives the long-gate inverter MV5 and MV6, which adds a trim current to the master diode MV4 on top
  of the fixed part MV3, a mirror of ib. The loop settles when vc sits at the servo inverter's
  threshold and the replica ends there too. The window ramp, nine times faster on a capacitor of
  similar size, then reaches the comparator threshold after about a ninth of the period.

The block has 49 transistors (73 unit devices, since MW1, MW2 and MW3 are nine units each) and three
MIM capacitors. The earlier version, a servo with a separate charge pump, pulse generator and flag
logic, had 149.

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| upc, dnc | in | CMOS copies of the PFD's up and dn |
| ib | in | 10 uA sourced by the bias block into MB1 |
| inwin | out | high when the last cycle's error was inside the window, to the logic |

inwin changes while the PFD holds both inputs high after the later edge, and holds until the next
cycle. The lock detector samples it on the next clk_ref edge through one flop.

## Results

Schematic window, extracted PFD. Two benches measure the window.

- `lockwin` drives ref and div into the pfd through 50 ohm with 80 ps edges, loads each pump output
  with 20 fF and inwin with 20 fF, and feeds ib from the bias block. It runs 80 cycles of ±0.3 ns to
  let the servo settle from its DC state, then sweeps the error from 0.98 to 1.24 ns in 20 ps steps,
  alternating in sign. Each threshold is the midpoint between the last error read inside and the
  first read outside. Power is the block's mean supply current after settling times VDD.
- `lockwin_held` drives the pfd as the top level does: ref through 50 ohm and refbuf from a source
  with 1 ns edges, div through two sky130_fd_sc_hd__inv_2 from a source with 60 ps edges, the top
  level's wire and pin loads, and hold through a kit buf_2, released at 60 ns. The pump is 20 fF on
  each output. A short run first measures the refbuf path's delay over the inverter path, and the
  divided source is offset by it. After 100 cycles of ±0.3 ns, each of 0.80, 1.15, 1.21, 1.25 and
  1.30 ns is held for 40 cycles with the divided edge early, then late, with 6 alternating cycles
  between. The errors are measured at the pfd inputs at VDD/2, inwin is read 0.2 ns before the next
  clk_ref edge, and the figure is the largest held error read inside 32 cycles in a row.

Both use a 40 ps step limit.

| corner | alternating, divided edge early (ns) | alternating, divided edge late (ns) | held, early (ns) | held, late (ns) | power (mW) | held bench (min) |
|---|---|---|---|---|---|---|
| tt | 1.11 | 1.09 | 1.25 | 0.80 | 0.171 | 11.1 |
| slow | 1.05 | 1.07 | no value | no value | 0.186 | 10.7 |
| fast | 1.13 | 1.09 | 1.25 | 1.15 | 0.174 | 12.0 |

Every figure of the table is from the clean-clone CI run of 502fdb4 (the alternating ones are the
same as in the run of f654776, and the held ones as in `signoff sim ... lockwin_held --corner C` on
1b61b51). The held bench's time is its run folder's wall time in that run, one thread a run. Held with the divided edge early, 1.21 ns read inside 40 of 40 cycles at all three
corners. At slow inwin sat between 30 and 70 % of the supply at one read of the -1.25 ns block, so
the held bench has no value there. At tt 1.15 ns held with the divided edge late read outside from
the first cycle.

The held windows are wider than the alternating ones and lean to the early side, for two reasons:

- The replica's charge time runs from one fall of upc and dnc to the next, so it follows every
  change of the error, and the servo carries each change into the next windows. Alternating errors
  read a window about 0.1 ns narrower than held ones.
- The pfd's delay from div to dnc grows with the div edge's transition time. With the inverters'
  424 to 554 ps rises on clk_div against refbuf's 52 to 82 ps on clk_ref, dnc comes 59, 92 and 125 ps
  later than upc at fast, tt and slow, which widens the early side and narrows the late one.

At the crossings of the locked corners that the specification's ranges allow
(`signoff sim benches/crossings.toml lockwin ... --samples 0 -j 1` on 1b61b51, both decks run as
one bench, 2104 s of CPU for the four):

| crossing | process, VDD, temp, passives | alternating, early (ns) | alternating, late (ns) | held, early (ns) | held, late (ns) | power (mW) |
|---|---|---|---|---|---|---|
| slow_cold | ss, 1.71 V, -40 C, high | no result | no result | not run | not run | no result |
| fast_hot_low | ff, 1.71 V, 125 C, low | 1.13 | 1.13 | no result | no result | 0.161 |
| slow_passives_low | ss, 1.71 V, 125 C, low | 1.05 | 1.05 | no result | no result | 0.154 |
| fast_passives_high | ff, 1.89 V, -40 C, high | 1.17 | 1.13 | 1.30 | 1.21 | 0.198 |

At slow_cold inwin was undecided when the logic samples it in the alternating sweep's +1.10 ns cycle
(0.94 us), so that run stopped before its held deck. The held deck stopped on an undecided read in
the +1.15 ns block at fast_hot_low (after 6 cycles inside) and at the first cycle of the -1.21 ns
block at slow_passives_low, which then read inside 32 cycles in a row. At fast_passives_high every
held block up to -1.30 ns read inside, so 1.30 ns is the largest the bench tries, not the window.

The rows are window_min_ns ≥ 1.0, window_max_ns ≤ 1.2 and held_inside_max_ns ≤ 1.2, with
lockwin_power_mw against the 0.2 mW budget.

## Sensitivities

- The window depends on how long the PFD holds both inputs high, because the comparator keeps
  resolving while the latch is open. In scratch decks at tt with ideal inputs and an earlier sizing
  (CW 7 by 6.5 um, otherwise the present comparator and latch), a 0.3 ns reset gave 0.97 ns and a
  0.55 ns reset gave 0.88 ns. The present PFD holds about 0.5 to 0.6 ns at tt. A PFD change that
  moves its reset time moves the window, so this bench must be rerun after one.
- The servo settles within about 60 cycles from its DC state (scratch decks, tt, ideal inputs), so
  the window is short for the first few hundred nanoseconds after power-up.
- While the error alternates in sign, vc steps by about 1 mV between cycles at tt and 3 mV at fast
  with ±1.09 ns, because the replica's charge time follows the falls of upc and dnc, and the ramp's
  slope moves about 2.5 % per mV of vc (scratch decks at fast).
- Mismatch has not been run. The window rests on the matching of MW3 to MR3, CW to CR, and the
  comparator to the servo inverter.

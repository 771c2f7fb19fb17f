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

Schematic. `signoff sim signoff/sikspreadclock.toml lockwin --corner C` with lockwin, pfd and bias.
The bench drives ref and div into the pfd through 50 ohm with 80 ps edges, loads each pump output
with 20 fF and inwin with 20 fF, and feeds ib from the bias block. It runs 80 cycles of ±0.3 ns to
let the servo settle from its DC state, then sweeps the error from 0.98 to 1.24 ns in 20 ps steps,
alternating in sign. Each threshold is the midpoint between the last error read inside and the first
read outside. Power is the block's mean supply current after settling times VDD.

| corner | divided edge early (ns) | divided edge late (ns) | power (mW) | CPU (s) |
|---|---|---|---|---|
| tt | 1.13 | 1.13 | 0.168 | 100 |
| slow | 1.11 | 1.13 | 0.183 | 65 |
| fast | 1.15 | 1.13 | 0.169 | 88 |

The step limit is 40 ps. The sources' breakpoints and the error control set the steps at each edge,
and between edges nothing moves but the servo's charge. The earlier figures of this note, made with a
10 ps limit on the same schematics, had the same windows at all three corners and powers within
0.001 mW, and the clean-clone CI run of the first loop spent 23 core-minutes on the bench over the
three corners. CPU times (user plus system, one thread) were taken on a shared machine and vary
with its load. The bench stores only the vectors it writes (ngspice save), and a rerun at tt with that
gave the same figures in 69 s.

At the crossings of the locked corners that the specification's ranges allow
(`signoff sim benches/crossings.toml lockwin --corner ... -j 1`, schematic, 40 ps step limit,
373 s of CPU for the four):

| crossing | process, VDD, temp, passives | divided edge early (ns) | divided edge late (ns) | power (mW) |
|---|---|---|---|---|
| slow_cold | ss, 1.71 V, -40 C, high | no result | no result | no result |
| fast_hot_low | ff, 1.71 V, 125 C, low | 1.17 | 1.17 | 0.159 |
| slow_passives_low | ss, 1.71 V, 125 C, low | no result | no result | no result |
| fast_passives_high | ff, 1.89 V, -40 C, high | 1.19 | 1.17 | 0.195 |

At both ss crossings inwin was undecided (between 30 and 70 % of the supply) when the logic samples
it, in the cycle whose error lies at the threshold: +1.10 ns at slow_passives_low (0.94 us) and
-1.18 ns at slow_cold (1.03 us). The bench fails such a run, so the window there is not measured.
slow_passives_low failed the same way with a 10 ps step limit (scratch rerun of the bench on the
crossing's header and netlist). At fast_passives_high the wider side is 10 ps and the power
5 uW inside their limits. See the failure note on the undecided output.

We propose the rows window_min_ns ≥ 1.0 and window_max_ns ≤ 1.2 on this bench, and keep
lockwin_power_mw printed against the 0.2 mW budget.

## Sensitivities

- The window depends on how long the PFD holds both inputs high, because the comparator keeps
  resolving while the latch is open. In scratch decks at tt with ideal inputs and an earlier sizing
  (CW 7 by 6.5 um, otherwise the present comparator and latch), a 0.3 ns reset gave 0.97 ns and a
  0.55 ns reset gave 0.88 ns. The present PFD holds about 0.5 to 0.6 ns at tt. A PFD change that
  moves its reset time moves the window, so this bench must be rerun after one.
- The servo settles within about 60 cycles from its DC state (scratch decks, tt, ideal inputs), so
  the window is short for the first few hundred nanoseconds after power-up.
- While the error alternates in sign, vc steps by about 1 mV between cycles at tt, because the
  replica's charge time follows the falls of upc and dnc. The 2 um share switches keep the gain per
  cycle well below one, so the windows for an early and a late divided edge stay close at fast, where the gain is highest.
- Mismatch has not been run. The window rests on the matching of MW3 to MR3, CW to CR, and the
  comparator to the servo inverter.
- The crossings of the corners (slow and cold, fast and hot at low supply) have not been run.

# Regulator

The regulator supplies the oscillator's centre tap at 1.3 V from VDD through a PMOS pass device.
The error amplifier has two stages. The first is an LVT PMOS pair (M10, M11) with an NMOS mirror
load (M19, M20). The second is M15, which sinks 140 uA from the diode M16. The pass device M18 is
32 times M16, so M15 and the mirror together form a transconductance of about 48 mS from n1 to the
output. The output divider (R2, R3) halves vreg onto the pair, which compares it with the filtered
reference vf.

The pass gate pg is the diode's own node, so it sits a fixed Vsg below VDD whatever the supply
does. Ripple on VDD then reaches the output only through the output conductance of M18 and M15,
about 1.2 mS in all, rather than through the 40 mS transconductance of the pass device. This is what
makes 36 dB at 1 MHz reachable with on-chip capacitance.

- The second stage does not invert, so a Miller capacitor from vreg to n1 would give positive
  feedback. C2 (0.35 pF) goes to the diode side o1 instead, and the load mirror inverts its current
  into n1. M12 and M13 add 40 uA to each side of the load, so o1 is low enough in impedance for C2
  to act as a current source up to the crossover.
- C4 (0.7 pF on n1) and C2 together set the crossover near 25 to 45 MHz. Without C4 the inner loop
  through C2 crossed over at 350 to 600 MHz and the regulator oscillated (see the failure notes).
- C3 (99 pF) is the output capacitor. The loop gain at 1 MHz grows with it because the output pole,
  the conductance of M18 over C3, then falls below 1 MHz.
- R1 (490 kOhm) and C1 (10 pF) filter vref at 33 kHz. The bias block's vref carries -31 to -35 dB
  of the supply ripple at 1 MHz, which the divider would double at the output. M3 shorts R1 while
  en is low, and the bias block's 17 kOhm vref charges C1 through it in a time constant of 0.17 us.
  The logic enables the regulator 1.5 us after the bias, so vf has settled before the regulator
  starts. Once en is high, R1 C1 (4.9 us) would take tens of microseconds to correct any error left
  on C1.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| en | in | CMOS, high enables |
| vref | in | 0.655 V from the bias block |
| ib | in | 10 uA from the bias block into the diode M4 |
| vreg | out | 1.3 V, 4.5 mA into the oscillator's centre tap |

en low pulls pb and pg to VDD and n1 to VSS. The pass device and both amplifier stages are then off,
and vreg falls through the divider.

## Results

Bench ldo (schematic, `signoff sim signoff/sikspreadclock.toml ldo --corner CORNER`). VDD carries a
20 mV, 1 MHz sine, the oscillator runs in band 8 with vtune at 0.9 V, and the rejection is taken
over one ripple cycle after 0.3 us. The fit takes out an offset, a linear drift and the second and
third harmonics with the tone. The step limit is 10 ps (40 points a cycle of the oscillator).

| corner | psrr_1mhz_db | vreg_v | iload_ma | ldo_power_mw | vco_ghz | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 43.3 | 1.336 | 1.77 | 0.30 | 2.465 | 177 |
| slow | 40.8 | 1.342 | 1.46 | 0.23 | 2.340 | 104 |
| fast | 45.1 | 1.325 | 2.12 | 0.38 | 2.595 | 124 |

The figures are from the present oscillator, which draws 1.5 to 2.1 mA against 3.6 to 5.2 mA for
the one the regulator was designed with (38.3, 35.7 and 40.3 dB then). The load current follows the
bias current of the oscillator, which goes as 1/R of res_high_po. ldo_power_mw is the regulator's
own supply current (its VDD pin less the load current) times VDD. The rejection at slow is 4.8 dB
above the 36 dB in the plan's budget and 10.8 dB above the specification's 30 dB. CPU times (user plus
system, one thread) were taken on a shared machine and vary with its load. The bench stores only the
vectors it writes (ngspice save), and a rerun at tt with that gave the same figures in 122 s.

The bench used to fit two ripple cycles with an 8 ps step limit. Both settings were run at tt on the
same header and netlist: 43.23 dB and 2.468 GHz for two cycles at 8 ps (plain ngspice, 265 s of
CPU), 43.30 dB and 2.465 GHz for one cycle at 10 ps (`signoff sim`). The load current agreed within
0.1 %.

The same bench at the crossings of the locked corners that the specification's ranges allow
(`make crossings BENCH=ldo`, run as `signoff sim benches/crossings.toml ldo --corner ... -j 1`,
schematic, 586 s of CPU for the four):

| crossing | process, VDD, temp, passives | psrr_1mhz_db | vreg_v | iload_ma | ldo_power_mw | vco_ghz |
|---|---|---|---|---|---|---|
| slow_cold | ss, 1.71 V, -40 C, high | 46.6 | 1.324 | 1.60 | 0.26 | 2.362 |
| fast_hot_low | ff, 1.71 V, 125 C, low | 43.1 | 1.348 | 1.94 | 0.31 | 2.574 |
| slow_passives_low | ss, 1.71 V, 125 C, low | 40.3 | 1.346 | 1.95 | 0.31 | 2.581 |
| fast_passives_high | ff, 1.89 V, -40 C, high | 45.4 | 1.324 | 1.60 | 0.29 | 2.362 |

The rejection holds at every crossing, lowest at ss and 125 C with the low passives.

Loop gain, broken at the gate of M15 (which every loop passes), with an ideal 4.5 mA load and 2 pF.
Scratch AC and transient decks used the signoff corner headers and the xschem netlists of the
regulator and the bias block.

| corner | temp (C) | loop gain (dB) | at 1 MHz (dB) | unity gain (MHz) | phase margin (deg) | gain margin (dB) | AC rejection at 1 MHz (dB) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 46.0 | 43.0 | 36 | 48 | 19.5 | 38.2 |
| slow | 125 | 41.6 | 37.7 | 25 | 53 | 18.5 | 34.3 |
| slow | -40 | 47.0 | 43.4 | 36 | 51 | 19.2 | 37.5 |
| fast | -40 | 48.5 | 46.5 | 45 | 43 | 18.9 | 40.9 |
| fast | 125 | 43.6 | 41.3 | 36 | 46 | 18.1 | 40.5 |

A 0.5 mA load step (4.5 to 4.0 mA in 1 ns) overshoots by 21 mV at tt, 25 mV at slow and 125 C and
18 mV at fast and -40 C, and settles within 80 ns with a single overshoot.

## Start-up

Bench startup (schematic, `signoff sim signoff/sikspreadclock.toml startup --corner CORNER` on
commit 6ad3b07, with the same figures at tt and fast in the clean-clone CI run of 207a7f0). The
bias block and the regulator start from their enables, driven through the top level's kit buffers
with en_reg 150 clk_ref cycles after en_bias, as the logic drives them. A resistor stands for the
oscillator's DC draw, taken from an operating point of the oscillator cell (within 2 % of the
oscillating draw of the ldo bench). The figure is VREG's largest departure from its settled level
over the band search's counts, from the first count 1.24 us after en_reg to closure at 15.14 us.

| corner | VREG error over the counts (mV) | settled VREG (V) | load (mA) | CPU (s) |
|---|---|---|---|---|
| tt | 0.81 | 1.3367 | 1.746 | 7.8 |
| slow | 0.61 | 1.3413 | 1.453 | 8.5 |
| fast | 0.17 | 1.3267 | 2.084 | 8.8 |

The same bench at the crossings (`signoff sim benches/crossings.toml startup`) gave 3.48 mV at
slow_cold, 0.66 at fast_hot_low, 0.61 at slow_passives_low and 1.78 at fast_passives_high. The row
startup_vreg_settled allows 5 mV, about 1 MHz of pushing or a tenth of a search count.

Not run yet: start-up with the oscillating cell as the load, light load, and mismatch.

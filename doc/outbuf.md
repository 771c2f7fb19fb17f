# Output buffer

The output buffer turns the tank swing into the CMOS output clock. A CML pair isolates the tank,
each of its two outputs drives a chain of two AC-coupled inverters, the two chains are tied by weak
cross-coupled inverters, and an output stage takes one phase into the load of 200 fF plus wire.
All figures below are schematic.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| inp, inn | in | VCO outp and outn (tank nodes, DC near VREG), AC-coupled inside |
| ib | in | 20 uA sourced by the bias block, into the diode M1 |
| out | out | CMOS clock in phase with inp, into 200 fF plus wire |

## Design

- The pair (W 4 um) has a 280 uA tail (14 units of the ib diode) and 3.2 kOhm loads, so each
  output swings about 0.9 V. Its gates are AC-coupled through 4.5 x 4.5 um MIMs without attenuation
  and biased about 0.3 V above the ib diode, so 0.3 V of tank swing already switches it nearly
  fully and the CML swing hardly follows the tank amplitude.
- Every inverter has a 3.8 to 1 PMOS to NMOS ratio. A shorted replica of the first inverter at 0.4
  of its width gives the trip point, and each AC-coupled inverter input is biased there through
  20 kOhm. The coupling MIMs (7 x 7 um ahead of the first inverter, 8 x 8 um ahead of the second)
  are large against the gates, so most of the swing reaches them.
- At ss, -40 C and 1.71 V the NMOS and PMOS thresholds together come close to the supply, so an
  inverter held at its trip point carries almost no current and works only as a slow small-signal
  amplifier. The large CML swing is what makes the first inverters switch there. At ff, 125 C and
  1.89 V the same stages draw the most, so the chain is kept small (first inverters 7.2 / 1.9 um).
- A single-ended CML output is not symmetric about its mean, and each inverter's rising and falling
  delays differ. Both phases run through chains of two inverters, and weak cross-coupled inverters
  (3.8 / 1 um) put each edge midway between a rising and a falling edge of the two phases, which
  cancels both skews.
- The second inverter of the inn phase (22.8 / 6 um) drives the output stage (32 / 12.5 um)
  directly, so out is in phase with inp. It is three times the second inverter of the inp phase
  (7.6 / 2 um), which carries only the cross-coupled pair. With both at the same size the edges on
  the driver's gate were slow at ss and -40 C, the driver's low trip point (its NMOS is wider than
  3.8 to 1) cut the high time, and the duty settled at 42 %. The output NMOS width sets the duty
  midway between ss at -40 C (lowest) and ss at 125 C (highest).
- The buffer has 20 transistors. The inn phase's second-stage NMOS are two devices of 3 um,
  because the 5 to 7 um bin fails at fast and cold.

## Testbench

The outbuf bench (benches/outbuf.py) runs the buffer with the bias block from a differential sine on
1.3 V through 150 Ohm a side. The load is 250 fF (the specified 200 fF and 50 fF of wire). One
transient runs six cases in turn: 2.46 and 2.58 GHz at 0.3 V peak a side, then both rates at 0.6 V
and at 0.9 V. Each change of rate or swing falls on a zero crossing of the tank, with the phase
continuous. The first case settles 200 ns and each later one 5 ns, and each is measured over the
next 30 periods. Duty is the high time at VDD/2 over the period, for every period. Rise and fall
times are 10 to 90 %. Power is the buffer's supply current times VDD over the window. The input
capacitance is the imaginary part of the input admittance at the fundamental, a side. The rows
run at -40 and 125 C at every corner.

The first case settles long because at ss and -40 C the duty keeps moving for about 200 ns after the
swing starts. A scratch run of one case at ss, -40 C, 2.58 GHz and 0.3 V read 56 % at 20 ns, 49 % at
66 ns, 46.2 % at 140 ns and 45.8 % from 220 to 500 ns. With a first settle of 60 ns the bench read
46.97 % at the slow corner and -40 C, against 45.56 % with 200 ns. The later cases moved by at most
0.6 points between the two. The step limit is 40 points a period at the higher rate.
Against 50, the duty moved by at most 0.07 points and the edges by at most 0.9 ps (slow corner,
both temperatures).

## Results

`signoff sim signoff/sikspreadclock.toml outbuf --corner C` and `make crossings BENCH=outbuf`
(`signoff sim benches/crossings.toml outbuf --corner ... -j 1`), schematic, worst over both rates
and the three swings. The crossings take the rows' temperatures, so each runs at -40 and 125 C.

| corner | temp (C) | duty_pct_min | duty_pct_max | rise_ps | fall_ps | power_mw | input_cap_ff |
|---|---|---|---|---|---|---|---|
| tt | -40 | 48.0 | 49.8 | 111.1 | 79.0 | 4.14 | 6.4 |
| tt | 125 | 51.8 | 52.6 | 110.7 | 100.7 | 4.36 | 6.1 |
| slow | -40 | 45.6 | 49.5 | 156.6 | 111.7 | 3.39 | 6.2 |
| slow | 125 | 52.2 | 54.0 | 133.3 | 121.5 | 3.58 | 6.0 |
| fast | -40 | 48.5 | 49.3 | 94.0 | 69.0 | 4.83 | 6.6 |
| fast | 125 | 50.7 | 51.1 | 100.2 | 87.4 | 5.30 | 6.3 |
| fast_hot_low | -40 | 47.6 | 48.8 | 107.8 | 76.8 | 3.85 | 6.7 |
| fast_hot_low | 125 | 50.5 | 51.2 | 109.6 | 95.2 | 4.11 | 6.4 |
| slow_passives_low | -40 | 46.5 | 49.5 | 162.8 | 119.0 | 3.53 | 6.6 |
| slow_passives_low | 125 | 52.0 | 53.3 | 133.7 | 122.7 | 3.69 | 6.3 |
| fast_passives_high | -40 | 48.8 | 49.7 | 93.8 | 69.0 | 4.71 | 6.2 |
| fast_passives_high | 125 | 51.0 | 51.6 | 99.9 | 87.3 | 5.18 | 6.0 |

The crossing slow_cold (ss, 1.71 V, resistors and capacitors high) is the slow corner at -40 C and
gave the same figures. Every row holds at every corner, temperature and crossing. CPU time (user
plus system, one thread) was 45 s at tt, 43 s at slow and 47 s at fast for both temperatures, and
155 s for the eight crossing runs. The bench stores only the vectors it writes (ngspice save), and a rerun at
tt with that gave the same figures.

Power is highest at 2.58 GHz and 0.3 V, where the pair is least switched. The first revision drew
6.21 mW at ff, 1.89 V and 125 C (scratch run of its bench deck), which no row covered while the rows
ran at each corner's own temperature.

A scratch deck of an earlier revision (20 uA current source, 2.5 GHz tank at 0.6 V, 250 fF, 21 ns,
trapezoidal integration with an 8 ps step limit, one thread, tt) gave 135 circuit equations and
8426 Newton iterations at 2635 time points, so the buffer is a small part of the loop's cost.

## Open items

- The duty at ss and -40 C with 0.3 V of swing is 0.56 points inside the row, and the power at ff,
  1.89 V and 125 C 0.10 mW inside the plan's budget.
- Mismatch has not been run.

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

- The pair (W 4 um) has a 160 uA tail and 3.2 kOhm loads. Its gates are AC-coupled through
  4.5 x 4.5 um MIMs without attenuation and biased about 0.3 V above the ib diode, so 0.3 V of tank
  swing already switches it fully and the CML swing does not follow the tank amplitude.
- Every inverter has a 3.8 to 1 PMOS to NMOS ratio. A shorted replica of the first inverter at
  half width gives the trip point, and each AC-coupled inverter input is biased there through
  20 kOhm. Each stage therefore switches where its input crosses its own mean. The coupling MIMs
  (7 x 7 um ahead of the first inverter, 8 x 8 um ahead of the second) are large against the gates,
  so most of the swing reaches them.
- A single-ended CML output is not symmetric about its mean, and each inverter's rising and falling
  delays differ. Both phases run through identical chains of two inverters (11.4 / 3 and
  19 / 5 um), and weak cross-coupled inverters (a quarter of the second stage) put each edge midway
  between a rising and a falling edge of the two phases, which cancels both skews.
- The second inverter of the inn phase drives the output stage (38 / 13 um) directly, so out is in
  phase with inp. The output NMOS is wider than the 3.8 to 1 ratio gives, so the output's rising
  and falling delays into 250 fF match and the duty stays centred. The other phase carries only the
  cross-coupled inverters, and the cross-coupling absorbs the difference in load.
- The buffer has 20 transistors. The second-stage NMOS are two devices of 2.5 um, because the
  5 to 7 um bin fails at fast and cold.

## Testbench

The outbuf bench (benches/outbuf.py) runs the buffer with the bias block from a differential sine on
1.3 V through 150 Ohm a side, at 2.46 and 2.58 GHz and at 0.3, 0.6 and 0.9 V peak a side. The load is
250 fF (the specified 200 fF and 50 fF of wire). Each run settles 10 ns and is measured over the next
30 periods. Duty is the high time at VDD/2 over the period, for every period. Rise and fall times
are 10 to 90 %. Power is the buffer's supply current times VDD. The input capacitance is the
imaginary part of the input admittance at the fundamental, a side.

## Results

`signoff sim signoff/sikspreadclock.toml outbuf --corner C`, schematic, worst over both
frequencies and the three swings.

| figure | tt | slow | fast |
|---|---|---|---|
| duty_pct_min | 49.4 | 49.1 | 49.4 |
| duty_pct_max | 51.6 | 52.9 | 50.2 |
| rise_ps | 98.8 | 131.0 | 82.3 |
| fall_ps | 85.3 | 123.1 | 67.7 |
| power_mw | 4.41 | 3.78 | 5.10 |
| input_cap_ff | 5.4 | 5.2 | 5.7 |

Power is highest at 0.9 V of swing and 2.58 GHz. The first revision (24 transistors, with a
predriver and a dummy predriver) drew 5.61 mW at fast.

A scratch deck of the buffer alone (20 uA current source, 2.5 GHz tank at 0.6 V, 250 fF, 21 ns,
trapezoidal integration with an 8 ps step limit, one thread, tt) gave 135 circuit equations and
8426 Newton iterations against 157 and 8735 for the first revision, both at 2635 time points. The
analysis time was 0.45 to 0.89 s for either revision over five runs each on the shared machine, so
the buffer is a small part of the loop's cost either way.

## Open items

- At slow and -40 C (scratch deck, 20 uA for ib, 2.46 GHz, 0.3 V a side) out swings only from 0.05
  to 1.24 V, because the first inverter no longer reaches full swing. The first revision gave no
  output edge at all there. Fast and hot at low supply is not run yet.
- The duty limit of 45 to 55 % is the architecture's budget. No row holds it yet.

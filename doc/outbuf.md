# Output buffer

The output buffer turns the tank swing into the CMOS output clock. A CML pair isolates the tank,
each of its two outputs drives a chain of two AC-coupled inverters, the two chains are tied by weak
cross-coupled inverters, and a predriver and driver take one phase into the load of 200 fF plus
wire. All figures below are schematic.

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
  20 kOhm. Each stage therefore switches where its input crosses its own mean.
- A single-ended CML output is not symmetric about its mean, and each inverter's rising and falling
  delays differ. Both phases run through identical chains, and the cross-coupled inverters (a
  quarter of the second stage) put each edge midway between a rising and a falling edge of the two
  phases, which cancels both skews. A dummy predriver loads the other phase like the real one.
- The predriver (22.8/6 um) and driver (52/14 um) give edges of 63 to 108 ps into 250 fF.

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
| duty_pct_min | 47.9 | 48.0 | 49.4 |
| duty_pct_max | 49.8 | 50.0 | 50.2 |
| rise_ps | 75.6 | 92.4 | 63.9 |
| fall_ps | 79.4 | 107.8 | 63.2 |
| power_mw | 4.97 | 4.33 | 5.61 |
| input_cap_ff | 5.6 | 5.4 | 5.8 |

Power is highest at 0.9 V of swing and 2.58 GHz. Each corner takes about 20 s of CPU.

## Open items

- The crossings of the specification (slow and cold, fast and hot at low supply) are not run yet.
- The duty limit of 45 to 55 % is the architecture's budget. No row holds it yet.

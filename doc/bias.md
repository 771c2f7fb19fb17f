# Bias

The bias block is a current-mode bandgap (Banba type) built from two vertical PNPs and res_high_po.
Two equal cascoded PMOS currents feed node a (Q1, area 1, with R2 + R3 to ground) and node b (R1 in
series with Q2, area 8 as eight unit PNPs Q2a to Q2h, each its own instance, with R4 + R5 to
ground). The kit's PNP subcircuit draws its bf and is mismatch per instance (scaled by 1/sqrt of
its mult), so in the mismatch samples each of the eight has its own draw. An amplifier holds a and b equal, so each branch carries

    I0 = Vbe / (R2 + R3) + VT ln 8 / R1

With R2 + R3 = 10 R1 the product I0 R is flat over temperature, and every current the block hands
out goes as 1/R of res_high_po. The loop filter's R1 is the same resistor, so Icp R1 tracks the
resistor corner and its temperature coefficient.

- R1 is 26 kOhm (W 1, L 79.3) and R2 + R3 is 258 kOhm. I0 is 4.8 uA at tt.
- The amplifier compares the taps at 0.7 of R2 + R3 and R4 + R5 rather than a and b. At -40 C the
  emitters sit at 0.82 V and at 125 C at 0.52 V, and no single input level keeps both the LVT pair
  and its tail saturated over that span at 1.71 V.
- The amplifier drives M15, which sinks 10 uA from the diode M16 on the mirror gate pg. pg is
  therefore referenced to VDD, and the amplifier output (g2) sits at an NMOS Vgs whatever the
  supply. With the amplifier driving pg directly, the output had to follow VDD and the offset moved
  with it (vref changed by 3.5 % per volt of VDD).
- The core branches and the vref and vmid mirrors are cascoded from pc. M18, a narrow diode fed
  2.5 uA by M17, puts pc 0.26 to 0.48 V below pg. The ib outputs are plain W 2 L 1 units.
- C1 (2.6 pF on g2) is the dominant pole. The second poles are at nodes a and b (about 250 kOhm with
  the PNP capacitance) and on pg.
- vref is 8 I0 (38 uA at tt) into 17 kOhm and vmid is 9.6 uA into 94 kOhm. Both are I0 times a
  res_high_po, so they carry the bandgap's stability and not the resistor's spread.
- The regulator's 10 pF reference filter hangs on vref while the regulator is disabled. The low
  source resistance charges it with a time constant of 0.17 us, so the filter follows vref as the
  block settles and is charged when the logic enables the regulator 1.5 us after the bias.

## Ports

| port | direction | level at tt |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| en | in | CMOS, high enables |
| ib_cp, ib_pfd, ib_mmd, ib_outbuf | out | 20 uA each, sourced into the consumer's diode NMOS |
| ib_vco | out | 50 uA |
| ib_ldo, ib_lockwin | out | 10 uA each |
| vref | out | 0.655 V, 17 kOhm source |
| vmid | out | 0.900 V, 94 kOhm source |

## Enable and start-up

en low drives pg to VDD through M3, holds g2 low through M14 and opens the amplifier's NMOS load
with M13. Without M13 the pair conducts backwards from pg into the load diode and the block draws
37 uA while disabled.

When en rises, M19 pulls x high and M24 charges g2, which turns on M15 and with it every mirror. The
LVT sense M20 releases x once vref passes about 0.35 V. At that point node a is above 0.65 V, so
both PNPs conduct and the amplifier has left the zero-current state.

## Results

Schematic. DC operating point, loop gain (broken at g2), supply rejection (AC on VDD) and an en step
(100 ps edge) with each output into a diode NMOS and vmid loaded with 1 pF. Scratch decks used the
signoff corner headers and the xschem netlist.

| corner | temp (C) | ib_cp (uA) | ib_vco (uA) | vref (V) | vmid (V) | supply (uA) |
|---|---|---|---|---|---|---|
| tt | 27 | 20.02 | 50.04 | 0.6559 | 0.9001 | 226.1 |
| tt | -40 | 20.79 | 51.97 | 0.6536 | 0.8964 | 234.0 |
| tt | 125 | 18.68 | 46.70 | 0.6543 | 0.8988 | 211.5 |
| slow | 125 | 16.51 | 41.28 | 0.6547 | 0.8994 | 186.9 |
| slow | -40 | 18.45 | 46.14 | 0.6541 | 0.8973 | 207.4 |
| fast | -40 | 24.10 | 60.25 | 0.6532 | 0.8956 | 271.6 |
| fast | 125 | 21.75 | 54.38 | 0.6545 | 0.8987 | 246.5 |

| corner | temp (C) | loop gain (dB) | unity gain (MHz) | phase margin (deg) | vref/VDD at 1 kHz (dB) | vref/VDD at 1 MHz (dB) | 1 % settling after en (ns) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 41.3 | 1.78 | 62 | -68.8 | -34.1 | 704 |
| slow | 125 | 37.1 | 1.00 | 70 | -91.8 | -32.0 | 929 |
| slow | -40 | 43.9 | 2.00 | 58 | -65.7 | -32.5 | 947 |
| fast | -40 | 42.7 | 2.82 | 55 | -71.1 | -35.0 | 587 |
| fast | 125 | 29.7 | 1.41 | 68 | -53.4 | -31.3 | 554 |

- Power at tt is 0.41 mW, of which 0.27 mW is the 150 uA delivered to the other blocks and 0.07 mW
  the vref branch.
- The currents move by -18 % and +20 % between slow and fast, which is the resistor corner
  (+14 %, -15 %) plus its temperature coefficient. vref and vmid stay within 0.5 % over every corner
  and temperature.
- The vref and supply columns are from operating points with the vref branch at 8 I0; the other
  columns and the second table were taken with it at I0 into 137 kOhm. A scratch AC deck that
  breaks the loop at g2, run with I0 and with 8 I0 at the five corners, moved the unity gain by at
  most 0.12 MHz and the phase margin by at most 1 degree (its margins read up to 6 degrees above the
  table's, which came from an earlier deck). The settling column has not been run again.
- The settling column is the latest of ib_cp, vref and vmid to stay within 1 % of its final value.
  The peak current during start-up is 4.7 times the final value at fast and -40 C.
- The disabled supply current is 0.14 nA at tt and 2.4 nA at 125 C.
- A supply ramp of 1 us with en tied to VDD starts at tt, slow and fast.

The rejection of vref at 1 MHz is set by the residual ripple of pg relative to VDD (about -48 dB),
because the mirror current moves by gm/I (about 10 per volt) times that ripple. The regulator filters
vref for that reason. Mismatch has not been run. The offset of the amplifier enters through
0.7 VT ln 8 = 38 mV, so 1 mV of offset moves the currents by about 1.1 %.

## Crossings

The ldo bench prints the bias block's figures with the oscillator and regulator as loads
(`signoff sim benches/crossings.toml ldo --corner ... -j 1`, schematic, each output into a diode
NMOS). vref and vmid are the mean over the bench's window with 20 mV of 1 MHz ripple on VDD.

| crossing | process, VDD, temp, passives | ib_vco (uA) | vref (V) | vmid (V) | bias power (mW) |
|---|---|---|---|---|---|
| slow_cold | ss, 1.71 V, -40 C, high | 46.2 | 0.6537 | 0.8973 | 0.303 |
| fast_hot_low | ff, 1.71 V, 125 C, low | 54.4 | 0.6550 | 0.8991 | 0.358 |
| slow_passives_low | ss, 1.71 V, 125 C, low | 55.1 | 0.6550 | 0.8993 | 0.362 |
| fast_passives_high | ff, 1.89 V, -40 C, high | 45.7 | 0.6528 | 0.8962 | 0.333 |

At the three corners the same bench gave ib_vco 50.2, 41.4 and 60.4 uA and vref 0.6556, 0.6551 and
0.6524 V at tt, slow and fast. The currents follow the resistor corner as at the corners, and vref
and vmid stay within 0.5 %.

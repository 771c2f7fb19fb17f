# Bias

The bias block is a current-mode bandgap (Banba type) built from two vertical PNPs and res_high_po.
Two equal PMOS currents feed node a (Q1, area 1, with R2 to ground) and node b (R1 in series with Q2,
area 8, with R3 = R2 to ground). An amplifier holds a and b equal, so each branch carries

    I0 = Vbe / R2 + VT ln 8 / R1

With R2 = 10 R1 the product I0 R is flat over temperature, and every current the block hands out
goes as 1/R of res_high_po. Because the loop filter's R1 is the same resistor, Icp R1 tracks the
resistor corner and its temperature coefficient.

- R1 is 25 kOhm (W 1, L 75.5) and R2, R3 are 250 kOhm (W 1, L 755). I0 is 5 uA at tt.
- The mirror unit is pfet_01v8 W 2 L 1 at 2.5 uA. Every output is a whole number of units on the
  same gate line pg.
- The amplifier has an LVT PMOS pair (W 8, L 4), because at -40 C the inputs sit at 0.81 V and a
  standard PMOS pair would push the tail out of saturation at 1.71 V. Its NMOS load is L 8, which
  keeps a - b under 2 mV at every corner.
- vref is 5 uA into 130 kOhm and vmid is 10 uA into 90 kOhm. Both are I0 times a res_high_po, so
  they carry the bandgap's stability and not the resistor's spread.

## Ports

| port | direction | level at tt |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| en | in | CMOS, high enables |
| ib_cp, ib_pfd, ib_mmd, ib_outbuf | out | 20 uA each, sourced into the consumer's diode NMOS |
| ib_vco | out | 50 uA |
| ib_ldo, ib_lockwin | out | 10 uA each |
| vref | out | 0.65 V, 130 kOhm source |
| vmid | out | 0.90 V, 90 kOhm source |

## Enable and start-up

en low drives pg to VDD through M3 and opens the amplifier's NMOS load with M24. Without M24 the
pair conducts backwards from pg into the load diode and the block draws 37 uA while disabled. The
disabled supply current is 0.13 nA at tt and 2 nA at 125 C.

When en rises, M11 pulls x high and M14 pulls pg down. The LVT sense M12 releases x once vref
passes about 0.35 V. At that point node a is above 0.65 V, so both PNPs conduct and the amplifier
has left the zero-current state. M14 is long (L 4) to limit the kick, because a strong pull-down
overshot the currents by five times and then slewed back for 1.5 us.

## Results

Schematic, DC operating point and an en step (100 ps edge) with each output into a diode NMOS, vmid
loaded with 1 pF. Scratch decks used the signoff corner headers and the xschem netlist.

| corner | temp (C) | ib_cp (uA) | ib_vco (uA) | vref (V) | vmid (V) | supply (uA) | 1 % settling after en (ns) |
|---|---|---|---|---|---|---|---|
| tt | 27 | 19.84 | 49.61 | 0.650 | 0.896 | 179.9 | 548 |
| tt | -40 | 20.30 | 50.76 | 0.647 | 0.891 | 183.8 | |
| tt | 125 | 18.60 | 46.51 | 0.647 | 0.891 | 168.9 | |
| slow | 125 | 16.48 | 41.21 | 0.645 | 0.889 | 149.4 | 648 |
| slow | -40 | 17.99 | 44.97 | 0.645 | 0.889 | 161.2 | 716 |
| fast | -40 | 23.64 | 59.11 | 0.649 | 0.894 | 214.6 | 425 |
| fast | 125 | 22.06 | 55.16 | 0.661 | 0.910 | 200.6 | 369 |

- Power at tt is 0.32 mW, of which 0.27 mW is the 150 uA delivered to the other blocks.
- The currents move by -17 % and +19 % between slow and fast, which is the resistor corner
  (+14 %, -15 %) plus its temperature coefficient. vref and vmid stay within -0.8 % and +1.7 %.
- The settling column is the latest of ib_cp, vref and vmid to stay within 1 % of its final value.
  The peak current during start-up is 2.3 times the final value at fast and -40 C.
- A supply ramp of 1 us with en tied to VDD starts at tt, slow and fast.

Mismatch has not been run. The offset of the amplifier enters through VT ln 8 = 54 mV, so 1 mV of
offset moves the currents by about 0.8 %.

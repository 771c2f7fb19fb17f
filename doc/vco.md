# VCO

The oscillator is an NMOS cross-coupled pair on a centre-tapped coil. The tap sits on VREG (1.3 V from
the regulator), and the tail current is mirrored from the 50 uA that the bias block sources into ib.
The tank is tuned by a 4-bit binary bank of cap_mim_m3_1 units switched by nfet_01v8, and by two
nfet_01v8 inversion-mode varactors with their gates on the tank and their sources and drains on vtune.
The coil is the pi model in spice/coil.spice, outside the drawn block. All figures below are
schematic.

## Ports

| port | direction | use |
|---|---|---|
| VREG | supply | coil centre tap (through the coil), bank inverters |
| VSS | supply | ground |
| vtune | in | varactor source and drain, 0.4 to 1.4 V from the pump and filter |
| b3, b2, b1, b0 | in | bank code, 0/VDD from kit buffers. A set bit adds capacitance, so band 15 is the lowest |
| lp, ln | inout | tank nodes, the coil's a and b |
| outp, outn | out | lp and ln through a metal-3 strap (W 2 um, L 20 um, about 0.5 ohm) |
| ib | in | 50 uA sourced by the bias block into the diode M3 |

outp and outn carry the tank voltage itself. Their DC level is VREG less the coil drop (about
1.295 V), and the single-ended amplitude at vmid is 0.51 to 0.92 V peak over the corners. The mmd and
outbuf inputs may AC-couple.

## Design

| device | size | reason |
|---|---|---|
| coil | 1.5 nH and 2.295 ohm a half, 40 fF with 200 ohm to VSS at each end | 3.04 nH and Q 10.0 at 2.52 GHz differential |
| M1, M2 | W 40, L 0.15, nf 20 | gm about three times the tank loss at 2.25 mA a side |
| M3, M4 | W 8, L 0.5, nf 2; M4 mult 90 | 50 uA mirrored to 4.5 mA |
| R1, C1 | res_high_po 0.35 x 20 um, MIM 20 x 20 um | keeps tail-node ripple off the mirror gate |
| M5, M6 | W 168, L 0.5, nf 56 | varactors, sized for reach above vmid at ss and -40 C |
| C2, C3 | MIM 14.1 x 14.1 um each, in antiparallel across the tank | fixed capacitance that places band 0 |
| bank bit k | 2^k MIM units of 4.85 x 4.85 um a side, 2^k switches of W 20 nf 4 | binary steps of about 22 MHz |
| bank bias | inverter from VREG (W 0.5), res_high_po 0.35 x 50 um to each switch node | switch nodes at 0 V when on and at VREG when off, so the off switch and its junctions stay reverse biased |

We chose 3 nH rather than the 2 nH first cut. The larger coil gives more swing from the same current,
and that swing is what spreads the varactor's C-V curve over the pump's range (next section). It also
needs less fixed MIM, which narrows the corner spread.

### Varactor bias

With its body on VSS, the varactor's threshold rises with vtune through the body effect. Its C-V step
therefore sits near vtune = 0.65 to 0.7 V at tt, below vmid (0.9 V), and the capacitance is almost at
its minimum above 1.2 V. The tank swing averages the curve, so reach above vmid grows with amplitude.
We sized the varactor until the worst case (ss at -40 C, band 15) reached 36 MHz above vmid. Every
band then reaches about 100 MHz below vmid, and Kvco at vmid is 180 to 260 MHz/V. See the failure
note on the varactor centre.

## Testbench

The vco bench (benches/vco.py) runs the block with its coil, VREG from a 1.3 V source and the bank
code from 300 ohm sources. An operating point with the bias block gives ib and vmid at the corner and
temperature. The bias block is then replaced by a current source of that ib, because its bandgap
more than doubled the cost of each time point. vtune steps from 0.4 to 1.4 V by 0.1 V through 100 ohm
onto 1.5 pF (the filter's last capacitor), one transient a band, trap integration with 5 ps steps.
Each step settles 3 ns and is measured over the next 8 ns from rising zero crossings of lp - ln.
outp and outn are each loaded with 30 fF for the mmd's CML input and 30 fF for the outbuf's input,
until those cells exist.

Each run also computes the curves at the other end of the temperature range (125 C for a run at
27 C) for the drift margin. It writes every curve to vco_tuning.csv in its folder, and
tools/plot_tuning.py turns that CSV into plots/vco_tuning.png.

Halving the time step to 2.5 ps raises every frequency by 1.0 to 1.3 MHz (band 0, tt, -40 C) and
leaves the gain unchanged within 0.3 MHz/V.

## Results

Runs of `signoff sim` on the vco bench at each corner and both temperatures, with mmd and outbuf as
the estimated loads above (their netlists did not exist yet), and one run of the bench at tt, 27 C
with the tt header's temperature changed. Schematic.

| corner | temp (C) | fmin (GHz) | fmax (GHz) | overlap min (%) | band step max (MHz) | reach below / above min (MHz) | Kvco min / max (MHz/V) | drift margin (MHz) | IVREG (mA) | amplitude (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 2.302 | 2.799 | 848 | 22.3 | 103.6 / 63.6 | 34 / 275 | 30.3 | 4.52 | 0.70-0.79 |
| tt | -40 | 2.308 | 2.797 | 780 | 22.4 | 100.7 / 56.3 | 17 / 269 | 21.4 | 4.74 | 0.74-0.82 |
| tt | 125 | 2.295 | 2.782 | 836 | 22.1 | 98.5 / 66.8 | 55 / 265 | 41.8 | 4.23 | 0.64-0.74 |
| slow | 125 | 2.182 | 2.656 | 761 | 22.9 | 96.6 / 50.1 | 26 / 259 | 25.2 | 3.74 | 0.51-0.67 |
| slow | -40 | 2.196 | 2.664 | 702 | 23.3 | 100.3 / 38.1 | 6 / 260 | 3.0 | 4.27 | 0.64-0.77 |
| fast | -40 | 2.426 | 2.922 | 962 | 21.4 | 101.2 / 79.9 | 70 / 263 | 41.4 | 5.41 | 0.83-0.92 |
| fast | 125 | 2.413 | 2.905 | 971 | 21.0 | 100.7 / 84.4 | 108 / 267 | 58.2 | 4.85 | 0.74-0.84 |

The coil measures Q = 9.998 and 3.04 nH differential at 2.52 GHz from an .ac run of the model in the
same bench.

The lowest Kvco values are from the flat top of the curves above 1.3 V. The drift margin of a run at T
assumes lock at T and the curves at the other end, so the slow run at -40 C holds the case of lock
when cold and drift to 125 C.

Band centres and Kvco at vmid (0.900 V) at tt, 27 C:

| band | f at vmid (GHz) | Kvco at vmid (MHz/V) | reach below / above (MHz) |
|---|---|---|---|
| 0 | 2.6938 | 261 | 126 / 105 |
| 1 | 2.6715 | 256 | 124 / 102 |
| 2 | 2.6496 | 252 | 122 / 98 |
| 3 | 2.6283 | 248 | 120 / 95 |
| 4 | 2.6071 | 244 | 119 / 91 |
| 5 | 2.5868 | 240 | 117 / 88 |
| 6 | 2.5670 | 237 | 116 / 85 |
| 7 | 2.5475 | 233 | 114 / 82 |
| 8 | 2.5271 | 231 | 112 / 80 |
| 9 | 2.5086 | 227 | 111 / 78 |
| 10 | 2.4906 | 224 | 109 / 75 |
| 11 | 2.4728 | 220 | 108 / 73 |
| 12 | 2.4557 | 217 | 107 / 70 |
| 13 | 2.4386 | 214 | 106 / 68 |
| 14 | 2.4221 | 211 | 105 / 66 |
| 15 | 2.4057 | 208 | 104 / 64 |

## Open points

- Kvco is about three times the plan's 38 to 85 MHz/V. With a 36 MHz reach on each side of vmid over
  0.5 V, the average gain must be at least 72 MHz/V on each side in the weakest band and corner. The
  f^3 spread from band 15 to band 0 and the shape of the C-V curve then put the peak well above
  85 MHz/V, so the loop must be sized for the measured gain.
- The C-V step lies below vmid. Taken about 0.8 V, the same curves give at least 57 MHz on each side
  and a drift margin of at least 22 MHz at every corner and temperature. A vmid near 0.8 V would
  leave room for a smaller varactor and a lower Kvco.
- The tail follows the bias current, which moves with the res_high_po corner (41 to 60 uA), so the
  VCO draws 3.7 to 5.4 mA from VREG.
- At fast and -40 C the tank peaks near 2.2 V at vmid, and a scratch run of a near-identical sizing
  (fixed 60 uA tail reference) saw 2.4 V in band 0 at vtune = 1.4 V. That puts about 2 V across the gate oxide of M1, M2 and the varactors, above the
  1.8 V rating.
- The bank span at vmid is 2.41 to 2.69 GHz at tt, narrower than the plan's 2.36 to 2.70 GHz. The
  varactor's reach covers the rest, and fmin and fmax hold at every corner and temperature.

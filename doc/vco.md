# VCO

The oscillator is an NMOS cross-coupled pair on a centre-tapped coil. The tap sits on VREG (1.3 V from
the regulator), and the tail current is mirrored from the 50 uA that the bias block sources into ib.
The tank is tuned by a 4-bit binary bank of cap_mim_m3_1 units switched by nfet_01v8, and by three
pairs of nfet_01v8 inversion-mode varactors. Every varactor has its gate on the tank. Their sources
and drains sit on vtune itself and on two taps of it, vlo and vhi, made by res_high_po dividers, so
that the three C-V steps fall at different points of the pump's range. The coil is the pi model in
spice/coil.spice, outside the drawn block. All figures below are schematic.

## Ports

| port | direction | use |
|---|---|---|
| VREG | supply | coil centre tap (through the coil), bank inverters, vhi divider |
| VSS | supply | ground |
| vtune | in | varactor source and drain, and the two dividers, 0.4 to 1.4 V from the pump and filter |
| b3, b2, b1, b0 | in | bank code, 0/VDD from kit buffers. A set bit adds capacitance, so band 15 is the lowest |
| lp, ln | inout | tank nodes, the coil's a and b |
| outp, outn | out | lp and ln through a metal-3 strap (W 2 um, L 20 um, about 0.5 ohm) |
| ib | in | 50 uA sourced by the bias block into the diode M3 |

outp and outn carry the tank voltage itself, at a DC level of VREG less the coil drop (about
1.297 V). The single-ended amplitude at vmid runs from 0.16 V (ss, 125 C, band 15) to 0.49 V
(ff, -40 C).

vtune is not a pure capacitance. The dividers draw 0.75 uA from it at 1.4 V and 0.25 uA at 0.9 V, and
give 0.25 uA back at 0.4 V. In lock the pump supplies that current, which shifts the phase by
I/Icp of a reference period (38 ps at 0.75 uA and Icp = 200 uA). The capacitance seen at vtune at
1 MHz is 1.85 pF at 0.4 V, 1.59 pF at 0.9 V and 1.40 pF at 1.4 V (tt, small signal, oscillator off),
and it is part of the filter's last capacitor.

## Design

| device | size | reason |
|---|---|---|
| coil | 1.5 nH and 2.295 ohm a half, 40 fF with 200 ohm to VSS at each end | 3.04 nH and Q 10.0 at 2.52 GHz differential |
| M1, M2 | W 80, L 0.15, nf 40 | gm at the small tail current of ss and 125 C |
| M3, M4 | W 8, L 0.5, nf 2; M4 mult 36 | 50 uA mirrored to 1.8 mA, set by the tank peak at ff and -40 C |
| R1, C1 | res_high_po 0.35 x 20 um, MIM 20 x 20 um | keeps tail-node ripple off the mirror gate |
| M5, M6 | W 95, L 0.5, nf 32, S/D on vlo | C-V step near vtune = 1.1 V |
| M19, M20 | W 55, L 0.5, nf 18, S/D on vhi | C-V step near vtune = 0.25 V |
| M21, M22 | W 20, L 0.5, nf 8, S/D on vtune | C-V step near vtune = 0.65 V, fills the middle |
| R12, R13 | res_high_po 0.35 x 800 um and 0.35 x 1200 um | vlo = 0.6 vtune |
| R14, R15 | the same, R15 to VREG | vhi = 0.6 vtune + 0.52 V |
| C12, C14 | MIM 30 x 30 um (1.8 pF), across R12 and R14 | compensate the dividers with C13, C15 and the varactors |
| C13, C15 | MIM 20 x 20 um (0.8 pF), vlo to VSS and vhi to VREG | |
| C2, C3 | MIM 13.8 x 13.8 um each, in antiparallel across the tank | fixed capacitance that places band 0 |
| bank bit k | 2^k MIM units of 5.1 x 5.1 um a side, 2^k switches of W 20 nf 4 | binary steps of up to 27 MHz |
| bank bias | inverter from VREG (W 0.5), res_high_po 0.35 x 50 um to each switch node | switch nodes at 0 V when on and at VREG when off, so the off switch and its junctions stay reverse biased |

### Varactor bias

With its gate on the tank (1.3 V DC), its source and drain at a voltage vs and its body on VSS, an
nfet_01v8 varactor turns on when vs falls below about 0.66 V at tt. In small-signal C-V sweeps that
step lies between 0.61 V (ss, -40 C) and 0.73 V (ff, 125 C). The tank swing averages the capacitance
over the cycle, weighted by a half circle of radius equal to the amplitude A. Because the body effect
raises the threshold with vs, a swing of A on the gate covers only about A/1.35 of vs, so each step
becomes a hump of gain about 2A/(1.35 a) wide on vtune, where a is the segment's share of vtune.

A single varactor on vtune puts its one hump below vmid and leaves the top of the range almost flat
(see the failure note on the varactor centre). Three segments spread the humps over the range:

- M21 and M22 on vtune, hump at 0.65 V.
- M5 and M6 on vlo = 0.6 vtune, hump at about 1.1 V, stretched by 1/0.6.
- M19 and M20 on vhi = 0.6 vtune + 0.4 VREG, hump at about 0.25 V, whose upper half covers the
  bottom of the range.

The dividers are 2 MOhm each, to keep the current that they take from vtune below 1 uA. The
varactors' channels then see a source of about 0.5 MOhm, and with their own capacitance alone the
taps would lag vtune with a pole near 700 kHz, inside the loop. C12 to C15 make each divider a
compensated one, so the taps follow vtune without that pole. The varactors' share of the tap
capacitance changes with vtune, so the match is not exact: above 1 MHz vlo follows vtune at 0.49 to
0.61 and vhi at 0.62 to 0.66, against 0.600 at DC (tt, small signal, oscillator off). The transition
lies between 10 kHz and 1 MHz. The dividers' noise (0.5 MOhm behind 3 pF) has its corner near
100 kHz, inside the loop bandwidth, and belongs in the jitter budget.

The taps settle with a time constant near a microsecond, so a change of swing kicks them and they
take microseconds to return. In the loop this happens only when the band or the corner changes the
swing. The testbench corrects for it (see below and the failure note on the tap start-up kick).

### Amplitude

The tank peak, the largest voltage on any gate oxide of the pair and the varactors, is set by the
tail current at ff and -40 C, where ib is 60 uA. With M4 at 36 units the worst peak is 1.763 V, below
the 1.8 V rating. The tank's parallel resistance falls with frequency (the coil's Q is that of a fixed
series resistance) and ib falls to 41 uA at ss and 125 C, so the amplitude there drops to 0.16 V in
band 15. A tail that grew with the band code would help the low bands at ss, but at ff and -40 C the
peak of bands 8 to 12 rose to 1.88 V with it (scratch transients, 9 and 5 more units on b3 and b2),
so the tail is one mirror.

## Testbench

The vco bench (benches/vco.py) runs the block with its coil, VREG from a 1.3 V source, the bank code
from 300 ohm sources and vtune through 100 ohm onto 1.5 pF (the filter's last capacitor). Each
temperature runs these steps:

1. An operating point with the bias block gives ib for the vco, mmd and outbuf, and vmid.
2. A DC sweep of vtune gives the taps' DC levels.
3. One transient with the mmd (ratio 25, rstn released at 1 ns) and the outbuf (200 fF on its output)
   as the loads of outp and outn, at band 8 and vtune 0.9 V. The current into each side, through a
   sense source, gives the loads' admittance at the carrier. The rest of the run loads each side with
   that capacitance and conductance, because the divider costs twenty times the oscillator's time
   points. The same point run with the equivalent load gives load_model_error_mhz.
4. Every band, every vtune from 0.4 to 1.4 V by 0.1 V: a transient from its own operating point, a
   small kick on the tank, 3.5 ns of start-up and 6 ns measured from rising zero crossings of
   lp - ln. Trap integration, 6.5 ps steps.

The taps' initial voltages in step 4 are set below their DC level by the start-up kick, which a short
first pass on band 0 measures. Each band then takes the kick from the band before it, a band whose
taps end more than 2 mV off is run again with its own kick, and the bench fails if that is still not
enough.

The figures are the locked range and overlap rows, the band step, the reach below and above vmid,
Kvco between neighbouring points over 0.4 to 1.4 V, Kvco at the lock points, Kvco at vmid (over
vmid +-0.1 V), the drift margin, the VREG current, the amplitude at vmid and the largest tank node
voltage of the measured windows (vmax_tank_v). The lock points of a band are the vtune span about
vmid over which its frequency stays within 30 MHz of its frequency at vmid, and Kvco there is taken
over every 0.1 V segment that overlaps the span. The drift margin of a run at T assumes lock at T and
the curves at the other end of the temperature range. Each run writes its curves to vco_tuning.csv,
and tools/plot_tuning.py turns that CSV into plots/vco_tuning.png.

One run (a corner and temperature plus the other end) takes about 3 minutes of CPU: 6.1 minutes for
the two runs of `signoff sim` at tt, and 3.0 minutes for the run at 27 C.

## Results

Runs of `signoff sim signoff/sikspreadclock.toml vco --corner tt|slow|fast` (each at -40 and 125 C)
and one run of the bench with the tt header at 27 C. Schematic, with the mmd and outbuf schematics as
the measured loads.

| corner | temp (C) | fmin (GHz) | fmax (GHz) | overlap min (%) | band step max (MHz) | reach below / above min (MHz) | Kvco at lock points (MHz/V) | Kvco at vmid (MHz/V) | Kvco over 0.4-1.4 V (MHz/V) | drift margin (MHz) | vmax tank (V) | amplitude (V) | IVREG (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 2.291 | 2.771 | 561 | 26.3 | 65.3 / 71.6 | 133-189 | 150-187 | 109-189 | 23.3 | 1.707 | 0.27-0.38 | 2.17 |
| tt | -40 | 2.297 | 2.785 | 577 | 26.5 | 69.0 / 73.5 | 155-198 | 163-191 | 108-198 | 13.3 | 1.733 | 0.30-0.42 | 2.25 |
| tt | 125 | 2.283 | 2.751 | 536 | 25.9 | 59.8 / 66.8 | 123-178 | 134-177 | 101-178 | 15.5 | 1.662 | 0.23-0.33 | 2.00 |
| slow | -40 | 2.186 | 2.669 | 542 | 26.8 | 59.5 / 64.4 | 121-193 | 151-190 | 72-193 | 6.4 | 1.679 | 0.22-0.36 | 1.97 |
| slow | 125 | 2.172 | 2.634 | 487 | 26.2 | 52.3 / 57.8 | 107-168 | 114-165 | 91-169 | 8.2 | 1.611 | 0.16-0.27 | 1.77 |
| fast | -40 | 2.418 | 2.915 | 630 | 25.9 | 79.0 / 77.4 | 163-218 | 172-205 | 133-222 | 18.3 | 1.763 | 0.40-0.49 | 2.62 |
| fast | 125 | 2.404 | 2.882 | 599 | 25.3 | 67.5 / 74.4 | 139-202 | 154-199 | 112-202 | 22.8 | 1.701 | 0.31-0.40 | 2.37 |

load_model_error_mhz stayed within 0.42 MHz. The loads measured 22 to 27 fF and 8.0 to 10.0 kOhm a
side. vmid was 0.896 to 0.899 V. The coil measures Q = 9.998 and 3.04 nH differential at 2.52 GHz.

Kvco at the lock points runs from 107 to 218 MHz/V over every band, corner and temperature, a spread
of 2.03. Within one corner it is 1.61 (tt), 1.80 (slow) and 1.57 (fast). Most of the rest is the
f^3 law of a fixed varactor: band 0 sits 14 % above band 15, so it has 1.5 times the gain.

Kvco at the lock points by groups of four bands, from the CSV files of the runs at 27 C (tt), -40 C
(slow) and -40 C (fast), each with its far end, and each run's own vmid:

| corner | temp (C) | bands 0-3 | bands 4-7 | bands 8-11 | bands 12-15 |
|---|---|---|---|---|---|
| tt | 27 | 176-189 | 165-180 | 155-173 | 133-162 |
| tt | 125 | 163-178 | 151-167 | 132-158 | 123-146 |
| slow | -40 | 179-193 | 165-187 | 150-179 | 121-167 |
| slow | 125 | 138-168 | 128-156 | 119-144 | 107-130 |
| fast | -40 | 178-218 | 173-206 | 167-193 | 163-185 |
| fast | 125 | 180-202 | 170-187 | 158-173 | 139-164 |
| spread | | 1.58 | 1.61 | 1.62 | 1.73 |

A lock interval that just reaches into a 0.1 V segment takes that segment's whole gain, so the lowest
figure of a band can move by several MHz/V with a few millivolts of vmid (band 15 at ff, 125 C reads
147 MHz/V with vmid at 0.900 V and 139 MHz/V at 0.899 V).

A target of 2.53 GHz at tt, 27 C is searched into band 6 (2.5368 GHz at vmid) and locks at
vtune = 0.861 V, where Kvco is 174 MHz/V (173 MHz/V over +-0.1 V). Band 7, the other candidate, would
lock at 0.989 V with 172 MHz/V. At 125 C the same target locks in band 5 or 6 at about 160 MHz/V.

## Tuning gain attempts

The first pass had a single varactor pair (W 168) on vtune. Its Kvco at vmid was 180 to 260 MHz/V and
6 to 275 MHz/V over the range, because its one hump sat at 0.65 V, below vmid, and it had to be large
enough for 36 MHz of reach above vmid on the flat side (runs of `signoff sim` at every corner).

1. C-V maps and an averaging model. Small-signal C-V maps of nfet_01v8 over gate and source voltage at
   the seven corner and temperature points, averaged over a sinusoidal swing, predicted that divided
   segments flatten the gain. The model put the floor of Kvco at the lock points near 90 to 165 MHz/V
   once 36 MHz of reach and a positive drift margin were required (model, scratch).
2. Two divided segments, W 82 on vlo and W 60 on vhi, pair W 40, tail 40 units. Kvco at the lock
   points 69 to 185 MHz/V, but the drift margin was -4.2 MHz at ss in band 15 and fmin at ff was
   2.49 GHz (scratch transients of bands 0 and 15 at seven corner and temperature points).
3. A third segment on vtune itself (W 30, with 70 on vlo and 50 on vhi) filled the middle: 86 to
   220 MHz/V, drift margin -3.5 MHz (scratch transients of bands 0 and 15 at ss and ff, -40 and
   125 C).
4. Five sizings of the three segments with the final pair and tail, and a least-squares fit of
   1/f^2 over the widths at each point (fit error under 0.6 MHz). Minimising the largest gain at
   44 MHz of reach and 5 MHz of drift margin gave W 95, 55 and 20: predicted 105 to 223 MHz/V,
   scratch runs 104 to 222 MHz/V (seven corner and temperature points, bands 0, 7, 8 and 15).
5. The same sizing in the bench with the measured loads: 107 to 218 MHz/V (table above).
6. The amplitude's part. At ss and 125 C a 60-unit tail (larger swing) lowered Kvco at the lock points
   in band 0 from 148-161 to 121-136 MHz/V, and at ff and -40 C a 26-unit tail raised it from 165-200
   to 204-215 MHz/V. The larger swing of the fast corners therefore offsets part of their higher
   frequency, and an amplitude regulation would widen the spread, so none was added.
7. vmid was left at 0.900 V, because the three humps centre the curves on it. The bias block is
   unchanged.

The plan's 38 to 85 MHz/V is out of reach with these rows. 36 MHz of reach on each side over 0.5 V
needs at least 72 MHz/V on average in the weakest band at the weakest corner. The frequency at vmid
moves by 22 to 28 MHz between -40 and 125 C (ss), so the drift margin asks for 50 to 60 MHz of reach
on one side at the far end, and the weakest lock gain came out at 107 MHz/V. The f^3 law then puts
band 0 at ff near twice that.

## Open points

- Kvco at the lock points is 107 to 218 MHz/V, 1.3 to 2.6 times the plan's 38 to 85 MHz/V. The loop
  must be sized for the measured gain (174 MHz/V at the 2.53 GHz lock point at tt). The spread is
  2.03 over everything. A pump trim by the two top bits of the band code leaves 1.58 to 1.73 within a
  group of four bands over every corner and temperature.
- The amplitude at ss and 125 C is 0.16 V in band 15 and 0.27 V in band 0. The mmd and outbuf were
  benched at larger swings and must be checked at 0.15 V.
- The dividers load vtune with up to 0.75 uA and 1.4 to 1.9 pF (see Ports).
- The compensation of vlo is 18 % low above 1 MHz at vtune = 0.4 V (small signal), which makes the
  loop's gain at its bandwidth differ from the static curve by a few percent.
- The tail follows the bias current, which moves with the res_high_po corner (41 to 60 uA), so the
  VCO draws 1.8 to 2.6 mA from VREG.
- The band step reaches 26.8 MHz against 28 MHz.

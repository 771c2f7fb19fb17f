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

## Characterisation

benches/oscchar.py characterises the block with its coil at one corner and temperature, and the vco,
loop and lock benches and the model's characterisation all call it. `characterise(header, netlist,
folder, vdd, temp=None, vtune=VTUNE, bands=BANDS, vreg=1.3, pushing=True)` returns the tuning curves
of the bands on the vtune grid, vmid and the bias currents from the bias block, the equivalent load,
the current that the taps draw from vtune, the capacitance at vtune, the pushing df/dVREG, and the
amplitude, VREG current and tank peak. `gain(band, vtune)` and `frequency(band, vtune)` interpolate
the curves. The steps are:

1. An operating point with the bias block gives ib for the vco, mmd and outbuf, and vmid.
2. Operating points at every grid point give the taps' DC levels and the current into vtune, a 1 MHz
   small-signal analysis the capacitance at vtune (oscillator off), and a 50 nA test current into
   each tap its DC resistance.
3. One transient with the mmd (ratio 25, rstn released at 1 ns) and the outbuf (200 fF on its output)
   as the loads of outp and outn, at band 8 and the grid point nearest 0.9 V. The current into each
   side over ten cycles, through a sense source, gives the loads' admittance at the carrier. The rest
   of the run loads each side with that capacitance and conductance, because the divider costs twenty
   times the oscillator's time points. The same point run with the equivalent load gives
   load_model_error_mhz.
4. One ngspice process runs band 0 once to learn the swings and tap kicks, then every band. Each run
   is a transient from its own operating point at each grid point: 2.5 ns of start-up and a 3 ns
   window measured from rising zero crossings of lp - ln, trap integration with 6.5 ps steps. The
   amplitude, VREG current and tank peak come from the same windows, the peak from their second
   half.
5. With pushing, bands 0, 8 and 15 at the grid point nearest vmid run again at VREG 1.25 and 1.35 V.

Between runs only sources change, so the kit's models load once. The start-up comes from currents
that flow only in the operating point. A current across the tank, scaled from the swing of the run
before, starts the oscillation near its final swing. A current into each tap sets its initial
voltage below its DC level by the kick that the start-up gives it, because the taps settle in about
a microsecond (see the failure note on the tap start-up kick). The deck corrects each tap's current
from the run before by its measured error. A run whose taps end more than 2 mV off is repeated with
its own currents, and the characterisation fails if that is still not enough.

At tt, -40 C the points lie within -0.9 to +0.5 MHz of the earlier bench's 6 ns windows after
3.5 ns of start-up, and the vco rows within 0.6 MHz. Kvco moves by up to 2.6 MHz/V, because the
difference grows with vtune in the upper bands. A 40 ns transient of band 0 at 1.4 V showed the
frequency still rising by about 1 MHz after the window as the mirror gate settles through R1 and C1,
in both forms of the bench. The full grid of 16 bands takes about 75 s of one core, and a 0.2 V grid
about 45 s.

The frequencies depend on ngspice's compatibility mode. signoff's settings set `ngbehavior=hsa`, and
under them band 0 at -40 C reads 0.7 MHz lower at 0.4 V and 7 MHz lower at 1.4 V than under plain
ngspice (scratch runs of the same deck). Every figure here comes from `signoff sim`, so under hsa.

## Testbench

The vco bench (benches/vco.py) characterises the block at the corner and temperature on the full
grid, and at the other end of the temperature range at vtune 0.4 and 1.4 V alone, since the drift
margin reads only the lowest and highest frequency of each band there. VREG comes from a 1.3 V
source, the bank code from 300 ohm sources and vtune through 100 ohm onto 1.5 pF (the filter's last
capacitor).

The figures are the locked range and overlap rows, the band step, the reach below and above vmid,
Kvco between neighbouring points over 0.4 to 1.4 V, Kvco at the lock points, Kvco at vmid (over
vmid +-0.1 V), the drift margin, the VREG current, the amplitude at vmid and the largest tank node
voltage (vmax_tank_v). The lock points of a band are the vtune span about vmid over which its
frequency stays within 30 MHz of its frequency at vmid, and Kvco there is taken over every 0.1 V
segment that overlaps the span. The drift margin of a run at T assumes lock at T and the curves at
the other end of the temperature range. Each run writes its own curves to vco_tuning.csv and the
ends at the far end to vco_far_end.csv. tools/plot_tuning.py turns the vco_tuning.csv files of
runs into plots/vco_tuning.png (tt, the runs at -40 and 125 C).

One run (a corner and temperature plus the other end) takes 70 to 90 s of CPU: 148 s for the two
runs of `signoff sim` at tt, against about 370 s before the characterisation was rebuilt.

## Results

Runs of `signoff sim signoff/sikspreadclock.toml vco --corner tt|slow|fast` (each at -40 and 125 C),
on the characterisation above. Schematic, with the mmd and outbuf schematics as the measured loads.
The 27 C row comes from one run of the earlier form of the bench with the tt header at 27 C.

| corner | temp (C) | fmin (GHz) | fmax (GHz) | overlap min (%) | band step max (MHz) | reach below / above min (MHz) | Kvco at lock points (MHz/V) | Kvco at vmid (MHz/V) | Kvco over 0.4-1.4 V (MHz/V) | drift margin (MHz) | vmax tank (V) | amplitude (V) | IVREG (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 2.291 | 2.771 | 561 | 26.3 | 65.3 / 71.6 | 133-189 | 150-187 | 109-189 | 23.3 | 1.707 | 0.27-0.38 | 2.17 |
| tt | -40 | 2.299 | 2.787 | 576 | 26.5 | 69.6 / 73.3 | 157-198 | 164-190 | 109-198 | 13.3 | 1.740 | 0.30-0.43 | 2.35 |
| tt | 125 | 2.285 | 2.754 | 537 | 25.8 | 60.1 / 67.0 | 123-178 | 135-178 | 101-178 | 15.7 | 1.667 | 0.23-0.34 | 2.07 |
| slow | -40 | 2.188 | 2.672 | 548 | 26.7 | 59.8 / 64.5 | 122-195 | 151-194 | 72-195 | 6.6 | 1.683 | 0.22-0.37 | 2.06 |
| slow | 125 | 2.174 | 2.637 | 492 | 26.1 | 52.6 / 57.9 | 108-171 | 115-166 | 91-171 | 8.2 | 1.614 | 0.16-0.28 | 1.84 |
| fast | -40 | 2.419 | 2.916 | 625 | 26.0 | 79.2 / 77.1 | 162-220 | 172-202 | 132-225 | 18.2 | 1.769 | 0.40-0.50 | 2.72 |
| fast | 125 | 2.405 | 2.884 | 597 | 25.2 | 67.5 / 74.5 | 138-204 | 154-201 | 112-204 | 22.7 | 1.707 | 0.32-0.41 | 2.43 |

load_model_error_mhz stayed within 0.92 MHz (slow, -40 C). The loads measured 19.3 to 21.6 fF and
7.1 to 8.2 kOhm a side. vmid was 0.896 to 0.899 V. The coil measures Q = 9.998 and 3.04 nH
differential at 2.52 GHz. IVREG reads about 0.1 mA above the earlier bench, because the shorter
windows fall while the mirror gate is still settling.

The runs took 148, 170 and 176 s of CPU at tt, slow and fast (user plus system time of `signoff sim`
under `/usr/bin/time -v`, the machine shared with other runs), 8.2 core-minutes for the six.

### Corner crossings

`signoff sim benches/crossings.toml vco --corner slow_cold,fast_hot_low,slow_passives_low,fast_passives_high
--samples 0 -j 1` (the command of `make crossings BENCH=vco`, one core). The vco rows fix the
temperature at -40 and 125 C, so each crossing ran at both ends and slow_cold repeats the slow
corner. Every row was met in all eight runs.

| crossing | temp (C) | fmin (GHz) | fmax (GHz) | overlap min (%) | band step max (MHz) | reach below / above min (MHz) | Kvco at lock points (MHz/V) | drift margin (MHz) | vmax tank (V) | amplitude (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | -40 | 2.188 | 2.672 | 548 | 26.7 | 59.8 / 64.5 | 122-195 | 6.6 | 1.683 | 0.22-0.37 |
| slow_cold | 125 | 2.174 | 2.637 | 492 | 26.1 | 52.6 / 57.9 | 108-171 | 8.2 | 1.614 | 0.16-0.28 |
| fast_hot_low | -40 | 2.419 | 2.916 | 626 | 26.1 | 79.1 / 77.4 | 162-220 | 18.4 | 1.767 | 0.40-0.50 |
| fast_hot_low | 125 | 2.405 | 2.884 | 598 | 25.2 | 67.6 / 74.5 | 148-204 | 22.8 | 1.705 | 0.31-0.41 |
| slow_passives_low | -40 | 2.427 | 2.918 | 586 | 25.7 | 78.2 / 73.6 | 155-216 | 15.4 | 1.730 | 0.40-0.49 |
| slow_passives_low | 125 | 2.412 | 2.885 | 571 | 24.8 | 67.8 / 71.1 | 139-204 | 22.2 | 1.669 | 0.31-0.40 |
| fast_passives_high | -40 | 2.185 | 2.681 | 542 | 27.2 | 56.4 / 66.4 | 115-208 | 7.2 | 1.687 | 0.21-0.36 |
| fast_passives_high | 125 | 2.170 | 2.643 | 485 | 26.5 | 51.5 / 57.4 | 106-179 | 6.0 | 1.621 | 0.15-0.28 |

The frequency follows the passives more than the transistors. slow_passives_low sits with the fast
corner and fast_passives_high with the slow one. fast_passives_high has the largest band step
(27.2 MHz against 28), the smallest drift margin (6.0 MHz) and the lowest lock-point gain
(106 MHz/V). The eight runs took 561 s of CPU.

Kvco at the lock points runs from 108 to 220 MHz/V over every band, corner and temperature, a spread
of 2.04. Within one corner it is 1.61 (tt), 1.81 (slow) and 1.59 (fast). Most of the rest is the
f^3 law of a fixed varactor: band 0 sits 14 % above band 15, so it has 1.5 times the gain.

Kvco at the lock points by groups of four bands, from the CSV files of the earlier bench's runs at
27 C (tt), -40 C (slow) and -40 C (fast), each with its far end, and each run's own vmid (the
present bench keeps only the ends of the curves at the far end):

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

- Kvco at the lock points is 108 to 220 MHz/V, 1.3 to 2.6 times the plan's 38 to 85 MHz/V. The loop
  must be sized for the measured gain (174 MHz/V at the 2.53 GHz lock point at tt). The spread is
  2.04 over everything. A pump trim by the two top bits of the band code leaves 1.58 to 1.73 within a
  group of four bands over every corner and temperature.
- The amplitude at ss and 125 C is 0.16 V in band 15 and 0.27 V in band 0. The mmd and outbuf were
  benched at larger swings and must be checked at 0.15 V.
- The dividers load vtune with up to 0.75 uA and 1.4 to 1.9 pF (see Ports).
- The compensation of vlo is 18 % low above 1 MHz at vtune = 0.4 V (small signal), which makes the
  loop's gain at its bandwidth differ from the static curve by a few percent.
- The tail follows the bias current, which moves with the res_high_po corner (41 to 60 uA), so the
  VCO draws 1.8 to 2.6 mA from VREG.
- The band step reaches 26.8 MHz against 28 MHz.

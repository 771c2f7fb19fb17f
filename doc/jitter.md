# Jitter budget and fractional spur

The jitter row is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so no transient of ours shows random jitter. We build the output phase noise from the
oscillator's impulse sensitivity function and from .noise runs of each block at its operating
point, shape each source by its own transfer through the loop, and integrate from 10 kHz to 50 MHz.
The model bench (benches/model.py) runs the budget at tt only, in its own run folder, from its own
characterisation: the band and vtune of lock at N = 25.3, Kvco and Icp there, the filter values
read at the corner and the pushing. The code is benches/jitter.py, with the measurements in
meas/noise.py.

## Oscillator

The oscillator cell with its coil and the equivalent load of the divider and buffer runs at the
lock point (band 6, 0.852 V at tt) with trap integration at 200 steps a cycle. One transient carries
40 charge kicks of 5 fC (under 1 % of the tank's charge swing), 4 ns apart: 24 into lp, then 16
into the tail node. Each kick falls a little later in the cycle than the one before. A second
transient is the same run with the kick sources scaled to zero, so both runs share every
breakpoint. The phase shift of each kick is the change in the mean phase difference between the two
runs' rising zero crossings of lp - ln, read from 2.5 ns after the kick (two tank time constants) to
the next kick. The kicks give the sensitivity h(θ) = Δφ/q (rad/C), which is Γ(θ)/q_max, and we fit
six harmonics to the tank node and four to the tail. At tt the fits leave 0.13 % rms of the tank's
kicks and 6.3 % of the tail's unexplained.

The same reference run gives the voltages of the pair and the tail at 16 points over one cycle. A
copy of M1 and of M4 at each point, every terminal on a source, gives its drain noise current from
.noise through a 1 ohm current-controlled source. The white part is the density at 1 GHz and the
rest is taken as flicker. For a noise current of density S(θ) at a node of sensitivity h(θ), the
single-sided phase density of the free-running oscillator is

    S_φ(f) = [ <h² S_white> + <h √S_flicker(f)>² ] / (2π f)²

where <> is the mean over the cycle. The first term is the Hajimiri-Lee form
L(Δf) = Γ_rms² (i²/Δf) / (2 q_max² Δω²) written with the noise's own modulation, and the second
carries flicker through the mean of the effective sensitivity. M1 sees h_tail - h_lp. M2 is M1 half
a cycle later and adds the same again. M4 sees h_tail. The coil's series resistance and its
substrate resistors enter as their parallel noise current at the carrier, 4kT R_s / |R_s + jωL|^2
and 4kT ω²C²R / (1 + ω²C²R²), at lp and at ln.

The varactor taps' dividers are a voltage noise on vlo and vhi. Their densities come from .noise of
the cell at its DC operating point at the lock voltage, and their frequency gains from three short
transients that move each tap by 50 mV with a current into it (207 MHz/V on vlo and 26 MHz/V on vhi
at tt).

## Other sources

| source | how | transfer to the output phase |
|---|---|---|
| pump | .noise of the pump's output current at the lock voltage with both switches on and with both off, weighted by the on-time fraction (the PFD pulse times fref, 0.085 at tt) | (2π/Icp)² \|CL\|² |
| filter | 4kT R1 and 4kT R3 at the corner's values, each to vtune through the filter with the pump open | (Kvco/f)² \|1/(1+T)\|² |
| taps | as above | (K_tap/f)² \|1/(1+T)\|² |
| regulator | .noise of VREG with the bias block, and the oscillator's VREG current as a noiseless load | (K_push/f)² \|1/(1+T)\|² |
| modulator | Welch density of 2π Σ(y - N) over 2^17 cycles of the 20-bit MASH 1-1-1 at N = 25.3, the closed form (2π)²/(12 fref) · 2 · (2 sin(πf/fref))⁴ below its first bin | \|CL/N\|² |
| reference | assumed: -150 dBc/Hz at 100 MHz from 10 kHz up | \|CL\|² |
| reference buffer | .noise of the Schmitt trigger's node s 2 mV before it switches on a rising input, referred to the input through its gain there and divided by the 1.8 V/ns input edge, which gives an edge jitter σ (0.31 ps at tt) and a white density 2 (2π fref σ)²/fref | \|CL\|² |
| divider | not simulated, carried at the plan's 0.3 ps | none |

T is the open loop of model/loop_eq.py at the lock point and CL = N T/(1+T). The jitter of each
source is √(∫ S_φ df) / (2π N fref) over 10 kHz to 50 MHz, and the total is their root sum of
squares.

The following are left out of the estimate:

- the PFD's own delay noise (the pump's output current noise is in);
- the bias currents of the pump and the oscillator, which are ideal sources in the noise decks;
- the channel noise of the varactors and bank switches, the output buffer, and the load of the
  divider and buffer on the tank;
- the three inverters after the reference buffer's trigger;
- the divider, at its allocation only.

## Results

`signoff sim signoff/sikspreadclock.toml model --corner tt -j 1`, model bench at tt, schematic
netlists with the PFD and pump extracted. Kvco 174.8 MHz/V, Icp 70.5 uA, band 6, 2.531 GHz in the
kicked run.

| source | jitter (ps rms) | L at 100 kHz (dBc/Hz) | L at 1 MHz (dBc/Hz) | plan (ps) |
|---|---|---|---|---|
| oscillator | 0.277 | -109.8 | -114.1 | 0.8 |
| pump | 0.616 | -102.6 | -107.3 | 1.2 with the PFD |
| filter resistors | 0.294 | -111.4 | -112.7 | |
| varactor taps | 0.530 | -98.3 | -115.7 | |
| regulator | 20.268 | -70.0 | -78.4 | 0.6 |
| modulator | 0.226 | -161.0 | -125.8 | 1.0 |
| reference (assumed) | 0.081 | -121.4 | -124.3 | 0.5 with the buffer |
| reference buffer | 0.049 | -125.6 | -128.5 | |
| divider (allocation) | 0.3 | | | 0.3 |
| total | 20.29 | -70.0 | -78.4 | 2.0 |

The free-running oscillator reads -116.6 dBc/Hz at 1 MHz. Without the regulator the sources add
to 0.99 ps. The regulator's noise through the oscillator's pushing (-193 MHz/V at vmid) misses the
specification's 2.5 ps by a factor of eight, and the failure note on regulator noise gives the
numbers and the candidates for a fix. plots/phase_noise.png (tools/plot_noise.py on the run's
jitter/phase_noise.csv) shows each source at the output, and the regulator lies under the total.

![phase noise by source](../plots/phase_noise.png)

## Fractional spur

The model loop (model/frac_tb.sv around loop_model, without the control logic) runs at
N = 25 + 2^-10, spread off, in the band whose lock voltage at that N is nearest vmid. The fractional
spur then sits at fref/1024 = 97.66 kHz, well inside the loop bandwidth, where the loop does not
filter it. The divider takes its ratios from the MASH 1-1-1 of meas/mash.py. After 3000 reference
cycles of settling, 2^15 divided edges are kept. The output's excess phase at each divided edge is
2π times the oscillator cycles counted less N fref times the elapsed time, which the testbench
gives exactly because each divided edge falls when the oscillator's phase reaches its count.

The record is windowed with a Hann window, so the resolution is 3.05 kHz and the first spur falls
on bin 32. The Hann window's sidelobes start at -31 dB and fall by 18 dB an octave. The level of a
tone is the power in the five bins about it divided by the window's energy, which holds the whole
main lobe, so a tone between bins reads within 0.5 dB. A phase tone of peak A gives
20 log10(A/2) dBc. The multiples of 97.66 kHz up to 50 MHz are searched, and a tone counts only
when its bin stands 15 dB over the median of the bins within 24 of it, the tones' own main lobes
left out. The modulator's shaped noise near 2 MHz read up to -76 dBc in a five-bin sum with no
tone in it (scratch analysis of a 2^14 record at tt), so the largest sum alone would report noise. When nothing stands out, the bench
says so and prints the highest level found as a bound.

At tt the largest spur is -84.0 dBc at 97.66 kHz (band 8), against the stretch row's -45 dBc. A
record of 2^14 edges gave -86.8 dBc at the same frequency (scratch run of the same testbench on the
tt parameters), so the level moves by a few dB with the record. The spur run costs about 30 s of
one core at each corner.

## CPU time

At tt the model bench took 659 s of CPU with the budget and the spur (user and system of
`signoff sim` under GNU time) against 345 s without them. The bench's own count of what the two
parts ran (noise_cpu_s) was 235 s. The spur run alone took about 30 s (a scratch run of the same
testbench on the tt parameters), so the budget's ngspice runs took about 200 s: the kicked and
reference transients, the tap transients, the pump's and the buffer's operating points and one
deck of 37 .noise analyses.

# Settling run

The settle bench (benches/settle.py) starts the loop from preset codes and a preset vtune with the
divided edge 2.5 ns late, runs it until the logic has raised lock, and then on for the cycles that
judge it. The oscillator and the divider are phase-domain models fitted at the corner being run, so
the time step follows the PFD edges and not the 2.5 GHz carrier. Every other block of the loop is its
transistor netlist, and the logic that acts in such a run is the product's RTL in Icarus through
d_cosim. The whole transistor loop runs the same start only at tt (lock bench), while this run covers
every corner.

## Loop under test

| block | in the run | source |
|---|---|---|
| refbuf, pfd, cp, lpf, lockwin, bias, ldo | transistor netlists of the schematics, wire loads as in spice/loop.spice | the corner's netlist |
| en, hold, preset, rstn, b[3:0], trim[1:0] | sky130_fd_sc_hd__buf_2 driven from fixed levels through 100 Ohm, as in spice/top.spice | kit cells |
| p[3:0], pext | spice/modulus_drive.spice (five buf_2) | kit cells |
| modulator, lock detector | build/rtl/loop_logic.vvp in d_cosim with 0.3 ns delay, the lock bench's wrapper | rtl/ |
| oscillator | beh/vco_beh.spice | fitted at the corner |
| divider | beh/mmd_beh.spice | fitted at the corner |

- The bias block's outputs for the oscillator, divider and output buffer end in kit NMOS diodes,
  because the inputs that they feed are not in the run. The oscillator's diode has the size of its
  own input device.
- The output buffer is left out. Its load on the tank is part of the fitted curves.
- The pump instance is written from the cp .subckt line of the netlist. A pump with trim ports gets
  trim1 and trim0 through kit buffers, with the band's code from `model.trim.code_for()`.

The phase-domain models took three parameters for this run. At their defaults the behavioural loop
of the loop note gives the same figures as before (`python3 benches/beh_loop.py` and `--divider`,
tt, 0.618 ns and 0.31 ps).

| model | parameter | default | use |
|---|---|---|---|
| vco_beh | gload, vload | 0, 0 | current gload (vtune - vload) drawn from vtune |
| vco_beh | cload | 0 | capacitance from vtune to VSS |
| mmd_beh | lag | 0 | divider delay in oscillator cycles |
| mmd_beh | wedge | 0.25 | output ramp in cycles, 0.5 in this run |

## Fit at the corner

Every fitted figure comes from simulations made by the same bench run, at the same corner, before
the loop starts.

- **Oscillator.** `oscchar.characterise()` runs the vco with its coil, biased by the bias block and
  loaded by the mmd and outbuf, over all 16 bands and vtune 0.4 to 1.4 V. It also gives the taps'
  DC current from vtune, the small-signal capacitance at vtune (1 MHz, oscillator at rest), the VREG
  current and the pushing df/dVREG.
- **Band.** The run takes the band whose frequency at vmid lies nearest 0.9975 N fref, which is where
  the search aims, so it starts on the code that the search would leave.
- **Tuning table.** The band's 11 points go through a not-a-knot cubic spline sampled every 5 mV,
  which becomes `.func fvco` (`smooth_curve` in meas/behfit.py). Read linearly, the 0.1 V points
  would give the gain of each chord, with a step at every point.
- **vtune load.** The taps' current is a line in vtune to within 2.5 pA (two resistive dividers), so
  vco_beh draws gload (vtune - vload) from vtune, beside cload at its value at the preset vtune.
- **Regulator.** vco_beh draws the band's VREG current and adds kpush (VREG - vreg0) to its
  frequency, where vreg0 is the VREG of the curves (1.3 V).
- **Divider.** The mmd bench's probe deck runs the mmd from a tank source through the tank's loss at
  the band's amplitude, with kit buffers on its code and the PFD as its load. The delay from the
  input edge to the divided edge, times the target frequency, becomes mmd_beh's lag in cycles. The
  divider model works on the phase less that lag, so every edge comes that much later, the first
  after release included.

## Run

- vtune, the pump output and the filter's inner node are preset with .ic to the vtune that gives
  N fref in the chosen band, with N = 25.3 (25 + 314573 / 2^20) and spread off.
- A probe run holds the pump and releases the divider and the logic one reference cycle after the
  start. It gives the regulator's output and the first divided edge. vtune is then moved by the
  pushing at that VREG, because the curves were taken at 1.3 V and the regulator sits 22 to 37 mV
  above it. The oscillator moves by 4.7 to 6.2 MHz over that difference.
- The release is moved by whole oscillator cycles, so that the first divided edge lags its
  reference edge by 2.5 ns to one cycle more.
- The pump is released 2 ns before that reference edge. The run lasts 0.45 us more and then 64
  reference cycles. Lock rises at the earliest 35 reference cycles after the loop enters the window,
  so the last 32 cycles find it high at every corner (lock_held_cycles).
- residual_ns is the largest phase error (divided minus nearest reference edge at the PFD inputs)
  over the last 32 reference cycles. lock_flag is 1 when lock rose and stayed high to the end.
- vco_phase_drift_ps checks the phase node against the trapezoidal integral of the fitted frequency
  along the simulated vtune and VREG.

### Solver

The run uses KLU, trap, reltol 2e-3 and a 100 ps step limit. The divider's output ramp is widened to
half a cycle (about 200 ps, 160 ps from 10 to 90 %), because its edge is exact only while the step
stays under half the ramp. Against the default reltol of 1e-3 the phase errors of the same deck move
by up to 44 ps over the run and 30 ps over the last 32 cycles. reltol 5e-3 moves them by 55 ps and
was not taken. On that deck ngspice alone took 203 s at 1e-3 and 166 s at 5e-3 (fast corner, the
machine shared).

## Results

Schematic netlists, `signoff sim signoff/sikspreadclock.toml settle --corner C -j 1`, one run at a
time. CPU is user plus system time of `signoff sim` and its children (`/usr/bin/time -v`).

| figure | tt | slow | fast |
|---|---|---|---|
| residual_ns (row settle, at most 1.2) | 0.539 | 0.595 | 0.595 |
| lock_flag (row settle_flag, at least 1) | 1 | 1 | 1 |
| initial_error_ns | 2.686 | 2.795 | 2.655 |
| settle_ns (phase error inside 1.2 ns from then on) | 240 | 280 | 230 |
| lock_rise_ns (from the first pair) | 660 | 710 | 570 |
| lock_held_cycles | 43 | 38 | 52 |
| band, trim_code | 7, 0 | 1, 0 | 14, 0 |
| band_aim_offset_mhz (vmid frequency less 0.9975 N fref) | -6.89 | 3.54 | -6.87 |
| vtune_preset_v, vtune_final_v | 1.013, 1.011 | 0.949, 0.942 | 1.000, 0.999 |
| kvco_mhz_v at the preset | 171.9 | 163.4 | 169.7 |
| kpush_mhz_v | -193.2 | -147.5 | -217.9 |
| vreg_v (mean over the run) | 1.332 | 1.337 | 1.322 |
| ireg_ma | 2.20 | 1.84 | 2.64 |
| tap_load_ua at the preset | 0.328 | 0.231 | 0.377 |
| vtune_load_pf | 1.56 | 1.79 | 1.39 |
| divider_delay_ns, divider_lag_cycles | 0.704, 1.78 | 0.886, 2.24 | 0.560, 1.42 |
| vco_phase_drift_ps | 0.007 | 0.002 | 0.005 |
| CPU of the oscillator fit (s) | 65 | 60 | 57 |
| CPU of the bench (s) | 325 | 282 | 270 |
| wall_time_s | 321 | 279 | 267 |

The three corners took 877 s of CPU together (14.6 core-minutes) with six or seven other
simulations running on the machine's eight cores. Earlier runs, with five or six beside it, took 223 s at tt, 248 s at slow and 240 s at fast (11.9 core-minutes). Those runs placed
the first divided edge at the nearest whole cycle rather than at least 2.5 ns late. They gave
0.568 ns from a 2.29 ns start at tt, 0.551 ns from 2.40 ns at slow (lock at 570 ns) and the fast
figures above.

With the trimmed pump (cp with trim1 and trim0, trim table 32'h55000000) the fast corner runs band 14
at trim code 1. A scratch run of the bench there gave 0.569 ns and lock held, with a 2.65 ns start.
It ran outside signoff, in a folder whose ngspice start-up file lacked signoff's `numdgt=10`, and
its oscillator fit read the band 3.8 MHz higher at vmid than the signoff run.

## Limits of the models

- The divider model carries no supply current, and its restart after release is placed by the probe
  run, not fitted.
- cload is the capacitance at rest, at the preset vtune. vtune moves by a few mV in the run.
- One N (25.3), spread off, one start error.

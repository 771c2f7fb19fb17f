# Real-number model

The model in model/ has one SystemVerilog module for each analog block, written with real numbers
and events for Icarus Verilog. The oscillator and the divider work in the phase domain, so there is
no event per carrier cycle, and every divided edge falls at the exact time at which the oscillator's
phase reaches its count. The filter is updated exactly between events. loop_model wires the blocks
to the ports of the control logic, and the testbench closes the loop around the real sscg_ctrl.

All values come from the model parameter file that the characterisation writes at each corner
(tests/cases/model_tt.params at tt). benches/modelrun.py reads it, refuses an unknown or missing key,
and writes it into the run folder as the package model_params, which every block imports. Icarus
has no array parameters, so the tables become functions of their index.

The agree bench writes a file for the step bench alone. It leaves out every one of the lock window's
and the start-up's keys (lockwin_window_s, lockwin_startup_s, bias_startup_s, ldo_ready_s,
ldo_time_s, ldo_departure_v), because the step bench reads neither inwin nor the start-up, and its
first line says so. The package then holds 0 for the times and a one-point table that puts VREG at
its level at once, and the cases refuse such a file. A file that leaves out only some of them is
refused as before.

## Blocks

| module | file | inputs | outputs |
|---|---|---|---|
| bias_model | bias.sv | en | ready, vmid |
| ldo_model | ldo.sv | en, bias_ready | ready, vreg |
| pfd_model | pfd.sv | ref_clk, div_clk, hold | up, dn |
| cp_model | cp.sv | up, dn, preset, bias_ready, trim, vout, vmid | iout, tie, vtie |
| lpf_model | lpf.sv | iin, iload, tie, vtie | vout, vtune, vtune trajectory |
| vco_model | vco.sv | band, vreg, vtune trajectory, target | phase, freq, itap, reached |
| mmd_model | mmd.sv | p, pext, rst, phase, reached | target, clk_div |
| lockwin_model | lockwin.sv | ref_clk, up, dn, bias_ready | inwin |

### Bias and regulator

The bias block is ready `bias_startup_s` after en rises, and vmid is `vmid_v` from then on. VREG
follows a schematic start-up run of the bias and regulator over 40 us, with en_reg BIAS_WAIT
reference cycles after en_bias through the top level's kit buffers and a resistor for the
oscillator's DC current. The settled level is VREG's mean over the last microsecond, and a run that
still moves by more than 0.5 mV there is refused. The regulator is ready `ldo_ready_s` after en and
the bias are up, once VREG stays within 25 % of its settled level, which is the end of its fast
rise. From then on VREG is `vco_vreg_v` plus its departure from the settled level
(`ldo_time_s`, `ldo_departure_v`, time from en_reg, at most 64 points within 0.25 mV of the run),
linear between points, held after the last one and updated every 20 ns. With `+vreg_settled` VREG
is `vco_vreg_v` from the ready time on. An enable shorter than the ready time never reads as ready,
both drop at once with en, and the oscillator runs only while the regulator is ready. In the model
bench on commit ea5412a (`signoff sim signoff/sikspreadclock.toml model --corner tt,slow,fast -j 3`),
the regulator was ready 0.089, 0.112 and 0.071 us after en_reg at tt, slow and fast, and VREG's
table departed from its settled level by 0.82, 0.67 and 0.15 mV at most from the first count on,
1.24 us after en_reg.

| corner | band at N 24.8, 25.3, 25.8 | same, VREG settled | lock time at N 24.8, 25.3, 25.8 (us) | same, VREG settled (us) |
|---|---|---|---|---|
| tt | 9, 7, 4 | 9, 7, 4 | 17.48, 19.16, 17.08 | 17.43, 19.16, 17.13 |
| slow | 3, 1, 0 | 3, 1, 0 | 17.10, 17.41, 22.50 | 17.10, 17.41, 22.50 |
| fast | 15, 14, 11 | 15, 14, 11 | 18.65, 18.13, 17.26 | 18.65, 18.13, 17.27 |

These lock times come from the model without the PFD and pump's lock offset.

### PFD

Each rising input edge sets its flop. When both are set, the reset reaches the flops `pfd_pulse_s`
later and clears both, so in lock up and dn are both `pfd_pulse_s` wide. An edge that arrives while
the reset is asserted is lost, as in the circuit. hold clears both flops and keeps them clear. up
and dn reach the pump `pfd_delay_s` after the flops change.

### Pump

    iout = Iup(trim, vout) [up] - Idn(trim, vout) [dn]        (one or both on)
    iout = cp_leak_a                                           (both off)
    iout = 0                                                   (preset, or bias not ready)

With preset the output node is also held at vmid. Iup and Idn are linear between the points of
`cp_vout_v`, so the loop cannot use a tuning voltage that the pump cannot drive. Beyond the grid
each current fades linearly to zero at its own rail (Iup at `vdd_v`, Idn at 0 V) and holds its end
value towards the other. The current is taken at the output voltage of the moment a switch
changes. hold reaches the pump through the PFD, which it keeps in reset.

### Filter

The state is the voltage across C1 (x1), the pump output across C2 (x2) and vtune (x3), across C3
and the oscillator's own capacitance `vtune_load_f`:

    C1 dx1/dt = (x2 - x1) / R1
    C2 dx2/dt = iin - (x2 - x1) / R1 - (x2 - x3) / R3
    C3' dx3/dt = (x2 - x3) / R3 - itap,        C3' = C3 + vtune_load_f

The inputs are constant between events, so each step is exact. The system matrix has the eigenvalue
0 (the total charge) and the two roots of

    R1 C1 C2 R3 C3' s^2 + (R3 C3' (C1 + C2) + R1 C1 (C2 + C3')) s + C1 + C2 + C3' = 0

which are real and negative. The module finds the modes and their inverse at time zero, checks that
each satisfies A v = lambda v, and at each update moves every modal coordinate by its own
exponential. With preset the pump output is held at vmid, x1 relaxes with R1 C1 and x3 with R3 C3'.
After each update it publishes vtune as

    vtune(t) = c0 + c1 (t - t0) + a1 exp(l1 (t - t0)) + a2 exp(l2 (t - t0))

which holds until its next update. An update comes at every change of the pump current or the tap
current, and at least every 10 ns.

### Oscillator

    f = F(band, vtune) + vco_pushing_hz_per_v (VREG - vco_vreg_v)

F is the table of `vco_freq_hz`, linear between the points of `vco_vtune_v` and held beyond its ends.
At each update the oscillator takes F and its slope Kvco at the present vtune, and integrates

    phase(t) = phase(t1) + f(t1) (t - t1) + Kvco * integral from t1 to t of (vtune - vtune(t1))

in closed form along the filter's trajectory. The phase is in cycles. The divider asks for a target
phase, and the oscillator solves for the time at which the phase reaches it (Newton's method to
1e-10 cycles) and wakes at that time, rounded to the 1 fs resolution of the run. Any earlier update
solves again. The tap current `vco_tap_current_a` is taken at the present vtune and passed to the
filter as its load whenever it has moved by more than 2 nA.

### Divider

A divided cycle starts on an oscillator edge, an integer phase. Its code is read 8 oscillator cycles
after the start, after the logic has answered the cycle's own clk_div edge, and the cycle ends ratio
cycles after its start, with

    ratio = 16 + p        (pext low)
    ratio = 8 + p[2:0]    (pext high)

clk_div rises `mmd_delay_s` after each start and falls `mmd_delay_s` after each read, so it is high
for 8 oscillator cycles, as the divider's last-cell modulus pulse is. While mmd_rst is high the count
stops and clk_div stays low. After release the count starts on the next oscillator edge, so the
first clk_div edge comes one ratio after release. The divided edges therefore carry the
modulator's whole time error and the divider's delay, to within 1 fs.

### Lock window

The window integrates the time for which up and dn differ and judges each reference cycle half a
period after its reference edge. inwin is high when that time was no longer than
`lockwin_window_s`. A cycle without pulses, as with the PFD held, reads inside, as in the circuit.
`lockwin_window_s` is the narrower side of the circuit's window under errors alternating in sign.
The circuit reads a held error with the divided edge early as inside up to about 1.25 ns at tt and
fast (lock window note), so the model's window is the same on both sides and narrower than the
circuit's there. The window's servo needs `lockwin_startup_s` after the bias comes up, and again after the reference
returns from a gap of more than 1.5 periods. Until then inwin is low.

## Step bench

model/step_tb.sv runs the locked loop without the logic. The filter starts at the voltage at which
the band's table gives N times the reference, the divider is released on a reference edge and the
PFD one half period later. The divider runs a ratio sequence from a file, one ratio a divided cycle,
in the same order as the logic would set p. After `settle` reference cycles every later reference
edge comes `step_s` late. `modelrun.step_response(params, folder, band, n, step_s, ratios=None,
cycles=60)` writes the MASH 1-1-1 sequence at n (meas/mash.py) for the settling cycles, then the
given ratios or the same sequence, and returns the time of each reference edge from the step and
the phase error there (divided edge minus the nearest reference edge, meas/phase.py).

`modelrun.replay_response(params, folder, band, n, step_s, ratios, open_cycles, before, cycles,
first_error, frequency)` starts the same bench as a transistor loop run starts instead. The filter
sits at the voltage at which the table gives the frequency, the divider runs the given ratios from
its release (one a divided cycle), and the PFD stays held until half a period after reference edge
open_cycles. A first run finds where the first divided edge falls, and a second moves every
reference edge after the first by the difference, so that the first divided edge lands
first_error after its reference edge, to 1 ps. The step comes before cycles after the closing
edge. The phase errors from the closing edge on have the divider's walk taken out, and are
returned from the step on, measured from their mean over the before cycles, as meas/fits.py's
split_step measures the transistor loop.

## Testbench

model/model_tb.sv instantiates sscg_ctrl and loop_model. The reference is a clock on a fixed grid
whose rising edges can be removed for a dropout. A register-bus task writes on a reference edge and
reads back through the combinational port. Each case is one run from power-up (`+case=NAME`).
rst_n is released 200 ns after time zero, and the first register write comes four reference cycles
later, after the logic's own reset synchroniser has let go.

| case | what it does | what it asserts |
|---|---|---|
| cold_start, cold_start_low, cold_start_high | reset release at N = 25.3 (the logic's reset value), 24.8 and 25.8 (written after the release, before the search) | lock within 25 us of reset release, lock holds 5 us with fail low, STATUS reads lock and the band; prints the band and the lock time, waited for up to 60 us |
| cold_start_settled, cold_start_low_settled, cold_start_high_settled | the same with VREG at its level from the regulator's ready time (`+vreg_settled`) | the same |
| near_band | search target 2 MHz above one band's vmid frequency, which only the fifth count finds | lock within 25 us, lock holds 3 us |
| spread_on | spread written on before the search | lock within 25 us, lock holds 40 us, the mean ratio goes 0.4 % below N |
| spread_off | spread on after lock, written off on the way down 0.45 % below N, next to the bottom of the triangle (design review R12) | lock holds 40 us after the write with fail low, the spread has stopped |
| dropout_locked | eight gaps of 200 ns without reference edges, 2 to 4.6 us apart, from 2 us after lock (R4) | at every gap: hold within 50 ns of the last edge, lock low from then to the return, the settled vtune moves under 30 mV, relock within 3 us of the first edge back; no preset and no band change; lock holds 5 us after the last |
| dropout_search | 200 ns gap inside the second search count (Q5) | the search starts again from code 1000, lock within 25 us of the return, lock holds 5 us |
| unreachable | reference 100 MHz above the top of the fastest band | fail rises within 60 us and stays |
| out_of_reach | reference 1 MHz above the top of the fastest band (Q2) | fail rises within 100 us and stays |
| spread_after | spread written on 2 us after an unspread lock (Q4) | lock holds 40 us, the spread reaches its depth |
| n_steps | N written 24.8, then 25.8 and 24.8 again while running (R7) | lock within 25 us of each write, fail never rises |
| band_boundary | search target 1 MHz above the middle of two neighbouring bands' vmid frequencies, spread on (R2) | lock within 25 us, lock holds 35 us, vtune within 0.4-1.4 V |
| acquisition | lock at vmid of a band (N at its vmid frequency), the band held by the override, then N written so that the target sits 30 MHz above the band's vmid frequency, spread off (R13) | lock within 25 us of the write of N, fail low; prints the time from closure to lock and C1 at closure |
| refused_write | N = 26.0 and a write to address 0x7 while locked | STATUS.refused set, N unchanged, refused cleared by its write, lock and band undisturbed |
| override | the band override set to a neighbour of the searched band while locked | the band follows the override, lock within 25 us of the write |
| override_cold | the band override written before the search, N at that band's vmid frequency, the filter discharged from power-up | the band follows the override, lock within 25 us of reset release, fail low; prints C1 at closure |
| long_lock | 10^5 locked reference cycles at N = 25.3 with a nonzero divider delay (R5) | no hold, no lock drop, STATUS.ref_lost low |

Every case also asserts, over its whole run:

- lock is never high while hold is high (R6);
- lock follows its rule at every reference edge: inwin is taken on each edge, lock rises on the edge
  after the 32nd consecutive sample inside and falls on the edge after the 4th outside, and a sample
  taken with hold or preset high reads outside and clears the count;
- every search keeps a band whose vmid frequency is within one count (N fref / 256) of the nearest
  to the search target, N times 0.9975 of the reference (searches under the override excepted);
- from each loop closure after a search until lock rises, the modulator input equals N and the
  spread is stopped, so the spread only starts after a lock that follows closure;
- with the loop closed, the modulator input moves by at most one spread step a divided cycle, and
  the spread's offset is zero on the cycle that it stops;
- clk_div has no edge while mmd_rst is high, and its first edge after release comes one ratio
  (plus up to one oscillator cycle and the divider delay) later (R3);
- every count of clk_div over 256 reference cycles while hold is high lies within the reach of the
  model divider, between ratio 31 at the lowest and ratio 16 at the highest frequency of the window,
  and is never zero (R14);
- the trim in force while locked is the parameter file's `trim_table` entry for the band;
- vtune stays within 0.4-1.4 V while locked on a reachable reference.

In the dropout case the dn pulse that runs until hold rises lands first on C2 and C3, so vtune
itself swings by far more than the charge that stays. The check uses the level that the filter's
charge settles to with the pump off, (C1 x1 + C2 x2 + C3' x3) / (C1 + C2 + C3'), and the case also
prints the swing in the gap and the step at the first edge back.

### Figures

| figure | from |
|---|---|
| failures | failed checks over all cases |
| cases | cases run |
| lock_time_us | the longest of cold_start_low, cold_start and cold_start_high, reset release to lock, search included; left out when one of them never locks, so the model bench fails |
| startup_band_moves | how many of the three N end in another band than their settled twin |
| band_n248, lock_time_n248_us | cold_start_low's band and lock time (n253 for cold_start, n258 for cold_start_high) |
| band_n248_settled, lock_time_n248_settled_us | the same for the settled twin |
| relock_us | dropout_locked, first reference edge after the gap to lock, the longest of the eight |
| fail_flag | unreachable, 1 when the run ends with fail high |

## Running it

| command | what it does |
|---|---|
| `python3 benches/logic.py` | every case on tests/cases/model_tt.params in $SIGNOFF_DIR (build/logic by default), prints failures and cases; `--case NAME` runs one |
| `python3 benches/modelrun.py cases --params FILE --case NAME` | the same from any parameter file, with each case's figures |
| `python3 benches/modelrun.py step --params FILE --band B --n N --step S` | the step bench, phase error per reference cycle |
| `make model` | compiles the testbench with the control logic into build/model/ |

The package, the model, the logic and the testbench are compiled into the run folder on every run,
so a patched copy of the logic is simulated as patched. `modelrun.run_cases(params, folder,
cases=None)` returns the figures above and every case's checks. Any compile error, simulator error,
unexpected log line or missing end line raises.

## Results

All 16 cases on tests/cases/model_tt.params (the characterisation at tt from the schematic
netlists), model, with the control logic before the override wait (OVERRIDE_WAIT) was added, from `signoff sim
signoff/sikspreadclock.toml logic --corner tt -j 1` (147 s of CPU, 2.5 minutes of wall time). No check
failed: failures = 0, cases = 16.

| case | figures |
|---|---|
| cold_start | lock 18.61 us after reset release, band 7 |
| dropout_locked | hold at most 44.0 ns after the last reference edge over eight gaps, settled vtune moved at most 7.8 mV (60 mV at the first edge back, 149 mV at most in the gap), relock at most 0.78 us after the first edge back |
| unreachable, out_of_reach | fail raised at the end of the search (14.1 and 14.6 us after reset release) and held |
| band_boundary | band 6, vtune 0.805 to 0.900 V while locked with spread |
| acquisition | 30 MHz from the band's vmid frequency, C1 at 0.902 V at closure, lock 4.37 us after closure (0.900 V and 3.91 us with OVERRIDE_WAIT, logic bench at tt after that change) |
| override_cold | C1 at 0.897 V at closure after OVERRIDE_WAIT (0.38 V and lock 9.4 us after reset release with the earlier 24-cycle wait), fail low |
| long_lock | no reference loss over 10^5 locked cycles |

At tt every reference that passes the search's count check lies within the model's reach (band 0
reaches 87 MHz above its vmid frequency, and the check allows 4 counts, about 40 MHz), so the
out_of_reach case ends in fail through that check and not through a lock that slips.

The step bench on the same parameters, band 7 at N = 25.0 (lock at 0.804 V, Kvco 168 MHz/V, Icp
70.5 uA), with a 0.5 ns reference step and its run without the step subtracted, stayed within 3.9 ps
of the loop equations (model/loop_eq.py, 1.05 MHz bandwidth) over 100 reference cycles. On a
slow-like file made by hand (Icp 58 uA, Kvco 0.8 times, not a characterisation, under build/ only),
override_cold raised fail with the earlier 24-cycle override wait, and lock came 12.96 us after
reset release (see the failure note on the override from power-up). With OVERRIDE_WAIT the case
passes at every corner in the model bench.

## Fitted values

The model bench measures every block at its corner through the signoff header and netlist and fits
these values before it runs the cases (`signoff run` in `make ci` on a clean clone of edf9155,
schematic netlists). The filter's resistors and capacitors are each simulated at the corner. The
oscillator table (16 bands over vtune 0.4 to 1.4 V) and the pump tables at every trim code are in
the run's model.params, and tests/cases/model_tt.params holds the tt file that the logic bench reads.

| parameter | tt | slow | fast |
|---|---|---|---|
| R1 (kOhm) | 9.199 | 10.97 | 7.715 |
| C1 (pF) | 300 | 336.6 | 265.3 |
| C2 (pF) | 7.598 | 8.524 | 6.72 |
| R3 (kOhm) | 7.396 | 8.816 | 6.206 |
| C3 (pF) | 1.496 | 1.68 | 1.322 |
| oscillator load on vtune (pF) | 1.592 | 1.793 | 1.418 |
| vmid (V) | 0.9001 | 0.8994 | 0.8956 |
| pushing (MHz/V) | -193.1 | -147.4 | -217.8 |
| PFD pulse in lock (ps) | 561.3 | 629.3 | 489.3 |
| PFD delay (ps) | 567.6 | 675.4 | 460.4 |
| divider delay (ps) | 699 | 883.4 | 557.8 |
| lock window (ns) | 1.14 | 1.06 | 1.14 |
| window start-up (us) | 0.35 | 0.01 | 0.25 |
| bias start-up (us), run of ea5412a | 0.839 | 0.932 | 0.537 |
| regulator ready after en_reg (us), run of ea5412a | 0.0891 | 0.112 | 0.0715 |
| pump up / dn at vmid, code 0 (uA) | 70.5 / 70.5 | 58.3 / 58.3 | 84.7 / 84.8 |

At slow the modulator's walk of 0.8 ns already reads inside the window from the first cycle, so the
window start-up figure there only says that the window is never too short for it.

The same run gave lock_time 16.48 to 18.61 us, relock 0.58 to 0.78 us, bandwidth 0.80 to 1.31 MHz
over the bands, peaking at most 0.92 dB, no failed assertion over the 16 cases and fail_flag 1 at
every corner. Each bandwidth check against the model's own step response agreed within 2.8 %.

## CPU time

The model bench's CPU at each corner, from paired runs of commits 8d0cc2d and 889ae5a side by side on
one machine (Intel Xeon at 2.00 GHz, 8 cores, with other work on it), `signoff sim
signoff/sikspreadclock.toml model --corner C -j 1`, schematic netlists with the drawn pfd and pump
extracted. The whole bench is user and system time of signoff and its children. Each step is the
bench's own note for it: wall time for the characterisation and the cases, which is close to CPU on
one thread, and noise_cpu_s for the spur and the jitter budget. Every figure that the bench prints,
and every value of model.params except the pump tables, is the same in both runs at every corner.
The pump tables differ by at most 4.4e-8 of a current.

| step (s) | tt 889ae5a | tt 8d0cc2d | slow 889ae5a | slow 8d0cc2d | fast 889ae5a | fast 8d0cc2d |
|---|---|---|---|---|---|---|
| pump | 22.5 | 8.1 | 25.0 | 7.5 | 21.6 | 7.6 |
| oscillator | 54.1 | 56.7 | 68.6 | 59.7 | 68.1 | 69.4 |
| pfd | 12.1 | 9.3 | 17.4 | 13.3 | 16.3 | 12.4 |
| divider | 12.3 | 10.9 | 14.6 | 18.9 | 14.9 | 14.4 |
| lock window | 55.8 | 54.3 | 73.7 | 75.0 | 63.8 | 60.9 |
| characterisation | 159 | 142 | 203 | 178 | 188 | 167 |
| cases | 172 | 177 | 163 | 164 | 186 | 186 |
| of which long_lock | 106 | 116 | 91 | 93 | 116 | 122 |
| spur and jitter budget | 171 | 98 | 25 | 22 | 30 | 31 |
| whole bench | 519 | 431 | 407 | 380 | 418 | 398 |

The machine's load moved the unchanged steps (oscillator, divider, lock window, cases) by up to
30 % between runs, so only the steps that changed are read as savings, about 15 s a corner in the
pump, 3 to 4 s in the pfd timing run and 73 s in the budget at tt:

- The pump's tables come from transient staircases in place of dc sweeps (pump note).
- The pfd timing run, which holds the drawn pfd and pump, uses the KLU solver and keeps only the
  vectors that it writes (pfd note, reference spur).
- The jitter budget runs the noise of the pair and tail copies in a deck of its own (jitter note).

Tried and left out:

- KLU in the lock window sweep, about a tenth cheaper, turned the first cycle at slow from inside
  to outside, which moved the window start-up from 10 to 20 ns.
- Current sources at the bias block's operating point in place of the block cut the sweep by about
  a third, and moved the same start-up at slow the same way.
- Longer step limits in the sweep moved the window itself: a 200 ps limit read 1.22 ns on the early
  side at tt against 1.10 ns, and 100 ps moved the start-up at tt from 0.36 to 0.34 us.
- The oscillator's steps are set by 50 steps a cycle, and KLU or saved vectors did not help its
  small runs (no change in a scratch deck of 22 runs).

The long_lock case runs 10^5 locked reference cycles (1.02 ms of model time) and takes 56 to 66 %
of the cases' time at each corner, 91 to 122 s a run here.

## Agreement with the transistor loop

The agree bench presets the whole transistor loop at N = 25.3 (loop note), releases the divider so
that its first edge falls at the mean of the modulator's walk plus the static error that carries
the oscillator taps' current, and holds the pump for 4 reference cycles while the divider's reset
cycles pass. It then closes the loop, runs 4 reference cycles, moves the reference 1 ns later and
runs 60 more (0.6 us). The model repeats that start (`modelrun.replay_response`): the ratios that
the transistor divider counted from its release, the pump held as long, the oscillator at the
frequency that the transistor loop ran at while the pump waited, and its first divided edge as far
from the model's own lock point as the transistor loop's was from its own. Each loop's error has
the walk taken out and is measured from its mean over the 4 cycles before the step.
step_error_pct is the largest difference between the two over the 60 cycles after the step, as a
percentage of the step.

`signoff sim signoff/sikspreadclock.toml agree --corner tt,slow,fast -j 2`, model against the
schematic loop:

| corner | step_error_pct | settled model | start error (MHz) | first divided edge (ns) | CPU (s) |
|---|---|---|---|---|---|
| tt | 8.21 % | 31.2 % | -0.39 | 1.133 | 1469 |
| slow | 12.21 % | 25.4 % | -0.58 | 1.143 | 1257 |
| fast | 8.11 % | 9.48 % | +0.27 | 0.732 | 1467 |

The CPU is that of a run with `-j 2` on a machine carrying five to six other simulations (69.9
core-minutes for the three corners). Most of it is the 0.76 us of whole transistor loop, and the
characterisation takes 130 to 143 s of it (failure note agree-closed-start.md).

The settled column compares the same transistor response with the model run settled for 600
cycles, its run without the step subtracted (step_error_settled_pct). It is large at tt and slow
because there the first divided edge came one oscillator cycle later than aimed, so the transistor
loop started 0.4 ns from its lock point. The model is the slower of the two after the step at tt and
slow, which fits the lock offset of the PFD and pump that it lacks.

With the drawn PFD and pump extracted (`make ci` on a clean clone of commit c77d7c7) the same
bench gives 20.3 % at tt, 38.7 % at slow and 17.6 % at fast, so the row is missed again at tt and
slow. The drawn PFD moved the loop's lock offset from +85 to +202 ps at tt and from +114 to +357 ps at
slow (pfdcp bench), and the model has no lock offset of its own, so its start, placed as far from
its lock point as the transistor loop's first divided edge was from the loop's, is off by about that
offset. Against the model run settled for 600 cycles the same responses differ by 21.5 % at tt and
6.2 % at slow. The model needs the PFD and pump's static offset, measured at the corner, before the
start can be repeated.

Three attempts are recorded. The first fitted the transistor loop's pull-in from its preset and
took it out (agree-preset-start.md: 13.9 %, 6.2 % and 22.2 % at tt, slow and fast). The second took
the loop apart from its own waveforms (agree-loop-pieces.md). The oscillator's gain in the loop
was 6 to 8 % below the table's slope, mostly the taps' lag, and the pump's charge per ns of phase
error 1 to 5 % above its table. Together they move the step response by a few % of the step, and
the difference came from the bench's start: a VREG jump and tap offsets from the tank's initial
condition, a preset 5 to 12 MHz off and the reset cycles' walk inside the closed loop. The third
started the loop locked and let the model repeat its start (agree-closed-start.md, the figures
above).

The fifth attempt gave the PFD a delay and a release of its own for each output and the pump its
net switching charge a cycle, both measured at the lock point in PFD and pump runs at the corner
(agree-pfd-pump-offset.md). The pump sinks 10 to 19 fC a cycle beyond its tables, which sets most
of the offset, and the model then locks at +170, +339 and +163 ps at tt, slow and fast. The agree
bench gave 9.23, 9.44 and 5.44 % (`signoff sim` at each corner, merged extraction). With that
offset the model's acquisition at slow locks after the logic's time-out, so model_cases misses 4
assertions there (model-slow-lock-offset-window.md). These model changes are kept off the main line
at commit 30d9e9a until the offset leaves more of the lock window at slow, and the model described
above is still the one without the switching charge.

### CPU share

The clean-clone run of commit ec55493 spent 71.4 core-minutes on the agree bench on the slower
machine of the sign-off split (Intel Xeon @ 2.00 GHz, 8 cores), against a share of 40. A run of
commit 889ae5a at tt on that machine took 120 s to characterise, 155 s for the 90 ns probe and
1150 s for the 767 ns of whole loop.
The bench now runs 4 locked cycles before the step instead of 8, since the level and its drift are
measured well enough from 4 (drift_before_ps 2.1 at tt, -0.4 at fast, 3.1 at slow), and it stops at
the last compared edge. The whole-loop decks also keep only the waves they write, restore trtol 7 and
probe for 60 ns (loop note, "CPU shares"). The whole loop now runs 717 ns and the probe 60 ns.

`signoff sim signoff/sikspreadclock.toml agree --corner C -j 1`, model against the schematic loop
with cp and pfd extracted, before and after (commit 8ca1cc5). Before is commit 889ae5a at tt and the
clean-clone run of ec55493 at slow and fast, whose benches are the same (its tt figure was
20.167 %):

| corner | step_error_pct before | after | settled model, after | start error (MHz), after | CPU (s) before | after |
|---|---|---|---|---|---|---|
| tt | 20.17 | 20.10 | 15.75 | -0.56 | 1410 | 1138 |
| slow | 38.76 | 38.29 | 11.76 | -0.73 | not run | 925 |
| fast | 17.59 | 16.04 | 21.57 | -0.16 | not run | 1223 |

The three corners took 54.8 core-minutes after, still over the share. The 60 compared cycles alone
are 0.6 us of whole loop, and at the 1.2 to 1.5 s of CPU per ns that the loop costs here they take
12 to 15 minutes of one core a corner, so the share of 40 cannot be met by the bench's own settings.
model_agreement is still missed at tt and slow.

## Limits of the model

- The pump tables cover the output from 0.3 to 1.5 V (the characterisation's grid). Outside it each
  current is faded to zero at its own rail, which is an assumption, not a measurement.
- The oscillator is linearised about vtune at each update, at least every 10 ns, and the table is
  linear between its points, so a step that carries vtune across a table point follows the table's
  slope on each side.
- The pump current is taken at the output voltage of the moment a switch changes and the tap current
  is passed on in steps of 2 nA.
- The tap current table was taken at the regulator's level and is used whether or not VREG is up.
- The bias is ready or not. VREG's start-up is taken from the transistor run with a resistor for
  the oscillator, and the pushing, measured 50 mV either side of `vco_vreg_v`, is applied linearly
  to departures of up to 330 mV. The oscillator is taken to start at the ready time, a chosen level
  and not a measured start of oscillation.
- VREG in the model is `vco_vreg_v` (1.3 V), the level of the tuning table. The regulator in the
  transistor loop sits at 1.32 to 1.34 V, so the loop's oscillator runs 5 to 7 MHz below the table
  at the same vtune. With the tank's wire load and the transistor runs' 16 ps step, the loop locks
  some 30 MHz lower on the table, and so at a vtune 0.15 to 0.2 V higher than the model's, where
  the taps draw about 0.2 uA more.
- The varactor taps follow vtune through megohm dividers with a capacitive path beside them. In a
  block run at tt (band 5, vtune 0.9 V) the oscillator's gain to a fast vtune step was 159 MHz/V
  against 172 MHz/V at DC, and the taps relax to their DC share with 1.2 to 1.8 us. The model uses
  the DC table alone. On the loop equations this changes the step response by about 4 % of the
  step, to the slow side (failure note agree-loop-pieces.md).
- The PFD and pump have no static offset of their own in the model. The transistor loop locks 65 ps
  (tt) to 141 ps (slow) late, of which the taps' current explains about 40 ps at tt.
- The lock window reads outside during its servo's start-up, which is the pessimistic side.
- Icarus runs about 1 us of real-number statements a second, so a locked microsecond costs about
  0.12 s of CPU and the 21 cases about 2 to 2.5 minutes, most of it in long_lock.

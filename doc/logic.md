# Loop logic

The logic that acts inside the transistor loop runs is the MASH 1-1-1 modulator in the clk_div domain
and the lock detector in the clk_ref domain. Both are synthesisable SystemVerilog for
sky130_fd_sc_hd. In the loop decks they run in Icarus through ngspice's d_cosim, wrapped by
loop_logic. The sequencer, band search, registers, reference-loss detector and spread are not
built yet. They will sit in the same top level around these modules, and the modulator's n_int and
n_frac inputs are where the spread offset (with its carry into N_int) will enter.

| module | clock | contents |
|---|---|---|
| mash111 | clk_div | three 20-bit accumulators, error cancellation, divider code flops |
| lock_detect | clk_ref | inwin sample flop, in-window and out-of-window counters |
| reset_sync | either | two-flop reset, asserted at once and released on the second edge |
| loop_logic | both | d_cosim wrapper, N from plusargs, one reset_sync per domain |

## Modulator

Each accumulator adds the registered sum of the stage before it, so every path has one 20-bit
adder between flops. The carries are realigned by the cancellation

    y(n) = c1(n-2) + c2(n-1) - c2(n-2) + c3(n) - 2 c3(n-1) + c3(n-2)

which gives Y = z^-3 F/2^20 - (1 - z^-1)^3 S3/2^20, so y lies in -3 to +4 and its long-run mean is
exactly n_frac / 2^20. The first sum resets to 1, which breaks up the short cycles of simple
fractions and leaves the mean unchanged.

The ratio N_int + y is clamped to 8 to 31 and registered as the divider code. p and pext come
straight from flops with no logic after them.

| ratio | p[3:0] | pext |
|---|---|---|
| 16 to 31 | ratio - 16 | 0 |
| 8 to 15 | ratio - 16 modulo 16 (p[2:0] = ratio - 8) | 1 |

In reset the code is 9 with pext 0 (ratio 25). After the reset release the code holds for two
clk_div edges in the synchroniser, the third edge loads N_int, and the modulated sequence follows.
meas/mash.py is a Python model of the same pipeline, cycle for cycle from reset.

Note that a loop run started in lock sees a start-up phase step from the modulator. The pipeline
delays the fraction by three cycles and the reset code adds its own error, so the divided edge
settles around a fixed offset from its ideal place. From the Python model (cumulative sum of
ratio minus N over 4096 cycles, with three cycles at the reset code first, as after a release just
before a clk_div edge):

| N | centre of the phase walk | walk range in steady state |
|---|---|---|
| 24.8 | -1.8 VCO cycles | 3.6 cycles |
| 25.3 | -1.85 VCO cycles | 3.7 cycles |
| 25.8 | -4.8 VCO cycles (1.9 ns) | 3.6 cycles |

A loop bench can move its reference start by that offset, computed with `phase_walk`.

## Lock detector

inwin is taken by one flop on each clk_ref rising edge, and the counters only see that flop. A
sample taken while the detector is disabled or cleared reads as outside the window.

- Lock rises on the edge after the 32nd consecutive in-window sample.
- Lock falls on the edge after the 4th consecutive sample outside.
- While enable is low or hold or preset is high, the counters and lock are cleared.
- hold and preset also mask the lock output directly, because hold can rise while clk_ref has
  stopped.

In loop_logic the detector is enabled once the reset is released, so lock rises on the 35th
clk_ref edge after rst_n goes high (two edges of synchroniser, 32 samples, one edge).

## Co-simulation wrapper

loop_logic has one input vector and one output vector. The first node in each d_cosim list is the
most significant bit.

| vector | bits, first to last |
|---|---|
| inputs[3:0] | clk_ref, clk_div, rst_n, inwin |
| outputs[5:0] | p3, p2, p1, p0, pext, lock |

`make rtl` compiles build/rtl/loop_logic.vvp. N is set by plusargs in sim_args (defaults 25 and
314573, that is 25.3). A value out of range stops the simulation with an error, and the log carries
a line `loop_logic: N is 25 + 314573 / 2^20`. The vvp path must be absolute, because a bench runs in
its own folder. These lines run in ngspice 45 with the kit's models:

```
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include <project>/spice/modulus_drive.spice

aadc [clk_ref clk_div rst_n inwin] [d_clk_ref d_clk_div d_rst_n d_inwin] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [d_clk_ref d_clk_div d_rst_n d_inwin] [d_p3 d_p2 d_p1 d_p0 d_pext d_lock] logic
.model logic d_cosim delay=0.3n simulation="ivlng"
+ sim_args=["<project>/build/rtl/loop_logic.vvp" "+n_int=24" "+n_frac=838861"]
adac [d_p3 d_p2 d_p1 d_p0 d_pext d_lock] [p3 p2 p1 p0 pext lock] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Xdrive VDD VSS p3 p2 p1 p0 pext p3_mmd p2_mmd p1_mmd p0_mmd pext_mmd modulus_drive
```

- modulus_drive is five sky130_fd_sc_hd__buf_2, so the divider sees kit edges. The kit's cell
  netlist carries no junction areas.
- The d_cosim delay of 0.3 ns stands for a kit flop's clock-to-output (dfrtp_1 into buf_2 and
  20 fF: 0.18 ns at tt, 0.26 ns at slow, 0.14 ns at fast). d_cosim's default is 1 ns.
- adc_bridge converts an edge at the first accepted time point past mid-supply, so clk_div and
  clk_ref reach the logic up to one time step late.
- Until the logic's first event the dac_bridge outputs sit at 0 V. ivlng writes 0 to every input at
  start, so rst_n low at time zero resets the flops at once.
- The .spiceinit of the run folder needs `set ngbehavior=hsa` for the kit models, as the signoff
  one has.

## Results

| check | run | result |
|---|---|---|
| mean of N_int + y over 65536 cycles, N = 25.3, 25.02, 24.8, 25.5, 15.5 | tb_mash111 in Icarus | within 2.8e-5 of N, and equal to meas/mash.py cycle for cycle |
| y within -3 to +4, code formula, reset code | tb_mash111 | no errors |
| noise below fs/64 against third-order shaping | meas/mash.py | 0.95 to 1.4 times |
| lock sequences (32 in, 4 out, hold, preset, enable, reset) | tb_lock_detect | no errors |
| no unknown output after reset, plusargs, lock on edge 35 | tb_loop_logic | no errors |
| code sequence through d_cosim and modulus_drive, N = 24.8 | tests/cases/logic_cosim.sp, tt, kit models | equal to meas/mash.py, lock on edge 35 |
| clk_div to buffered code at mid-supply | same deck, tt | 0.51 ns (model path, the divider allows 2 ns) |

The tests are run by `python3 -m pytest -q tests/test_rtl.py tests/test_mash.py` (about 40 s, most
of it the ngspice deck).

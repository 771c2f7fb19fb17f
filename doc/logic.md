# Control logic

The control logic is sscg_ctrl, synthesisable SystemVerilog for sky130_fd_sc_hd with two clocks.
clk_ref (100 MHz) runs the registers, the sequencer, the band search and the lock detector. clk_div
runs the modulator, the spread profile and the reference-loss detector. Every wait below is counted
in clk_ref cycles and is a module parameter.

| module | clock | contents |
|---|---|---|
| sscg_ctrl | both | registers, sequencer, band search, divided-cycle count, trim table, spread step, word handshake |
| mash111 | clk_div | three 20-bit accumulators, error cancellation, divider code flops |
| spread_profile | clk_div | modulator input as N less the triangle's offset, half-period count |
| lock_detect | clk_ref | inwin sample flop, in-window and out-of-window counters |
| ref_loss_detect | both | Gray count of clk_ref edges, its synchroniser and history in clk_div, loss flag |
| reset_sync | either | two-flop reset, asserted at once and released on the second edge |

rtl/trim_default.svh holds the reset value of the trim table and is included by sscg_ctrl, so every
compile needs the rtl folder on its include path (`iverilog -g2012 -I rtl rtl/*.sv ...`,
`read_slang -I rtl ...`).

## Ports

| port | dir | clock | use |
|---|---|---|---|
| rst_n | in | async | reset, synchronised in each domain |
| reg_we, reg_addr[3:0], reg_wdata[15:0] | in | clk_ref | register writes |
| reg_rdata[15:0] | out | none | combinational read of reg_addr |
| lock, fail | out | clk_ref | status (lock is also cleared at once by a reference loss) |
| en_bias, en_reg | out | clk_ref | power-up sequence |
| bank[3:0] | out | clk_ref | capacitor bank code |
| hold | out | clk_ref, and at once from the loss detector | pump off |
| preset | out | clk_ref | vtune to vmid |
| mmd_rst | out | clk_ref | divider realignment pulse |
| trim[1:0] | out | clk_ref | pump current step of the band in force |
| p[3:0], pext | out | clk_div | divider code, straight from flops |
| inwin | in | clk_ref | lock window result of the last cycle |

## Registers

Writes are taken on the clk_ref edge while reg_we is high. A write to an unknown address, or of N
outside 24.8 to 25.8, is refused. It changes nothing and sets STATUS.refused. Bits not listed are
ignored on write and read as 0.

| addr | name | bits | reset |
|---|---|---|---|
| 0x0 | CTRL | [0] spread_en, [1] override_en, [5:2] override_code | 0 |
| 0x1 | N_LO | N fraction [15:0], staged until N_HI is written | 0xCCCD |
| 0x2 | N_HI | [3:0] fraction [19:16], [8:4] integer part; the write applies N with the staged N_LO | 0x0194 |
| 0x3 | TRIM_LO | trim of bands 0 to 7, band b at [2b+1:2b] | TRIM_DEFAULT[15:0] |
| 0x4 | TRIM_HI | trim of bands 8 to 15 | TRIM_DEFAULT[31:16] |
| 0x8 | STATUS | [0] lock, [1] fail, [5:2] band, [9:6] state, [10] refused, [11] ref_lost | |

- N resets to 25.3 (integer 25, fraction 314573). The accepted codes run from 24 + 838861/2^20 to
  25 + 838861/2^20, the nearest codes to 24.8 and 25.8. N_LO and N_HI read back the N in force.
- A STATUS write with bit 10 set clears refused. Any other STATUS write is ignored.
- The register block leaves reset with the clk_ref reset synchroniser, so a write in the first two
  clk_ref cycles after rst_n rises is lost without a flag. The model testbench waits four cycles.
- ref_lost reads the loss flag as the clk_ref side sees it, high from the loss until the recovery.
- trim follows the band in force through the table one clk_ref cycle after a bank change.

## Sequence

| code | state | outputs | leaves |
|---|---|---|---|
| 0 | OFF | all off, hold and preset high | on the first clk_ref edge after the reset release |
| 1 | BIAS | en_bias | after BIAS_WAIT |
| 2 | REGULATOR | en_bias, en_reg | after VREG_WAIT |
| 3 | SEARCH | hold, preset, bank under search | after five counts, or OVERRIDE_WAIT with the override |
| 4 | CLOSE | hold, mmd_rst pulse | after the pulse, with hold and preset released |
| 5 | ACQUIRE | loop closed, lock detector counting | when lock rises |
| 6 | LOCKED | lock | to SPREAD when spread_en is set |
| 7 | SPREAD | lock, spread running | to LOCKED when spread_en is cleared |
| 8 | RECOVER | hold | when the reference is back, to CLOSE (band chosen) or SEARCH |

| parameter | default | use |
|---|---|---|
| BIAS_WAIT | 150 (1.5 us) | en_bias to en_reg, so the regulator's reference filter is charged to a settled vref |
| VREG_WAIT | 100 (1 us) | en_reg to the search |
| SETTLE_CYCLES | 24 (0.24 us) | wait after every bank change before a count |
| COUNT_CYCLES | 256 | reference cycles of one count, also the target count |
| REACH_COUNTS | 4 | largest error of the chosen band's count that still passes |
| OVERRIDE_WAIT | 1400 (14 us) | preset held on the override before closure, as long as a search |
| REALIGN_CYCLES | 2 | length of the mmd_rst pulse |
| LOCK_TIMEOUT | 1000 (10 us) | closure to fail when lock has not risen |
| LOCK_CYCLES, UNLOCK_CYCLES | 32, 4 | lock detector |
| STALL_CYCLES | 3 | clk_div cycles without a reference edge that mean a loss |
| SPREAD_DEPTH | 5243 | triangle depth as a fraction of N, in units of 2^-20 (0.005), also sets the search target |
| SPREAD_HALF | 1587 | divided cycles from the top of the triangle to the bottom, half its period |

With the defaults a cold start reaches closure 2.5 us + 5 x (0.24 + 2.56) us = 16.5 us after the
reset release, plus a few cycles for the handshake and the pulse.

### Band search

The search holds the pump off with vtune at vmid and aims at N x 0.9975, the middle of the spread,
whether the spread is on or not. During the search the modulator runs at N with the spread stopped,
so a VCO on target gives COUNT_CYCLES x (1 - SPREAD_DEPTH / 2^21) = 255.36 divided cycles, and every
count is judged against that target. The divider runs freely throughout the search.

- Each step sets one bit, MSB first, waits SETTLE_CYCLES and counts clk_div over COUNT_CYCLES
  reference cycles. A count above the target (256 or more) means the VCO is fast and the bit stays
  set. The word of a new N reaches clk_div within about ten reference cycles, well inside the
  settling, so every count runs at the N in force (see Crossings).
- After four steps the code c is the last fast code. The fifth count is taken at the neighbour not
  counted by the last step (c + 1 when bit 0 stayed set, c when it was cleared), so both c and c + 1
  have a count. The code whose count is nearer the target is kept. A count's distance is a whole
  number of counts plus 0.36 below the target or 0.64 above it, so of two counts the same whole
  number away the one below is nearer, and c is kept when both counts are equal. At c = 15 the fifth
  count repeats band 15.
- The count is a 10-bit Gray counter of clk_div edges, synchronised into clk_ref, converted to
  binary and read at both ends of the window. Each count is judged on the cycle after its window.
- With override_en set, the search sets the bank to override_code, holds preset for OVERRIDE_WAIT
  and closes with no count and no reach check. The wait is as long as a search because the filter is
  still discharged after power-up, and R1 C1 is about 2.8 us at tt and 3.5 us at slow. With only
  SETTLE_CYCLES of preset, C1 stood at 0.38 V at closure in the model and lock came near the
  timeout.

One count is about 10 MHz at the VCO, so with bands 12 MHz apart the chosen band can be the
neighbour of the nearest one when the two counts tie.

### Closure

In CLOSE the word that ends the search is sent to clk_div and acknowledged first. Then
mmd_rst is high for REALIGN_CYCLES clk_ref cycles. It falls on a clk_ref edge together with hold and
preset, so the first divided edge comes one division ratio later next to a reference edge. The clk_div
logic simply stops while the divider is held. The lock detector is enabled from ACQUIRE on, and the
no-lock timeout runs from the end of the pulse.

Spread is turned on in LOCKED when spread_en is set and turned off when it is cleared. The profile
itself starts and stops only at the top of the triangle. From closure until lock the spread request
is always clear, because every way into the search clears it (after a reference loss the frozen
profile simply resumes, see Reference loss).

## Fail

fail is sticky. It rises when:

- the chosen band's count differs from the search target (255.36) by more than REACH_COUNTS, that is
  the count is 251 or less, or 260 or more;
- lock has not risen LOCK_TIMEOUT cycles after closure (10 us). The model without the PFD and
  pump's lock offset acquires in about 7.3 us at slow, its slowest case. With the drawn PFD and
  pump's offset in the model the acquisition at slow runs past the time-out, and this is an open
  item;
- lock drops in LOCKED or SPREAD with neither a reference loss nor a register write, so a reference
  just out of reach (one that locks, slips and relocks) ends in fail.

After a fail the sequencer stays in ACQUIRE with the loop closed and keeps trying, and a later lock
does not clear fail. Reset and every write that restarts the search clear it.

## Register writes while running

A write of N (an accepted N_HI write) or a change of the override (override_en, or override_code
while override_en is set) in SEARCH to SPREAD restarts at the first bit of the search. Spread is turned
off, and the profile is stopped with its offset at zero as soon as the word reaches clk_div, because
the loop is open. The timeout is armed again at the next closure. Such a write in RECOVER also turns
the spread off and makes the recovery end in a new search, so the spread comes back only after the
next lock. In OFF, BIAS and REGULATOR it only changes what the search will use. A spread_en or trim
write never restarts. A write of N also starts the step's computation (see Spread profile).

## Reference loss

The clk_ref domain keeps a 3-bit Gray count of its edges. clk_div synchronises it with two flops and
keeps the last three samples, and the loss flag is set when the synchronised count equals the sample
of three cycles before. In lock the count advances by 2 to 4 over three divided cycles wherever the
modulator puts the divided edge, and a sample taken mid-change reads as the old or the new count, so
it never stays still while the reference runs. The detector waits until its history holds five
samples after each reset release.

The first synchroniser flop and the loss flag take the falling edge of clk_div, which comes one
divider high time (8 VCO cycles, about 3.2 ns) after the divided edge. In lock the count has settled
by then, so the sample is never taken mid-change, and the flag is set half a cycle after the
divided edge that finds the count still. Both are half-cycle paths for timing.

- The flag sets two clk_ref flops asynchronously, because clk_ref has stopped. Their output raises
  hold at once, which also clears the lock detector and masks lock.
- In lock hold rises four divided cycles and one divider high time after the last reference edge,
  about 43 ns with a 3.2 ns high time.
- The rising-edge logic of clk_div takes the flag through one more flop (freeze_div), because the
  divider is low for only 8 VCO cycles at ratios 16 to 23 (2.7 ns at 3 GHz, mmd bench), which leaves
  no room for logic from the falling edge to the rising edge. From the next rising edge on, while
  the flag is set, the spread profile and the modulator input are frozen and a new word is not
  taken. bank is held by the stopped clk_ref domain and by RECOVER.
- When clk_ref returns, the sequencer enters RECOVER on its first edge. The clk_ref side acknowledges
  the flag, and the clk_div side clears it once the count moves again. The release reaches clk_ref
  through the two flops, then the sequencer realigns the divider (CLOSE) and releases hold, with no
  new search. A loss before the band is chosen restarts the search from its first bit instead.
- A lock drop caused by the loss is not a fail, because the sequencer sees the flag on the same edge
  as the lock detector is cleared.

## Spread profile

The profile is a triangle of depth 0.005 N, down only, one step every divided cycle. The modulator
input is held as the level, N less the offset, in units of 2^-24 (29 bits, the integer part in the top
five). The level goes down by the step for SPREAD_HALF divided cycles and up for as many, counted by
an 11-bit half-period counter, so it meets N again exactly at the top and the period is
2 x SPREAD_HALF divided cycles whatever the step. One adder serves both ways: a step down is added
to the inverted level and the sum inverted back. Only the low 12 bits go through the adder, which
stays a plain operator, and the upper 17 bits move by one on its carry or borrow. An offset across an
integer is exact because the integer part is part of the level.

The spread starts only from the top, on the cycle after the word that turns it on, and a spread
turned off finishes its period and stops with the offset at zero. A word with search set stops the
profile at once, puts the level back to N and keeps it stopped, because the loop is open. The level
has no reset. It loads N on every clk_div edge in reset, and the modulator leaves reset two edges
after the first.

The step is N x SPREAD_DEPTH / (2^16 x SPREAD_HALF) in units of 2^-24, from the top 17 bits of N.
It is worked out in clk_ref once after the reset and once after every accepted write of N, by shift
and add: an accumulator below 3383 = round(SPREAD_DEPTH x 2^10 / SPREAD_HALF) takes that constant
for each set bit of N, least significant first, and is halved every cycle, for 18 cycles. The sum
stays within 12 bits, so it needs a 12-bit adder, a counter and a one-bit select of N.

| figure at N = 25.3 | before (depth and step from products recomputed every cycle) | b5d0238 |
|---|---|---|
| step | 167 units of 2^-21 (1336 units of 2^-24) | 1337 units of 2^-24 |
| depth | 33161 units of 2^-18, reached at 33153 | 1337 x 1587 = 2121819 units of 2^-24 (33153.4 units of 2^-18), 0.49988 % of N |
| period | 3177 divided cycles, 31.48 kHz at 100 MHz | 3174 divided cycles, 31.51 kHz |

The depth follows N through the step, whose rounding down loses less than one unit of it, under
0.08 % of the depth at N = 24.8, while the period no longer depends on N. The figures of b5d0238
come from tb_sscg_ctrl case spread.

## Crossings

| signal | from | to | method |
|---|---|---|---|
| rst_n | pin | both | reset_sync in each domain |
| N, spread on, search, and the step | clk_ref | clk_div | toggle handshake: word held in clk_ref, taken by clk_div on the synchronised request, two-flop request and acknowledge |
| divided-cycle count | clk_div | clk_ref | 10-bit Gray count, two flops |
| reference edge count | clk_ref | clk_div | 3-bit Gray count, two flops (the first on the falling edge) |
| loss flag | clk_div | clk_ref | asynchronous set of two flops, released through them |
| loss acknowledge | clk_ref | clk_div | two flops |

The word is held once, in clk_ref: N (25 bits), spread on and search, with the step (11 bits) read
from the accumulator of its computation. A word is sent after a write of N, after the step is worked
out and when the spread or search request changes, and clk_div takes N into the profile's level (only with search set or the profile stopped), the step and
the flags on the synchronised request. Nothing in it changes until the acknowledge is back: a new
word waits for the acknowledge, the step's computation waits for it and no word is sent while the
step is worked out. A change in the meantime is sent once the acknowledge is back. A crossing takes
two or three clk_div and two or three clk_ref edges, and a new N waits at most for one word in flight,
so it reaches the modulator within about ten reference cycles of its write, inside the 24 cycles of
settling before the first count. The sequencer closes the loop only when no word is waiting or
crossing and the step is done.

The override code is used in clk_ref only (bank is a clk_ref output), so it does not cross.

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

## Co-simulation wrapper

The transistor loop benches start closed, so they run only the modules that act in such a run
through loop_logic, a bench wrapper in benches/rtl/loop_logic.sv. `make rtl` compiles it with the
product's own files in rtl/ into build/rtl/loop_logic.vvp. It holds the two reset synchronisers,
the reference-loss detector (whose flag holds the lock detector cleared), the spread profile held
off, the modulator and the lock detector enabled from the reset release. So lock rises on the 35th
clk_ref edge after rst_n goes high (two edges of synchroniser, 32 samples, one edge). It has one
input vector and one output vector. The first node in each d_cosim list is the most significant
bit.

| vector | bits, first to last |
|---|---|
| inputs[3:0] | clk_ref, clk_div, rst_n, inwin |
| outputs[5:0] | p3, p2, p1, p0, pext, lock |

N is set by plusargs in sim_args (defaults 25 and 314573, that is 25.3). A value out of range stops
the simulation with an error, and the log carries a line `loop_logic: N is 25 + 314573 / 2^20`. The
vvp path must be absolute, because a bench runs in its own folder. These lines run in ngspice 45
with the kit's models:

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

All runs below are RTL simulations in Icarus or synthesis in Yosys on the RTL of b5d0238; none comes from a
circuit.

| check | run | result |
|---|---|---|
| mean of N_int + y over 65536 cycles, N = 25.3, 25.02, 24.8, 25.5, 15.5 | tb_mash111 | within 2.8e-5 of N, and equal to meas/mash.py cycle for cycle |
| y within -3 to +4, code formula, reset code | tb_mash111 | no errors |
| noise below fs/64 against third-order shaping | meas/mash.py | 0.95 to 1.4 times |
| lock sequences (32 in, 4 out, hold, preset, enable, reset) | tb_lock_detect | no errors |
| no unknown output after reset, plusargs, lock on edge 35 | tb_loop_logic on the wrapper | no errors |
| code sequence through d_cosim and modulus_drive, N = 24.8 | tests/cases/logic_cosim.sp, tt, kit models | equal to meas/mash.py, lock on edge 35 |
| clk_div to buffered code at mid-supply | same deck, tt | 0.51 ns (model path, the divider allows 2 ns) |
| cold start at N = 25.3 | tb_sscg_ctrl cold | band 8, lock 16.50 us after the release, five counts, one realignment, modulator at N with the spread stopped in every count, held 20 us |
| N written 24.8, 25.8, 24.8 | tb_sscg_ctrl band_ends | restart at the search each time, nearest band or its neighbour within a count, fail low |
| spread on, then off near the bottom | tb_sscg_ctrl spread | 6348 divided cycles for two periods (31.51 kHz), deepest offset 2121819 units of 2^-24 (1587 steps of 1337, 0.49988 % of N), offset steps of exactly one step, offset zero on the cycle it stops, lock held |
| 100 000 locked cycles with spread, N = 25.02 | tb_sscg_ctrl noloss | no reference loss flagged |
| 200 ns dropout with spread on | tb_sscg_ctrl dropout | hold 40.4 ns after the last edge, lock low and offset frozen in the gap, one realignment, no search, relock 0.41 us after the return, fail low |
| spread on, 200 ns dropout, N written in the recovery | tb_sscg_ctrl recover_write | new search, modulator at N and spread stopped from closure until lock, spread on again after it |
| 200 ns dropout in the third count | tb_sscg_ctrl search_dropout | search restarts at 1000, five counts, right band, fail low |
| refused writes, trim table, override | tb_sscg_ctrl registers | N 26 and 24.7 and address 0x5 refused with nothing changed, refused cleared by STATUS, trim by band, override to band 0 fails 1000 cycles after closure |
| N written with the spread running, then the override written during the search | tb_sscg_ctrl spread_restart | search at once with the offset at zero, the modulator at the new N and spread off, relock with five counts and the spread back on, override closes on its code with no count |
| bands 24 MHz apart, band 8 5 MHz below the search target, band 7 19 MHz above | tb_sscg_ctrl fifth | binary steps end at band 7, the fifth count moves to band 8 |
| every band 150 MHz fast | tb_sscg_ctrl unreachable | band 15 and fail at closure |
| lock dropped by eight cycles outside | tb_sscg_ctrl slip | fail, still high after the relock |
| synthesis of sscg_ctrl | `yosys read_slang; synth -top sscg_ctrl; check -assert` | no latch, no check error, 2095 generic cells |
| outputs unknown after reset | reset bench (signoff sim reset) | 0 |
| the wrapper's build defines every product module in its rtl/ file | tests/test_rtl.py | no copy |
| the control logic closed around the model | logic bench (`signoff sim ... logic`, tt parameters, model) | 0 failures in 16 cases |
| planted fault lock_count_short (lock after 31 samples) | logic bench on a patched copy, same run settings | 14 failures in 16 cases, row logic_bench missed |
| planted fault spread_at_closure (spread request set at the end of the realignment pulse) | logic bench on a patched copy, same run settings | 2 failures in 16 cases (spread_on, band_boundary: spread_off_until_lock), row logic_bench missed |

tb_sscg_ctrl closes the loop with an ideal oscillator and divider. Band b runs at 2620 - 12 b MHz at
vmid (other spacings in the fifth and unreachable cases) and reaches 40 MHz either side; with the loop closed and within reach it runs at N times the
reference and a tenth of the last phase error is taken off each divided period. The divider stops
while mmd_rst is high, and its output is high for 8 oscillator cycles. The loop model, cases and
assertions of the logic bench are the model's own and are not listed here.

The tests are run by `python3 -m pytest -q tests/test_rtl.py tests/test_mash.py` (about 50 s, most
of it the ngspice deck and the noloss case).

## Size

The depth and the step used to be four constant products into 40-bit registers, recomputed every
cycle, and the word to clk_div was held twice (59 bits in each domain). Every adder of 10 bits or
more also became a prefix adder in the flow, which keeps such operators for swapping. Now the step is
worked out once per write by shift and add, the word is held once, the profile needs no depth, and
the only wide adders are the modulator's three sums. Every other adder is 12 bits or less, or a carry
chain of single bits, so the flow leaves it plain.

Both runs below are synthesis only, with no layout, on an Intel Xeon at 2.00 GHz, one core. Before
is main at 1964898, after is b5d0238. The first is Yosys alone, `yosys -p "read_slang -I rtl
rtl/*.sv --top sscg_ctrl; synth -top sscg_ctrl -flatten; dfflibmap -liberty $LIB; abc -liberty $LIB;
stat -liberty $LIB"` with the typical sky130_fd_sc_hd Liberty (tt_025C_1v80). The second is the flow's
own synthesis step with flow/config.mk (the make target results/sky130hd/sscg_ctrl/base/1_2_yosys.v
of the flow scripts), whose adders stay operators.

| run | cells before | cells after | flops before | flops after | area before | area after | CPU after |
|---|---|---|---|---|---|---|---|
| Yosys alone | 3717 | 1840 | 662 | 406 | 37488 um2 | 19748 um2 | 2.9 s |
| the flow's synthesis | 5822 | 2048 | 686 | 406 | 51337 um2 | 21389 um2 | 12 s (107 s before) |

In the flow's synthesis the modulator takes 544 cells (three prefix adders of 137), the profile 424,
the reference-loss and lock detectors 92 and the rest of sscg_ctrl about 980, of which the register
read is about 100 and the step's computation about 130. Small changes of the RTL move these counts
by 2 to 3 % either way. The routed figures are the
flow's (see Flow).

## Flow

The logic goes through the stock OpenROAD flow scripts (ORFS in $FLOW_HOME) on the sky130hd
platform by one script, `flow/run.sh [WORK]` (`make flow` writes build/flow/). The script runs the
flow from the RTL to the filled, routed and extracted design with flow/config.mk and
flow/constraint.sdc, then times the routed design in one OpenROAD session for each library corner
with flow/report.tcl. Every folder of the flow lies under the work folder, so $FLOW_HOME is only
read. The flow bench (benches/flow.py) runs the script in its own run folder, reads its reports,
and then finds the logic's power from a simulation of the routed netlist (see Power from simulated
activity).

### Constraints

| item | setting |
|---|---|
| clk_ref | 10 ns |
| clk_div | 7.0 ns, high for 2.55 ns (8 oscillator cycles at 3 GHz, mmd bench) |
| clock groups | asynchronous, every crossing goes through synchronisers or the handshake |
| derate | 0.95 early, 1.05 late, on cell and net delays |
| slow corner | sky130_fd_sc_hd__ss_100C_1v60 (CORNERS = slow fast, SLOW_LIB_FILES) |
| fast corner | sky130_fd_sc_hd__ff_n40C_1v95 (FAST_LIB_FILES) |
| repair margins | 0.1 ns for setup and hold |
| floorplan | 45 % utilisation, place density 0.55, one site of padding on either side of each cell |

Both library corners lie outside the product's range (1.71 V at 125 C, 1.89 V at -40 C) on the safe
side of supply. The kit has no Liberty at 125 C.

| port | budget | against |
|---|---|---|
| reg_we, reg_addr, reg_wdata in, reg_rdata, lock, fail out | 3 ns of the cycle outside, min 0 | mean clk_ref arrival at our registers |
| inwin | arrives up to 4 ns after clk_ref, min 0 | clk_ref at the port |
| en_bias, en_reg, bank, trim, hold, preset | settled 5 ns after clk_ref | clk_ref at the port |
| mmd_rst | settled 3 ns after clk_ref | clk_ref at the port |
| p, pext | settled 2 ns after clk_div | clk_div at the port |
| rst_n | false path (synchronised in each domain) | |

The register bus master sits on the same clk_ref tree, so its budgets count from the mean clock
arrival once the tree is built (the SDC sources signoff's sdc.tcl and is read again after the tree).
The analog blocks see the clock at the port, so their budgets count from there.

### Flow settings that the design needs

- The modulator's adders stay operators through synthesis (SWAP_ARITH_OPERATORS, a hierarchical
  netlist, no full-adder map). Mapped as ripple chains, the 20-bit modulator sums took 9 to 14 ns at
  the slow corner against the 7 ns clk_div.
- After the clock tree, flow/post_cts.tcl moves the clock pins of the five divider code flops onto
  the clk_div port net, reads the SDC again and repairs timing (SKIP_CTS_REPAIR_TIMING with
  POST_CTS_TCL). On the leaves of the balanced tree p arrived 3.0 ns after clk_div.
- The clock tree is built from clkbuf_4 and clkbuf_8 over clusters of up to 30 flops (CTS_BUF_LIST,
  CTS_CLUSTER_SIZE). The stock tree of clkbuf_16 took 1.59 mW of the logic's 4.04 mW (RTL of
  baeb468).

### Flow settings for run time

- One thread (FLOW_THREADS, default 1). With the same RTL and floorplan two threads took 24 % more
  CPU time in global routing and 20 % more in detailed routing.
- Pin access is worked out once, in global routing, and the detailed router takes it from the
  design (`-no_pin_access` in DETAILED_ROUTE_ARGS). A diode from antenna repair is a new cell, so
  flow/post_route.tcl runs the antenna loop in place of the stock one (SKIP_ANTENNA_REPAIR_POST_DRT)
  and works out pin access again on each reroute.
- With a site of padding on either side of each cell the detailed router's first pass left 754
  and 773 violations at 40 % and 45 % utilisation, against 853 to 1030 without padding at 40 % to
  50 % (RTL of baeb468).
- The stock metrics reports and the IR-drop analysis are left out (SKIP_REPORT_METRICS, empty
  PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES), since nothing here reads them.

### Results

From `signoff sim signoff/sikspreadclock.toml flow -j 1` on the RTL of commit 19d7973 (the
smaller logic, the loss flag taken again on the rising edge, the profile's level through one
adder), routed layout with extracted parasitics, STA one library corner a session with the derate
applied, on an Intel Xeon at 2.00 GHz (8 cores) shared with other runs.

| figure | slow | fast |
|---|---|---|
| worst setup slack | 0.308 ns (p[0] to its port) | 1.448 ns (p[2] to its port) |
| worst hold slack | 0.292 ns (div_reset to loss_detector.history) | 0.135 ns (the same) |
| latest p or pext arrival after clk_div | 1.692 ns | |
| clk_div high time the logic needs | 2.077 ns | |
| clk_div low time the logic needs | 0.889 ns | |

| figure | value |
|---|---|
| detailed-route violations | 0, with no antenna violation |
| derate read back from the flow's written SDC | 5 % |
| standard cells | 2340 (407 flops, 1674 gates, 52 inverters, 158 repair buffers, 34 clock buffers, 15 clock inverters), besides 615 taps and 5238 fill cells |
| cell area | 25054 um2, 52 % of the core |
| CPU time of the flow | 9.87 minutes at one thread |
| CPU time of the power run | 0.44 minutes |
| CPU time of the whole bench | 10.3 minutes (user and system time of signoff sim, 10.4 minutes) |

The profile's level first took the step into its low 12 bits and moved the upper 17 bits by a
chain of toggles on the carry. That chain missed setup at the slow corner by 0.56 ns on the RTL of
b5d0238 and by 0.32 ns after the loss flag was retimed (failure note logic-profile-ripple), and
one 29-bit adder operator on the folded level met it. The earlier runs below are of that RTL.

Routing takes most of the run, and its time moves from run to run. In the run of 9e655fe global routing took 2.9 CPU
minutes, most of it in pin access, which depends on the count of unique cells (183) more than on
the cell count. Detailed routing took 14.2 minutes: four passes brought 780 violations down to 51,
and then one metal spacing violation on met3 between VDD and the p[2] pin stayed through eleven
more passes, some of nearly two minutes each. The run of b5d0238 needed five passes (958 to 0) and
5.9 minutes, and its whole flow took 11.37 CPU minutes. On the old logic the flow took 57.9 CPU
minutes at two threads.

### Power from simulated activity

After the flow the bench compiles the model testbench (model/model_tb.sv with the real-number loop
and the tt parameters) around the routed netlist 6_final.v with the kit's functional cell models
(`benches/modelrun.py cases --netlist`, -DFUNCTIONAL, 0.3 ns clock-to-output on every flop), and
runs the case spread_on, which starts cold, searches, locks, turns the spread on and stays locked
for 40 us. The testbench reads three registers by their RTL names, which the netlist does not keep,
so the netlist sits in benches/rtl/netlist_shell.sv beside an RTL copy that serves those probes
and drives nothing. A second root dumps the netlist's nets to a VCD.

The bench checks the run before it takes the power from it. Every check of the case must pass, the
dump must reach the simulation's end, rst_n must rise once, no output may be unknown after that,
the bank must move before lock, lock must rise once and stay high, and the control register must be
written with the spread on. OpenSTA then reads the routed design with its SPEF, the typical library
(sky130_fd_sc_hd__tt_025C_1v80) and the dump (read_vcd, flow/power.tcl). Every pin must take its
activity from the dump, apart from antenna diodes. Clock pins take their activity from the clock
period, so both clocks are set to their mean period in the dump first.

| figure | value |
|---|---|
| simulated time | 58.02 us (lock 17.82 us after reset release, then 40 us locked with the spread) |
| clk_ref and clk_div toggles | 11603 and 11345 (clk_div at a mean period of 10.23 ns) |
| bank changes before lock | 6 |
| pins annotated from the dump | 8348, every pin but the antenna diodes |
| logic power at tt | 3.461 mW (3.424 mW on the RTL of 9e655fe: flops 1.892, clock tree 0.936, other gates 0.596 mW) |

About 4 uW of each flop's power is its clock pin, whether its data moves or not, so the 407 flops
take 1.78 mW of internal power on their own. The holding registers (trim table, N, the word to the
clk_div domain, the staged N and the step) are about 150 of them. The simulation has no gate delays,
so glitches are not counted.

### Half-cycle paths of the reference-loss detector

The first synchroniser flop (gray_meta) and the loss flag (lost_div) take the falling edge of
clk_div, so their paths on clk_div get the high time (2.55 ns in the constraint) or the low time.
The flag is taken again on the rising edge (freeze_div) before the freeze, so no logic runs from the
falling edge to the rising edge. flow/report.tcl reports the rise-to-fall paths (clock_high) and the
fall-to-rise paths (clock_low) apart, and the bench prints the high and low times that the logic
needs at the slow corner, the constraint's time less the worst slack of those paths. In the run of
the Results above the worst rise-to-fall setup slack was 0.473 ns (the history compare into
lost_div) and the worst half-cycle hold slack at fast 0.323 ns.

| figure (slow corner) | value |
|---|---|
| clk_div high time needed (clk_div_high_needed_ns) | 2.55 - 0.473 = 2.077 ns |
| clk_div low time needed (clk_div_low_needed_ns) | 0.889 ns |

The divider must give clk_div at least these high and low times. The rows logic_div_high_need and
logic_div_low_need hold the logic's needs to at most 2.5 ns, and mmd_high_time and mmd_low_time
(with their small-swing twins) hold the divider's shortest half cycles at 3.0 GHz to at least
2.5 ns (divider note).

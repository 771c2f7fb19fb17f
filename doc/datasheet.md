# sikspreadclock datasheet

sikspreadclock is a fractional-N spread-spectrum clock generator for a system on chip in SKY130. It
multiplies a 100 MHz CMOS reference by N = 24.8 to 25.8 to a 2.48 to 2.58 GHz CMOS clock, and can
add a triangular 0.5 % down-spread at 31.5 kHz, which takes the output down to about 2.468 GHz. It
runs from one 1.8 V supply over -40 to 125 C. The oscillator's coil is part of the macro as a pi
model with a Q of 10, outside the oscillator's own cell.

The loop is a third-order type-II charge-pump PLL. A tri-state PFD of differential gates drives a
charge pump with differential inputs, in which complementary NMOS and PMOS current sources are
steered by complementary NMOS and PMOS pairs into one output. The oscillator is an NMOS
cross-coupled LC oscillator with a 4-bit capacitor bank, supplied at its centre tap by an on-chip
regulator. A MASH 1-1-1 modulator drives a multi-modulus divider of 2/3 cells. The control logic
powers the analog blocks up, searches the bank, closes the loop, detects lock and reference loss,
and runs the spread profile.

The IP is delivered in two parts:

- the analog macro, the SPICE subcircuit `sikspreadclock` (spice/top.spice) with the loop of
  spice/loop.spice, whose leaf blocks are xschem schematics and whose PFD and pump are also drawn;
- the control logic `sscg_ctrl` (rtl/), synthesisable SystemVerilog for sky130_fd_sc_hd, which is
  placed with the SoC's own logic.

## Block diagram

```
 analog macro sikspreadclock                                         control logic sscg_ctrl

 refin ─► refbuf ─┬────────────────────────────────────── clk_ref ─────► clk_ref
                  ▼
        hold ──► pfd ══ up, dn ══► cp ─► lpf ── vtune ──► vco ◄═ coil
                  ▲  │ upc, dnc    ▲                      │  ▲ vreg
                  │  ▼             │ preset, trim         │  └── ldo ◄── bias ◄── en
                  │ lockwin ───────┼──────────────────────┼──── inwin ─────► inwin
                  │                │                      ├─► outbuf ─► clkout
                  └─ clk_div ◄─────┼────── mmd ◄──────────┘
                       │           │        ▲ p, pext, rstn
                       └───────────┼────────┼──────────── clk_div ─────► clk_div
                                   │        │
   kit cells on VDDD:  hold_l, preset_l, trim_l, b_l, p_l, pext_l, mmd_rst_l, en_bias_l, en_reg_l
                       ◄── hold, preset, trim, bank, p, pext, mmd_rst, en_bias, en_reg
```

## Pins

### Analog macro

Every port of the subcircuit `sikspreadclock`. The control inputs (suffix `_l`) enter through
sky130_fd_sc_hd__buf_2 cells (mmd_rst_l through an sky130_fd_sc_hd__inv_2) supplied from VDDD, so
they take logic levels from the control logic.

| pin | direction | supply | description |
|---|---|---|---|
| VDD | supply | | analog supply, 1.8 V, of every analog block |
| VSS | ground | | common ground of the analog blocks and the input buffers |
| VDDD | supply | | supply of the input buffers on the control pins, the logic's 1.8 V |
| refin | in | VDD | 100 MHz reference, CMOS, 0 to VDD, into a Schmitt trigger |
| clkout | out | VDD | output clock, CMOS, into 200 fF plus wire |
| clk_ref | out | VDD | buffered reference, to the logic's clk_ref |
| clk_div | out | VDD | divided clock, to the logic's clk_div |
| inwin | out | VDD | high when the last cycle's phase error was inside the lock window, to the logic's inwin |
| en_bias_l | in | VDDD | high enables the bias block |
| en_reg_l | in | VDDD | high enables the regulator |
| hold_l | in | VDDD | high holds the PFD in reset, so the pump is off |
| preset_l | in | VDDD | high ties the pump output, and so vtune, to vmid |
| b3_l, b2_l, b1_l, b0_l | in | VDDD | capacitor bank code, b3_l the most significant bit, from bank[3:0] |
| trim1_l, trim0_l | in | VDDD | pump current trim, from trim[1:0] |
| p3_l, p2_l, p1_l, p0_l, pext_l | in | VDDD | divider modulus, from p[3:0] and pext |
| mmd_rst_l | in | VDDD | high holds the divider (the macro inverts it into the divider's rstn) |
| vtune | analog | | loop filter output at the oscillator, for observation only |
| vreg | analog | | regulator output at the oscillator's centre tap, for observation only |

- vtune and vreg are left unconnected in the product. Any load on vtune adds to the filter's last
  capacitor and moves the loop, and any load on vreg adds to the regulator's.
- The transistor benches hold en_bias_l and en_reg_l high from the start, so the sequence of the
  two enables is simulated only in the model, where the logic drives them apart.

### Control logic

| port | direction | clock | description |
|---|---|---|---|
| clk_ref | in | | 100 MHz, from the macro's clk_ref |
| clk_div | in | | divided clock, from the macro's clk_div |
| rst_n | in | async | reset, low active, synchronised in each clock domain |
| reg_we | in | clk_ref | write strobe |
| reg_addr[3:0] | in | clk_ref | register address |
| reg_wdata[15:0] | in | clk_ref | write data |
| reg_rdata[15:0] | out | none | read data, combinational from reg_addr |
| lock | out | clk_ref | loop in lock, cleared at once on a reference loss |
| fail | out | clk_ref | calibration or lock failed, sticky |
| en_bias | out | clk_ref | to en_bias_l |
| en_reg | out | clk_ref | to en_reg_l |
| bank[3:0] | out | clk_ref | to b3_l to b0_l |
| hold | out | clk_ref, and at once from the loss detector | to hold_l |
| preset | out | clk_ref | to preset_l |
| mmd_rst | out | clk_ref | divider realignment pulse of two clk_ref cycles, to mmd_rst_l |
| trim[1:0] | out | clk_ref | to trim1_l and trim0_l |
| p[3:0], pext | out | clk_div | to p3_l to p0_l and pext_l, straight from flops |
| inwin | in | clk_ref | from the macro's inwin |

The divider reads p and pext late in its cycle, so they must settle within 2 ns of the rising edge
of clk_div at the macro's pins. The logic drives them from flops with no logic after them, and the
route from the logic to the macro must keep within that budget.

## Registers

Writes are taken on the rising edge of clk_ref while reg_we is high, and reads are combinational.
Unlisted bits read 0 and are ignored on write.

| addr | register | bits | field | reset | access | description |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | spread_en | 0 | RW | 1 turns the down-spread on once the loop is locked |
| 0x0 | CTRL | 1 | override_en | 0 | RW | 1 replaces the band search by override_code |
| 0x0 | CTRL | 5:2 | override_code | 0 | RW | bank code used while override_en is set |
| 0x1 | N_LO | 15:0 | n_frac[15:0] | 0xCCCD | RW | low fraction bits of N, staged until N_HI is written |
| 0x2 | N_HI | 3:0 | n_frac[19:16] | 0x4 | RW | high fraction bits of N |
| 0x2 | N_HI | 8:4 | n_int | 25 | RW | integer part of N; the write applies N with the staged N_LO |
| 0x3 | TRIM_LO | 15:0 | trim of bands 0 to 7 | 0x0000 | RW | band b at bits [2b+1:2b] |
| 0x4 | TRIM_HI | 15:0 | trim of bands 8 to 15 | 0x5500 | RW | band b at bits [2b-15:2b-16] |
| 0x8 | STATUS | 0 | lock | 0 | R | loop in lock |
| 0x8 | STATUS | 1 | fail | 0 | R | sticky failure flag |
| 0x8 | STATUS | 5:2 | band | 0 | R | bank code in force |
| 0x8 | STATUS | 9:6 | state | 0 | R | sequencer state (table below) |
| 0x8 | STATUS | 10 | refused | 0 | R, write 1 to clear | a write was refused |
| 0x8 | STATUS | 11 | ref_lost | 0 | R | the reference is lost, from the loss until the recovery |

N is n_int + n_frac / 2^20 and resets to 25.3 (25 + 314573 / 2^20). N_LO and N_HI read back the N
in force, not the staged fraction. The reset trim table gives trim 1 to bands 12 to 15 and 0 to the
others. trim follows the band in force one clk_ref cycle after a bank change.

The following writes are refused. A refused write changes nothing and sets STATUS.refused.

- A write to an address other than 0x0 to 0x4 and 0x8.
- An N_HI write whose N, with the staged N_LO, lies outside 24 + 838861 / 2^20 to 25 + 838861 / 2^20
  (the codes nearest 24.8 and 25.8).

A STATUS write with bit 10 set clears refused, and any other STATUS write is ignored. A write in the
first two clk_ref cycles after rst_n rises is lost without a flag, because the registers leave reset
through the clk_ref reset synchroniser.

A write that changes N (an accepted N_HI write) or the override (override_en, or override_code
while override_en is set) restarts the sequence at the band search, turns the spread off and clears
fail. A write of spread_en or of the trim table never restarts it.

## Operating conditions

| parameter | min | typ | max | unit | notes |
|---|---|---|---|---|---|
| VDD, VDDD | 1.71 | 1.8 | 1.89 | V | |
| temperature | -40 | 27 | 125 | C | |
| reference frequency | | 100 | | MHz | |
| reference level | 0 | | VDD | V | CMOS, characterised from a 50 ohm source with 1 ns edges |
| N | 24.8 | 25.3 | 25.8 | | register N; down-spread takes the modulator down to 0.995 N |
| clkout load | | 200 | | fF | plus wire |

The figures below are judged at three corners, each a combination of process, supply, temperature
and passives:

| corner | process | VDD | temperature | resistors and MIM capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal |
| slow | ss | 1.71 V | 125 C | high |
| fast | ff | 1.89 V | -40 C | low |

The oscillator and output-buffer figures are taken at -40 and 125 C at each of these corners instead
of the corner's own temperature.

## Electrical characteristics

The tables are written by `python3 tools/datasheet.py` (`make datasheet`) from the reports of the
`signoff run` of each configuration, and name that run above them. In every table:

- min and max are the lowest and highest figures over the three corners (and both temperatures
  where a row has them), each with the corner where it fell. typ is the figure at tt.
- A row judged over fixed-seed mismatch samples gives its lowest and highest sample and no typ.
  A row judged at tt alone gives typ only.
- "not in this run" is a figure that the run did not print, because its bench is not built yet or
  gave no value.
- The limit is the specification's. Limits marked "(budget)" are the block budgets of the design,
  held as rows of the project's own configuration.
- The status is signoff's verdict on the row in that run. A stretch row gates nothing. Where a
  corner's bench stopped without a value, signoff gives the row as error and keeps none of its
  figures; the table then gives the figures that the other corners' benches printed, and the status
  fail when one of them is outside the limit, with the corner that gave no value.
- The source says where the figure comes from: the schematic, the extracted layout of the drawn PFD
  and pump (every bench that holds them simulates their extracted netlists), or the model fitted to
  the block benches at that corner.

<!-- characteristics: generated by tools/datasheet.py from the reports of `signoff run` -->

Figures of make ci on a clean clone of edc36bb. Verdicts: sikspreadclock **OPEN**, pfdcp **PASS**.

**Frequency and tuning**

| parameter | conditions | min | typ | max | unit | limit | status | source |
|---|---|---|---|---|---|---|---|---|
| lowest frequency of all bands | vtune 0.4 to 1.4 V, -40 and 125 C | 2.173 (slow, 125 C) | 2.299 (tt, -40 C), 2.284 (tt, 125 C) | 2.419 (fast, -40 C) | GHz | at most 2.46 | pass | schematic |
| highest frequency of all bands | vtune 0.4 to 1.4 V, -40 and 125 C | 2.637 (slow, 125 C) | 2.786 (tt, -40 C), 2.753 (tt, 125 C) | 2.916 (fast, -40 C) | GHz | at least 2.58 | pass | schematic |
| smallest overlap of neighbouring bands | -40 and 125 C | 491.4 (slow, 125 C) | 575.2 (tt, -40 C), 536.9 (tt, 125 C) | 624.3 (fast, -40 C) | % of a band step | at least 20 | pass | schematic |
| largest step between neighbouring bands | vtune at vmid, -40 and 125 C | 25.23 (fast, 125 C) | 26.51 (tt, -40 C), 25.84 (tt, 125 C) | 26.67 (slow, -40 C) | MHz | at most 28 (budget) | pass | schematic |
| tuning reach below vmid, every band | vtune down to 0.4 V, -40 and 125 C | 52.61 (slow, 125 C) | 69.48 (tt, -40 C), 60.02 (tt, 125 C) | 79.13 (fast, -40 C) | MHz | at least 36 (budget) | pass | schematic |
| tuning reach above vmid, every band | vtune up to 1.4 V, -40 and 125 C | 57.93 (slow, 125 C) | 73.29 (tt, -40 C), 66.92 (tt, 125 C) | 77.09 (fast, -40 C) | MHz | at least 36 (budget) | pass | schematic |
| margin of a band chosen at the other temperature end | +-30 MHz about vmid | 6.642 (slow, -40 C) | 13.34 (tt, -40 C), 15.69 (tt, 125 C) | 22.73 (fast, 125 C) | MHz | at least 0 (budget) | pass | schematic |

**Loop dynamics**

| parameter | conditions | min | typ | max | unit | limit | status | source |
|---|---|---|---|---|---|---|---|---|
| lock time from reset release | band search included, model without the PFD and pump's lock offset | 18.64 (fast) | 19.16 | 22.5 (slow) | us | at most 25 | pass | model fitted at the corner, cp and pfd extracted |
| relock after a 200 ns reference dropout | from the first edge back | 0.64 (fast) | 0.69 | 0.77 (slow) | us | at most 3 | pass | model fitted at the corner, cp and pfd extracted |
| closed-loop bandwidth, lowest band value | every band | 0.8034 (slow) | 1.008 | 1.008 (tt) | MHz | at least 0.6 | pass | model fitted at the corner, cp and pfd extracted |
| closed-loop bandwidth, highest band value | every band | 0.9939 (slow) | 1.17 | 1.31 (fast) | MHz | at most 1.6 | pass | model fitted at the corner, cp and pfd extracted |
| closed-loop peaking | every band | 0.7634 (tt) | 0.7634 | 0.9207 (slow) | dB | at most 1.5 | pass | model fitted at the corner, cp and pfd extracted |
| phase error in lock, whole transistor loop | last 32 of 64 cycles after a 2.5 ns start |  | 0.5805 |  | ns | at most 1.2 | pass | schematic, cp and pfd extracted |
| phase error in lock, settling run | last 32 cycles | 0.6474 (fast) | 0.65 | 0.7852 (slow) | ns | at most 1.2 | pass | schematic, behavioural oscillator and divider, cp and pfd extracted |
| phase error over ten cycles started in lock | fractional N | 0.9161 (fast) | 1.004 | 1.119 (slow) | ns | at most 1.2 | pass | schematic, cp and pfd extracted |
| lock window, narrow side | errors alternating in sign | 1.05 (slow) | 1.09 | 1.09 (tt) | ns | at least 1.0 (budget) | pass | schematic, pfd extracted |
| lock window, wide side | errors alternating in sign | 1.07 (slow) | 1.11 | 1.13 (fast) | ns | at most 1.2 (budget) | pass | schematic, pfd extracted |
| lock window, largest held error read inside | 40 cycles each, PFD driven through refbuf and kit inverters | 1.248 (fast) | 1.252 | 1.252 (tt) | ns | at most 1.2 (budget) | fail, no value at slow | schematic, pfd extracted |
| model against the transistor loop | phase step, 0.6 us | 16.03 (fast) | 20.03 | 38.31 (slow) | % | at most 20 | fail | model against the schematic loop, cp and pfd extracted |

**Spectral purity**

| parameter | conditions | min | typ | max | unit | limit | status | source |
|---|---|---|---|---|---|---|---|---|
| integrated jitter (estimate) | 10 kHz to 50 MHz, spread off |  | 20.52 |  | ps rms | at most 2.5 | fail | model fitted at the corner, cp and pfd extracted |
| reference spur | 100 MHz offset | -99.74 (slow) | -91.27 | -86.53 (fast) | dBc | at most -45 | pass | schematic, cp and pfd extracted |
| reference spur with mismatch | fixed-seed mismatch samples at tt | -94.21 (tt, sample 10) |  | -81.66 (tt, sample 1) | dBc | at most -45 | pass | schematic, cp and pfd extracted |
| fractional spur (stretch) | near-integer N | -83.99 (tt) | -83.99 | -68.12 (fast) | dBc | at most -45 | stretch | model fitted at the corner, cp and pfd extracted |
| pump up/down mismatch, nominal devices | output 0.4 to 1.4 V, untrimmed | 0.2768 (fast) | 0.3326 | 1.059 (slow) | % | at most 2 | pass | extracted layout |
| pump up/down mismatch (stretch) | fixed-seed mismatch samples at tt, untrimmed | 0.3484 (tt, sample 30) |  | 1.757 (tt, sample 1) | % | at most 2 | stretch | schematic, cp and pfd extracted |
| pump output current, both switches off | output at vmid | 0.0008961 (tt) | 0.0008961 | 0.02409 (slow) | nA | -10 to 10 (budget) | pass | schematic, cp and pfd extracted |

**Output clock**

| parameter | conditions | min | typ | max | unit | limit | status | source |
|---|---|---|---|---|---|---|---|---|
| duty cycle, lowest | 200 fF and wire, 2.46 and 2.58 GHz, -40 and 125 C | 45.56 (slow, -40 C) | 48.02 (tt, -40 C), 51.76 (tt, 125 C) | 52.18 (slow, 125 C) | % | at least 45 (budget) | pass | schematic |
| duty cycle, highest | 200 fF and wire, 2.46 and 2.58 GHz, -40 and 125 C | 49.27 (fast, -40 C) | 49.83 (tt, -40 C), 52.6 (tt, 125 C) | 54.04 (slow, 125 C) | % | at most 55 (budget) | pass | schematic |

**Supply**

| parameter | conditions | min | typ | max | unit | limit | status | source |
|---|---|---|---|---|---|---|---|---|
| regulator rejection | 1 MHz ripple on VDD, oscillator as load | 40.52 (slow) | 43.25 | 45.36 (fast) | dB | at least 30 | pass | schematic |
| regulator error over the band search | start-up with the logic's waits, first count to closure | 0.1685 (fast) | 0.8133 | 0.8133 (tt) | mV | at most 5 (budget) | pass | schematic |
| analog power, whole loop | fractional N, in lock |  | 10.64 |  | mW | at most 30 | pass | schematic, cp and pfd extracted |
| logic power | routed logic, simulated search, lock and spread |  | 3.461 |  | mW | at most 3 (budget) | fail | routed logic with extracted wiring |
| total power, analog and logic | fractional N, in lock, 10.64 analog and 3.461 logic |  | 14.1 |  | mW | at most 30 |  | schematic, cp and pfd extracted, and routed logic |
| output buffer power | -40 and 125 C | 3.394 (slow, -40 C) | 4.136 (tt, -40 C), 4.36 (tt, 125 C) | 5.296 (fast, 125 C) | mW | at most 5.4 (budget) | pass | schematic |
| divider power |  | 1.354 (slow) | 1.675 | 2.039 (fast) | mW | at most 3.7 (budget) | pass | schematic, pfd extracted |
| PFD power | in lock | 0.7096 (slow) | 0.8235 | 0.9807 (fast) | mW | at most 1.1 (budget) | pass | schematic, cp and pfd extracted |
| pump power | in lock | 0.1799 (slow) | 0.2338 | 0.3203 (fast) | mW | at most 1.4 (budget) | pass | schematic, cp and pfd extracted |
| lock window power |  | 0.1712 (tt) | 0.1712 | 0.1862 (slow) | mW | at most 0.2 (budget) | pass | schematic, pfd extracted |

**Control logic timing**

| parameter | conditions | min | typ | max | unit | limit | status | source |
|---|---|---|---|---|---|---|---|---|
| setup slack, slow library corner | routed, 5 % derate |  | 0.276 |  | ns | at least 0 | pass | routed logic |
| setup slack, fast library corner | routed, 5 % derate |  | 1.435 |  | ns | at least 0 | pass | routed logic |
| hold slack, slow library corner | routed, 5 % derate |  | 0.294 |  | ns | at least 0 | pass | routed logic |
| hold slack, fast library corner | routed, 5 % derate |  | 0.129 |  | ns | at least 0 | pass | routed logic |
| derate applied | early and late |  | 5 |  | % | at least 5 | pass | routed logic |
| detailed-route violations |  |  | 0 |  |  | at most 0 | pass | routed logic |

**Drawn blocks**

| block | area (um2) | wiring capacitance (fF) | source | configuration |
|---|---|---|---|---|
| cp | 34486 | 3564 | extracted layout | pfdcp |
| pfd | 14967 | 866 | extracted layout | pfdcp |

<!-- end of characteristics -->

The jitter row is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter comes from a budget built on .noise runs of the pump and the oscillator's
impulse sensitivity function, never from a transient (doc/jitter.md). At tt it gives 20.4 ps rms,
almost all of it the regulator's noise through the oscillator's pushing, so the row is not met yet.

## Power-up and calibration

The sequence runs by itself from the release of rst_n. clk_ref must run from then on, because every
wait is counted in its cycles. The times below follow from the logic's default parameters.

| step | state | outputs | time |
|---|---|---|---|
| 1 | OFF | hold and preset high, everything off | first clk_ref edge after the reset synchronisers |
| 2 | BIAS | en_bias | 1.5 us |
| 3 | REGULATOR | en_bias, en_reg | 1 us |
| 4 | SEARCH | hold, preset, bank under search | five counts of 0.24 us settling and 2.56 us counting, 14 us |
| 5 | CLOSE | hold, then a mmd_rst pulse | a few clk_ref cycles |
| 6 | ACQUIRE | loop closed, lock detector counting | until lock, with fail after 10 us |
| 7 | LOCKED | lock | until spread_en is set |
| 8 | SPREAD | lock, spread running | until spread_en is cleared |

- The bias block charges the regulator's reference filter before en_reg, so VREG is within 0.81 mV
  of its settled level from the first count on (0.61 and 0.17 mV at slow and fast; startup bench,
  schematic, row startup_vreg_settled).
- The search holds the pump off with vtune at vmid and decides one bank bit per step, most
  significant first. Each step counts clk_div over 256 reference cycles with the divider at N, and
  a count of 256 or more (above the target of 255.36) means the oscillator is fast, so the bit stays
  set. A fifth count at the neighbouring code keeps whichever code is nearer the target. The target
  is 0.9975 N, the middle of the spread, whether the spread is on or not, so turning the spread on
  later needs no new search.
- With override_en set, the bank is set to override_code and preset is held for 14 us, as long as a
  search, before the loop closes. No count and no reach check are made.
- At closure the divider is held by mmd_rst for two clk_ref cycles and released on a clk_ref edge
  together with hold and preset, so the first divided edge lands next to a reference edge.
- lock rises after 32 consecutive reference cycles whose phase error is inside the lock window, and
  falls after 4 consecutive cycles outside.
- The spread starts and stops only at the top of its triangle, where its offset is zero, so turning
  it on or off never steps the frequency.
- Closure comes about 16.7 us after the reset release, and the lock time row gives the whole
  acquisition.

fail is sticky and rises when:

- the chosen band's count differs from the target of 255.36 by more than 4 counts (251 or less, or
  260 or more), so the reference is beyond the varactor's reach;
- lock has not risen 10 us after closure;
- lock drops in LOCKED or SPREAD with neither a reference loss nor a register write, so a reference
  just out of reach, one that locks, slips and relocks, still ends in fail.

After a fail the loop stays closed and keeps trying, and a later lock does not clear fail. Reset and
every write that restarts the search clear it.

## Reference dropout

A loss-of-reference detector in the clk_div domain watches a Gray count of clk_ref edges and fires
when it has not moved over three divided cycles. It raises hold asynchronously, because clk_ref has
stopped. In lock that comes four divided cycles and one divider high time after the last reference
edge, about 43 ns by that arithmetic. The RTL testbench of the control logic (tb_sscg_ctrl, dropout
case, Icarus) measured 40.6 ns, and the logic bench on the model at most 44.0 ns over eight gaps.

- hold turns the pump off, so vtune stays on the filter capacitors and the oscillator keeps running
  near its frequency.
- lock is cleared at once and STATUS.ref_lost is set.
- The bank, N and the spread profile are frozen.
- When the reference returns, the sequencer realigns the divider after two good edges and releases
  hold, with no new search. The relock row gives the time from the first edge back to lock.
- A loss during the band search restarts the search from its first bit when the reference returns,
  because a count taken across the gap is wrong.
- A lock drop caused by a reference loss does not raise fail.

## Plots

![VCO tuning](../plots/vco_tuning.png)

Tuning curves of the 16 bands at tt, at -40 and 125 C (vco bench, schematic, `signoff sim` at tt,
as the plot's title says). The plot was last written in commit 29ed3de.

![Lock transient](../plots/lock_transient.png)

The whole transistor loop with its logic in co-simulation at N = 25.3 and tt, started 2.5 ns out of
phase from a preset band and vtune (lock bench, schematic). The plot was committed with the results
of the clean-clone `make ci` run of commit edf9155, before the PFD and pump were drawn.

![PFD layout](../plots/layout_pfd.png) ![Pump layout](../plots/layout_cp.png)

The drawn PFD and pump (layout/pfd.tcl and layout/cp.tcl through `make layout`, at the commits in
the plots' titles). Their area and wiring are in the table of drawn blocks above.

![Phase noise](../plots/phase_noise.png)

Phase noise by source behind the jitter estimate, from the model bench's jitter budget at tt (the
run named in the plot's title, model, schematic with the PFD and pump extracted).

## Limitations

- Only the PFD and the pump are drawn. The other blocks are schematics with estimated wire loads, so
  the macro has no area, no pin placement and no extracted figure beyond those two blocks.
- Cold start, calibration, dropout and the long runs are simulated on the model, and the transistor
  loop only from a preset state near lock. The model against the transistor loop row gives how far
  the model follows the loop on a phase step.
- The corners combine slow process with hot and fast process with cold. The shortest bench of each
  block was also run at the other combinations (slow and cold, fast and hot at low supply, passives
  against transistors), outside the sign-off run. These cases are still open on the project's
  pending list:
  - the lock window gave no decided window at ss, 1.71 V, -40 C and at ss with resistors and
    capacitors low (lockwin bench, crossing runs, schematic);
  - the divider gave one output edge and then none at ff, 1.71 V, 125 C with a 0.16 V swing a side
    at 3 GHz (mmd bench, fast_hot_low crossing run, schematic), and its simulation stopped at ss
    with resistors and capacitors low (slow_passives_low crossing run);
  - with the PFD extracted, the pfd and pump bench found no lock offset within its trials at ss,
    1.71 V, -40 C with resistors and capacitors high (slow_cold crossing run).
- Lock can rise while a phase error of up to 1.25 ns is held, with the divided edge early, at tt and
  at fast, and of at least 1.21 ns at slow, against the 1.2 ns of the lock criterion (lock window,
  largest held error read inside; the slow figure is from `signoff sim` of the held-error bench on
  1b61b51, which has the same circuits). This is an open item.
- With the drawn PFD and pump's lock offset in the model, lock at slow comes after the 10 us
  time-out (25.39 us in the acquisition case, run before the search start moved 0.5 us later) and
  fail rises. This is an open item.
- The control logic's timing and power come from its place-and-route flow. A run without the flow
  gives them as "not in this run", and the total power then too.

# Multi-modulus divider

The divider is a chain of four Vaucher 2/3 cells. The first cell runs on the VCO tank through an
AC-coupled CML input, a CML-to-CMOS converter clocks the second cell, and the second to fourth cells
are TSPC flip-flops with static next-state logic. Each cell divides its input by 2, or by 3 once per
output period when its modulus input is high and its p bit is set, and passes a modulus pulse one
input period long to the cell before it. The output is the last cell's modulus pulse, so its rising
edge comes once per divided cycle. All figures below are schematic.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| inp, inn | in | VCO outp and outn (tank nodes, DC near VREG), AC-coupled inside |
| p3, p2, p1, p0 | in | modulus word from flip-flops on clk_div |
| pext | in | range extension |
| rstn | in | low holds the TSPC cells |
| ib | in | 20 uA sourced by the bias block, into the diode M1 |
| out | out | CMOS clock, clk_div for the pfd and the logic |

## Division ratio

| pext | ratio |
|---|---|
| 0 | N = 16 + 8 p3 + 4 p2 + 2 p1 + p0, so 16 to 31 |
| 1 | N = 8 + 4 p2 + 2 p1 + p0, so 8 to 15, and p3 is ignored |

With pext high, the third cell's modulus input is held high and the output is taken from the third
cell's modulus pulse, so the fourth cell runs on but is not used. The loop uses pext = 0.

## Cells

The first cell (mmd_cml_cell) has two CML flip-flops, q and s, and one CML gate:

- q' = nor(q, s and m) and s' = q, where m is the modulus from the second cell with p0 folded in.
- q is high one input period an output period. s marks the period after it, when m is sampled, so
  m has two input periods (0.67 ns at 3 GHz) to arrive after q rises. q = s = 0 is the swallow
  state and always leaves, so no state holds the cell with m stuck high.
- The gate steers its tail with m on the lower pair. One branch is an inverter on q, the other a
  nor of q and s against a reference at mid-swing, taken from the q outputs through two 20 kOhm
  resistors.

Every CML gate and latch has a 120 uA tail (six units of the ib diode) and 3.7 kOhm res_high_po
loads, for 0.45 to 0.69 V of swing. m comes from a TSPC flip-flop and reaches the lower pairs
through NMOS push-pull stages, whose high level of about VDD - Vt keeps the upper pairs in
saturation. The converter is an NMOS pair with a PMOS mirror on an 80 uA tail and an inverter.

The CMOS cells hold not q, c and e in TSPC flip-flops. Their inputs come from static gates:
q' = not q and not (modin and not c and p), c' = modin and not q and not c and p, and
e' = modin and not q and not c. e is the cell's modulus output. The second cell has a fourth
flip-flop, m' = e' and p0, that drives the first cell. Each cell's q, through two inverters, clocks
the next cell.

## Modulus word timing

The cells read their bits at their decision edges: the fourth cell at the out edge itself, the
third about 8 input periods later, the second (with p0 for the first cell) about 12 periods later.
The p register captures all five inputs on the falling edge of the second cell's modulus, 14 or 15
input periods after the out edge and after the last read. The word captured there serves the next
group of reads. So a word that settles at the pins before that capture, after out edge k - 1, sets
the count from edge k to edge k + 1. In other words, the ratio in force for a divided cycle is the
word present at the rising out edge that starts it.

Capturing once, on one modulus edge, gives a wider window than a register in each cell on its own
modulus. The fourth cell's own modulus falls about 8 input periods after the out edge at ratios 16
and 24, which would end the window there, while the single capture leaves 14 periods.

The register is two static latches a bit. The master is open while mod2 is high, the slave while it
is low, and both are open in reset, so the word present at release is the one used.

## Reset

rstn low holds the clocks of the CMOS cells high and forces them into the state they hold just
after an output edge: the second and third cells at q = 1, c = e = 0, and the fourth at e = 1 with
q = not p3 and c = p3. A set-reset latch masks the fourth cell's modulus while reset is low and
until it first falls, so out stays low in reset and its first rising edge comes one ratio after
release. The first cell keeps running in reset, which adds 0 to 2 input periods. With pext high the
first edge comes about 9 periods after release, whatever the ratio.

## Bias and input

ib flows through a 12 um res_high_po (about 13 kOhm) into the diode, so the top of that resistor
sits about 0.24 V above the diode's gate. It biases the clock pairs through 10 um res_high_po
resistors, and tracks the tail devices over the corners. Each input is coupled by a 4.5 x 4.5 um
MIM into the clock gates with a 3 x 3 um MIM to VSS, which halves the tank swing. The first cell
divided at 3 and 4 GHz with 0.15 to 0.45 V at the gates, and the whole divider counted right at 3 GHz
with 0.3 and 0.9 V peak on the tank at tt, slow and fast (scratch runs of an earlier revision with
the same input, ratio 21).

## Testbench

The mmd bench (benches/mmd.py) runs the divider with the bias block and the pfd, whose div input
loads out, plus 20 fF for the logic's clk_div pin and its wire. The pfd is held, as during the band
search. The tank is a differential sine of 0.6 V peak a side on 1.3 V through 150 Ohm a side. The
modulus bits and rstn come from sources with 33 ps edges through sky130_fd_sc_hd__buf_2 buffers.

- A probe run from reset release at 2.5 GHz gives the first out edge, and with it the divider's
  delay from the input edge that starts an out edge, to within a period. That delay is 0.74, 0.93
  and 1.18 ns at fast, tt and slow.
- The main run changes the word once a divided cycle at planned delays after the predicted out
  edges. The tank runs at 2.5 GHz, moves to 3.0 GHz (phase-continuous, just after an out edge) and
  back. The bench measures each delay at the divider pins and counts the input edges in each cycle.
- At 2.5 GHz the word runs 21, 29, 21, 23, 24, 23, 28, 29, 28 at 0, 1 and 2 ns in turn. At
  3.0 GHz it runs 28, 29, 21, 24, 23, 29, 28 at 0.2, 1.0 and 1.8 ns, which leaves room for the
  delay known only to a period. Back at 2.5 GHz it switches between 23 and 24 (every bit) at 3.0,
  4.0, 4.5, 5.0, 5.5 and 7.0 ns. The late changes come last, because a late word moves every later
  edge.
- Each cycle is counted from half a period at 3 GHz after the input edge that started its out edge.
  At a fixed rate this is the count between out edges. Across a rate change inside the divider's
  delay, the count between the out edges themselves would be one off.
- count_errors and count_errors_3ghz count the cycles at the nominal delays (and before the first
  change) whose count differs from the ratio in force. safe_from_ns and safe_to_ns bound the widest
  run of measured delays at 2.5 GHz that gave no error.

The bench uses gear integration and a step limit of 20 steps a period at 2.5 GHz (see the failure
note on the time step; a coarser limit costs more Newton iterations).

## Results

`signoff sim signoff/sikspreadclock.toml mmd --corner C`, schematic.

| figure | tt | slow | fast |
|---|---|---|---|
| count_errors at 2.5 GHz | 0 | 0 | 0 |
| count_errors_3ghz | 0 | 0 | 0 |
| safe_from_ns | 0.06 | 0.08 | 0.05 |
| safe_to_ns | 4.59 | 4.61 | 5.07 |
| power_mw at 2.5 GHz | 1.66 | 1.37 | 2.02 |
| input_cap_ff a side | 18.4 | 20.9 | 16.2 |
| restart_cycles, ratio 21 at 2.5 GHz | 23.33 | 23.95 | 22.86 |
| CPU of the run | 5.7 min | 6.7 min | 7.4 min |

The widest safe window is therefore 0.08 to 4.59 ns after the out edge at 2.5 GHz over the three
corners, against the logic's 2 ns. The upper end is the last delay tried that counted right. The
next delay tried (5.1 ns at tt and slow, 5.6 ns at fast) gave a count error in that cycle, because
the word then reached the register after the capture. The lower end is the first delay tried, as
every delay after the edge down to 0 ns counted right. restart_cycles is the ratio plus the
divider's delay plus 0 to 2 periods of the first cell's phase at release.

Other runs, all scratch decks of the divider with a current source for ib:

- Fixed ratios 16, 21, 23, 24, 29 and 31, and 8, 11 and 15 with pext, counted right at tt at 3 GHz.
- At slow the divider counted right up to 4.5 GHz and failed at 5.0 GHz (ratios 21 and 31).

## Open items

- The safe window is measured at 2.5 GHz only. It shrinks in proportion to the input period.
- The crossings of the specification (slow and cold, fast and hot at low supply) are not run yet.
- Internal wire capacitance is not modelled. The 1.5 times margin in speed at slow stands for it.

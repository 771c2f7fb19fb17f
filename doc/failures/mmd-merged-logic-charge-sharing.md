# Merged next-state logic lost its level by charge sharing

The second revision put each cell's next-state logic back into the first stage of its TSPC
flip-flops. The first netlist had the clocked PMOS of every first stage next to VDD, above the
logic PMOS. In the fourth cell, q and e fell just after a clock edge and turned on the PMOS below
the clocked one. The nodes between them, charged to VDD while the clock was low, shared their charge
with the first-stage output while the clock was high, the second stage discharged, and e rose again
in the middle of the clock-high phase. The first out edge came 11 input periods after release
instead of 23, and the ratio did not follow the word.

Fix: the clocked PMOS of every first stage sits next to the stage's output node, with the logic
PMOS between it and VDD, as the first revision's note on charge sharing asked. The divider then
counted 21 and 29 right at tt.

Run: scratch transient of the divider at tt, 3 GHz, ratios 21 and 29, with the cell clocks, states
and latches written out.

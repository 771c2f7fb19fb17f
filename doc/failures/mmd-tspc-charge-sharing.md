# TSPC input stage lost its level by charge sharing

The first TSPC cells had the next-state logic inside the flip-flop's input stage (an AOI31 or NAND4
with the clocked PMOS next to VDD). In the C state of the third cell, the flip-flop's own output
changed just after the clock edge and turned on a PMOS inside the pull-up network. The internal
node, precharged to VDD while the clock was low, shared its charge with the input-stage output while
the clock was high. That node rose to about 0.9 V, the second stage discharged, and Q rose in the
middle of the clock-high phase. The cell never swallowed, so ratio 21 gave 17 and 20 gave 16 at tt.

Fix: the next-state logic moved into static gates ahead of plain TSPC flip-flops. In each
flip-flop the clocked PMOS of the input stage sits next to its output node and the clocked NMOS of
the output stage next to q, so no internal node can reach a dynamic node while it holds. Every
ratio then counted right.

Run: scratch transient of the whole divider at tt, 3 GHz, ratios 20 and 21, with the third cell's
state sampled at each of its clock edges.

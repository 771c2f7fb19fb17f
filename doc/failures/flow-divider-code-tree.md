# Divider code late behind the clk_div tree

The divider reads p and pext from 2 ns after the clk_div edge at its own output. After clock-tree
synthesis the p flops sat at the leaves of a balanced clk_div tree with about 1.6 ns of insertion
delay at the slow library corner, and p[3] (a set flop, dfstp_1) arrived at the port 3.02 ns after
the edge. Its setup slack against the 5 ns output delay was -1.02 ns, and no sizing could recover
it.

Fix: after the tree is built, flow/post_cts.tcl moves the clock pins of the five code flops onto the
clk_div port net, then timing is repaired. The paths into these flops come from one small adder
and a clamp, so they keep their setup margin with the earlier capture, and their hold margin grows.
p[3] then arrived at 1.99 ns with placement parasitics, and at 1.812 ns in the routed and
extracted design (slow library corner, flow bench).

Run: flow/run.sh, clock-tree stage, a separate OpenROAD session on 4_1_cts.odb at the slow corner
with placement parasitics, before and after the change.

# Register read path slowed by hold delay cells

With the register bus delays stated against the ideal clk_ref edge, every bus input had a hold
requirement of the whole clk_ref insertion delay (about 1.4 ns), so the flow put a dlygate4sd3 on
reg_addr. The same input starts the combinational read of reg_rdata, which then took 4.9 ns against
the 4 ns that the two 3 ns bus budgets leave, a setup slack of -0.93 ns after the clock tree.

Fix: the bus master sits on the same clk_ref tree, so the bus budgets count from the mean clock
arrival at our registers (signoff's at_mean_arrival helper, the SDC read again after the tree in
flow/post_cts.tcl). The hold delay cells on the bus inputs are gone, and in the routed design
the worst read path (reg_rdata[5]) has 0.318 ns of setup slack at the slow library corner. The analog ports and p and pext keep budgets against the clock at the port, because the
analog blocks see that edge.

Run: flow/run.sh, clock-tree stage, slow library corner, before and after the change.

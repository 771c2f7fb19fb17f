# Reset not seen at time zero in the testbench

With `logic rst_n = 1'b0;` the modulator's outputs stayed unknown until the first clock edge. A
variable initialiser makes no event, so the `negedge rst_n` of the asynchronous reset never fired
and the flops only took their reset value on the first `posedge clk_div`.

Fix: the testbenches leave rst_n unset and drive it low at 1 ps, and the unknown-output check starts
at 2 ps. Under d_cosim the ivlng module writes 0 to every input at start, which does make the edge.
The co-simulation deck shows the reset code on the buffered outputs 0.4 ns after time zero.

Run: `vvp -n` of tb_mash111, and the d_cosim smoke deck at tt sampled at 0.2, 0.5 and 1 ns.

# Loss flag flops with a reset and an asynchronous set

The two clk_ref flops that carry the loss flag were written with the reset and with an asynchronous
set from the flag. Icarus ran them, but Yosys (read_slang) stopped with "multiple asynchronous
loads unsupported".

Fix: the two flops keep only the asynchronous set. Their output is ANDed with the synchronised
reset, and they shift in the cleared flag on the two clk_ref edges that release that reset, so the
output is known in reset and after it. The reset bench counts no unknown output.

Run: `yosys -p "read_slang -I rtl rtl/*.sv; synth -top sscg_ctrl"`, and the reset bench.

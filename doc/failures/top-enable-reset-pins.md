# Top level had one enable and a divider reset of the wrong sense

The control logic drives en_bias and en_reg apart (the regulator starts 100 reference cycles after
the bias) and mmd_rst high while the divider is held. The top level had one pin en_l for both the
bias block and the regulator, and carried rstn_l, low while the divider is held, through a buffer.
Connected as drawn, the regulator would have started with the bias, and the divider would have run
only while mmd_rst was high. The transistor benches did not see it, because they drive the macro's
pins from sources and never from the logic.

Fix: the loop has en_bias and en_reg, the top level has en_bias_l and en_reg_l through their own
kit buffers, and mmd_rst_l enters through an sky130_fd_sc_hd__inv_2 into the divider's rstn. The
loop decks drive the new pins.

Run: `signoff sim signoff/sikspreadclock.toml loop --corner tt -j 1` before and after gave hold10
1.00153 and 1.00158 ns, count10 0 and sign10 1 both times.

The settle bench builds its own copy of the top level around the phase-domain oscillator and
divider, and its divider never left reset after the loop decks' stimulus changed (no clk_div edge at
any corner, `make ci` on a clean clone of commit 52a79cf). Its deck now takes the same two enables
and the same inverter.

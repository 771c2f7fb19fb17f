# Divider code 1.2 ns behind clk_div in co-simulation

The first d_cosim deck had no `delay` on the d_cosim model. The buffered code then crossed
mid-supply 1.20 ns after clk_div, because d_cosim puts a default delay of 1 ns on every output
change, in addition to the dac_bridge ramp and the kit buffer. That uses most of the 2 ns in which
the divider must see a settled code and hides the real path.

Fix: `delay=0.3n` on the d_cosim model. It stands for the clock-to-output of a kit flop
(sky130_fd_sc_hd__dfrtp_1 driving buf_2 and 20 fF: 0.18 ns at tt, 0.26 ns at slow, 0.14 ns at fast).
The buffered code now crosses 0.51 ns after clk_div at tt.

Run: the co-simulation deck that became the test case, at tt (kit models, logic in Icarus), with the
default delay and with 0.3 ns, and three scratch decks of the kit flop at tt, ss 1.71 V 125 C and
ff 1.89 V -40 C.

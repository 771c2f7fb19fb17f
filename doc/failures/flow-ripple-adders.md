# Modulator sums as ripple chains at the slow corner

With the platform's own synthesis settings the three 20-bit sums of the modulator were mapped as a
ripple of sky130_fd_sc_hd__fa_2 cells, about 0.8 ns a bit at the slow library corner. The worst
path (sum2 into carry2) arrived at 13.5 ns against a 7.0 ns clk_div, and repair_timing could only
size cells, so the worst setup slack after the clock tree was -5.3 ns.

With the full-adder map left out (ADDER_MAP_FILE empty), ABC built the same sums as a chain of
maj3 cells, and the worst slack after placement was -2.2 ns (sum3 into carry3, 8.9 ns).

Fix: the adders stay operators through synthesis (SWAP_ARITH_OPERATORS with a hierarchical
netlist). Each is built as a Han-Carlson prefix adder, with Kogge-Stone, Sklansky and Brent-Kung
versions kept beside it, and the floorplan step swapped the one adder still on a failing path.
clk_div's shortest period in the floorplan report fell from 12.0 ns to 6.9 ns, and no RTL changed.

Run: flow/run.sh at each setting, floorplan, placement and clock-tree reports of the flow, slow
library corner.

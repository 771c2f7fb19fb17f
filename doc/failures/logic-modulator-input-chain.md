# Two adders in series in front of the modulator

The first version subtracted the spread offset from N in logic and fed the result straight into the
modulator's first accumulator, so a clk_div path held a 25-bit subtraction and a 20-bit addition
in series. The spread profile also added its step and then reflected the sum at the bottom of the
triangle, a second pair in series. With the divided clock constrained at 7 ns this doubles the
adder depth that the modulator alone has.

Fix: the modulator input is formed in two registered stages (the fraction less the offset with
its borrow, then the integer part less the borrow), the turning points of the triangle are flops,
the offset is kept in units of 2^-18 so that the profile's adders stay within 20 bits, and the
spread depth and step are each multiplied in two halves added on the next cycle. The input flops
have no reset. They load on every clk_div edge, also in reset, and the modulator leaves reset two
edges later, so the loop wrapper's code sequence is unchanged.

Run: OpenSTA on a Yosys and ABC netlist mapped to the ss 100 C 1.60 V library, unplaced and
unbuffered, which showed the two chains on the worst clk_div path. Its slack figures are not
timing results. Yosys `ltp -noff` after mapping to two-input CMOS gates gave the longest path as
64 gates before and 46 after, against 41 in the modulator alone. The flow of the logic has not
been run.

# hold output over a 3 ns budget

The first constraints gave every analog control output 3 ns after clk_ref at the port. hold comes
from the loss detector's clk_ref flop through two gates and an output buffer, and after the clock
tree (1.58 ns of insertion delay at the slow library corner) it arrived at 3.62 ns, a slack of
-0.62 ns that repair could not recover.

Cause: the budget was wrong, not the path. bias, regulator, bank, trim, hold and preset are levels
that hold for many reference cycles, and hold and preset act on the pump at the next reference
edge. Only mmd_rst places an edge (the first divided edge after a realignment).

Fix: the level outputs settle within half a clk_ref cycle (5 ns), and mmd_rst keeps its 3 ns.

Run: flow/run.sh, clock-tree stage, a separate OpenROAD session on 4_1_cts.odb at the slow corner
with placement parasitics.

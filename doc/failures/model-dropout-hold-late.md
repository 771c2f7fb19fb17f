# Hold rises 59 ns after the last reference edge

In the model's dropout case the control logic raised hold 59.4 ns after the last reference edge,
against the 50 ns of the design review's dropout finding, and lock stayed high until then. Until
hold the PFD keeps dn set from the first divided edge without a reference, so the pump sinks about
70 uA for some 50 ns. vtune swung by 199 mV during the gap and stood 59 mV off at the first edge
back. The charge that stays, spread over the whole filter, moves vtune by 11 mV, within the 30 mV
check, and the loop relocked 0.93 us after the reference returned, with no new search.

The loss detector synchronises a Gray count of reference edges into clk_div through two flops and
fires when it has not advanced over three divided cycles. After the last reference edge that takes
five divided cycles, or six when the divided edge comes just before the reference edge and samples
the old count, so 50 to 60 ns.

Fix: not made in the model. The detection time belongs to the control logic (its STALL_CYCLES and
synchroniser), and the case stays in the logic bench as a failure until it is met.

Run: `python3 benches/modelrun.py cases --case dropout_locked` on a hand-made parameter file, model,
control logic as merged at the time.

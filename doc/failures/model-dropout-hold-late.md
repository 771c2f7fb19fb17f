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

Fix: in the control logic. Its loss detector now takes the first synchroniser flop and the loss
flag on the falling edge of clk_div, one divider high time after the divided edge. The model's clk_div
stays high for 8 oscillator cycles, as the divider's last-cell modulus pulse does, so the count has
settled by then. The dropout case now makes eight dropouts at different points of the modulator's
sequence, and hold rose at most 43.8 ns after the last reference edge, with the settled vtune moved
by at most 7.8 mV and relock 0.93 us after the first edge back.

Runs: `python3 benches/modelrun.py cases --case dropout_locked` on a hand-made parameter file, model,
with the control logic before and after that change.

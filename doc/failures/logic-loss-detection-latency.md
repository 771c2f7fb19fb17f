# Hold 60 ns after the last reference edge

The dropout case of the logic bench requires hold within 50 ns of the last reference edge. The
first detector took every flop on the rising edge of clk_div: two synchroniser flops, three cycles
of history and the flag flop. It set hold five or six divided cycles after the last edge, 60.2 ns
in the model's dropout case, because in lock the divided edge sits on the reference edge and the
first flop often takes the count just before it changes. The stall rule needs three cycles of
history (two would flag losses in lock and during the search), so the cycle count could not drop.

Fix: the first synchroniser flop and the loss flag take the falling edge of clk_div, one divider
high time (8 VCO cycles, about 3.2 ns) after the divided edge. The count has settled by then, so
the sample is never taken mid-change in lock, and the flag comes half a cycle sooner. hold now
rises about 43 ns after the last edge with that high time.

Run: the logic bench's dropout_locked case on a scratch copy with a hand-written parameter file
(the characterised one did not exist yet), 60.2 ns before and a pass after. tb_sscg_ctrl dropout
gives 39.9 ns with its divider high for 8 oscillator cycles.

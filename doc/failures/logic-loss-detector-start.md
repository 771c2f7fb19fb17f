# Reference loss flagged as the oscillator starts

In the first cold start of the control logic testbench the loss flag rose once, 90 ns after en_reg,
while the reference was running. The detector compared the synchronised Gray count with the sample
three divided cycles before as soon as two of those samples had been taken. The older samples still
held the reset value 0, and the 3-bit count read 0 at that moment, so the compare saw no advance.

Fix: the detector waits for five divided edges after its reset release (two of synchroniser and
three of history) before it compares. The cold and noloss cases flag no loss, and the dropout
case flags one, in the gap.

Run: tb_sscg_ctrl cold in Icarus, loss flag printed at 1.12 us.

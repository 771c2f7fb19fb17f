# First cell locked up with its modulus input held high

The first CML cell had three flip-flops, q, s and c, with q' = m ? c : not q, s' = q and
c' = s and m. With m high the state q = s = c = 0 maps onto itself. At slow and 3.5 GHz a late
modulus pulse put the cell in that state while m was high. The cell stopped, so the second cell's
clock stopped, so m stayed high, and the divider gave no further edge until reset.

Fix: two flip-flops with q' = nor(q, s and m) and s' = q. The state q = s = 0 is the swallow state
and always leaves to q = 1, so every state returns to the count whatever m does. The nor is a
single CML level: q and s drive parallel devices against a reference at mid-swing, taken from the
q outputs through two 20 kOhm resistors. The c flip-flop and its gate went away, which also saved
0.5 mW. The divider then counted right from 3.0 to 4.5 GHz at slow.

Run: scratch transient of the whole divider at slow, ratio 21 and 31, 3.0, 3.5, 4.0, 4.5 and
5.0 GHz (it fails at 5.0 GHz).

# Source followers cannot buffer the pump rails

The rails that set the pump's on-levels were first buffered by source followers. The NMOS rail
(1.1 V) needs a follower gate near 1.9 V, above VDD, and the PMOS rail (0.5 V) needs a PMOS follower
gate below ground. Both stacks bottomed out: the op gave 0.83 V and 0.94 V instead of 1.1 V and 0.4 V.

Fix: each rail is its replica stack (40 uA into a 1/5 pump switch and a resistor) with a 1.8 pF MIM
capacitor. The pump's bias cascodes take their gates from the same dn/dnb and up/upb lines, so a rail
that droops during an edge moves the mirror and the pump together.

Run: DC operating point of pfd with hold high, tt.

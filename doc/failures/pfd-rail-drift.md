# Pump rails drift with the drivers' charge

The drivers charge the pump's switch gates from the NMOS rail and discharge them into the PMOS rail,
about 15 uA on average whenever the clocks run. With 40 uA replica stacks (about 9 kOhm each) the
NMOS rail fell from 1.13 V to 0.96 V and the PMOS rail rose from 0.50 V to 0.63 V in operation. The
pump's tails followed, the PMOS source was pushed into triode (tp at VDD - 0.13 V), Iup during a
long pulse ramped from 130 to 180 uA, and the locked offset grew to -255 ps at tt.

Fix: 100 uA replica stacks with half-size switch copies, 3.5 kOhm and 2.4 kOhm resistors, and 5.5 pF
on each rail. The rails now move about 60 to 80 mV in operation, Iup in a long pulse runs 183 to
191 uA, and the locked offset at tt is 1 ps. The cost is 120 uA of supply current. A regulated rail
would hold the level with less current and is left as an improvement.

Run: scratch transient of pfd, cp and refbuf with the pump output held at 0.9 V, div 4 ns behind ref,
tt, with the rails and tails written out; then `benches/pfdcp.py` at tt and slow.

The slim pfd feeds each rail from a resistor at about 37 uA, with 3.6 pF. With the pump at 70 uA
its switch gates are about a third of their former size, and in lock each rail moves about 30 mV
through a driver edge (scratch transient of refbuf, pfd, cp and bias at tt, pump output held at
0.9 V).

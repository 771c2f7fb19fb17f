# Divider input buffer shorted to the dn output

The first netlist named the outputs of the input buffers after a one-letter tag, so the divider
buffer drove nets `dp` and `dn`. `dn` is also the pump output port, so the CML buffer fought the dn
driver. The divider flip-flop set about 1 ns before the divided edge and the pulses made no sense.

Fix: the input buffers take the name of their input (`refp`, `refn`, `divp`, `divn`).

Run: scratch transient of pfd, cp and refbuf at tt, ref and div 1 ns apart.

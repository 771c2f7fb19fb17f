# dn driver weakened by its well

The dn and dnb drivers are inverters whose PMOS source is the 1.1 V rail. With the well on VDD the
PMOS had 0.7 V of reverse body bias, and dn rose at about 1.5 V/ns and reached 0.8 V by the end of a
0.5 ns pulse. dnb fell in 0.1 ns, so both NMOS switches were off for a while and the pump's NMOS tail
collapsed from 0.2 V to 0.08 V.

Fix: the PMOS of each driver inverter has its well on its own source (the rail), which needs its own
n-well in layout.

Run: scratch transient of pfd and cp at tt.

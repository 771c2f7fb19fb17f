# Trim segment's PMOS source gate left behind gp

The first trim segments joined the PMOS source gate to gp through a PMOS pass device (W 1, L 0.5)
with its gate at 0 V. gp sits near 0.7 V at tt, so the pass device had a source-gate voltage close to
its threshold and barely conducted. In the DC operating point the segment's gate settled at 0.849 V
against 0.703 V on gp, set by the leakage of the off pull-up against the weak pass device, and in the
staircase transient of the first sweep deck the gate never followed gp at all: Iup stayed at
70.5 uA at codes 1 to 3 while Idn rose by 10 uA a code.

Fix: the pass device on gp is an NMOS (W 1, L 0.5) with its gate on the trim bit, which sees about
1.1 V of gate drive. The PMOS pull-up to VDD stays. Iup now steps with Idn within 0.1 uA at every
code and corner.

Run: scratch operating point of the pump sweep deck at tt in the up state at code 1 with the device
currents printed, then `signoff sim signoff/sikspreadclock.toml cpmatch -j 1`.

# Pump sweeps slow under signoff's ngspice settings

Under signoff's .spiceinit (ngbehavior=hsa) every point of the pump bench's dc sweeps fell back to
gmin stepping, and the bench took 330 s a run (about 0.7 s a point), so 30 samples and three corners
cost about three hours of CPU. Scratch decks showed that the bias block alone needs gmin stepping
for its operating point, and that a sweep of the pump fed from an ideal current and ideal levels
still steps at every point but takes about 50 ms a point. The options itl1, itl2, gmin, rshunt,
abstol, vntol and klu changed nothing.

A transient staircase of the output (3 ns plateaus) was tried first and read Iup up to 4 % high in
the middle of the range. The PMOS mirror gate gp carries about 17 pF and settles over about 60 ns,
and the dummy follower's PMOS tail, a mirror of gp, kicks it at every step while dum is pinned at a
rail in a one-sided state. Plateaus long enough for gp would have cost more than the dc sweeps.

Fix: the bench takes one operating point of the bias block, the held pfd and the idle pump, and
feeds the sweeps the bias current and the pfd levels found there. The currents equal those of a run
with the bias block left in the sweeps to 0.001 uA at every code (tt, 360 s) and those of the first
loop's deck at code 0, and a run takes 20 s.

Run: `signoff sim signoff/sikspreadclock.toml cpmatch --corner tt --samples 0 -j 1` before and after,
and scratch decks of the sweep with parts of the circuit replaced, tt.

# Settling run on a false operating point under device bypass

To cut the settling run's cost, the deck was run with `option bypass=1` beside reltol 2e-3. On
150 ns scratch runs at tt it cut the load time per Newton iteration by about a third. The whole run
at tt then settled and raised lock, but the mean of VREG over the run read 0.41 V, and the
regulator's output fell from 1.777 V at the start to 0.20 V by the end (`signoff sim` settle
bench, tt, schematic).

The operating point was wrong. With bypass, true gmin stepping ended on a state with vmid at
1.79 V, vref at 1.17 V and VREG at 1.78 V, where the same deck without bypass gives 0.900 V,
0.656 V and 1.332 V. Bypass skips the evaluation of a device whose terminal voltages moved less
than the tolerance, so the stepping accepted a solution that the devices do not satisfy. The
behavioural oscillator hid it, because the run had no pushing in its fit then.

Fix: no bypass. The bench solves with KLU and reltol 2e-3 alone, and prints the regulator's mean
output (vreg_v) beside its figures, so a false bias point shows.

Runs: op-only copies of the settle deck at tt with and without bypass and reltol 2e-3; `signoff sim`
settle bench, tt, before and after.

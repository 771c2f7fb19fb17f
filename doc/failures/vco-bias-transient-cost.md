# VCO bench too slow with the bias block in every transient

With the bias block in each band's transient, one band at tt took 13 s of CPU (24 500 time points,
three Newton iterations each, three quarters of it in device evaluation). One bench run, which also
computes the other temperature, took 7.5 minutes of CPU against a budget of about 6.

Fix: an operating point of the same circuit with the bias block gives ib and vmid at the corner and
temperature. The band transients then take ib from a current source of that value. The bias output
is DC and the VCO's ib node is a diode, so nothing seen by the tank changes. A run now takes 2 min
50 s of CPU.

Run: `signoff sim` of the vco bench at tt, temp=-40, before and after the change.

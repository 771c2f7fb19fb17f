# Operating point of the oscillator with the mmd as its load

The transient with the real mmd and outbuf did not find its operating point at tt, -40 C under the
signoff run: dynamic and true gmin stepping and source stepping all failed, and the transient
operating point had run for more than 15 minutes when it was stopped. The same deck converged by
source stepping outside signoff, whose .spiceinit sets other simulator options. The mmd's latches
have no defined state at the operating point while the divider is released.

Fix: the bench holds rstn low for the operating point and releases it at 1 ns, well before the
measured window, as the mmd's own bench does. Dynamic gmin stepping then converges at once.

Run: the reference deck of the vco bench at tt, -40 C with signoff's .spiceinit, before and after.

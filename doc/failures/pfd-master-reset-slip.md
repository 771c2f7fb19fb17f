# Reset at the latch tail slips a cycle at -8.8 ns

In the first slim flip-flops the reset device of every latch pulled the true output into the latch
tail. When the divided edge led by 8.8 ns, the divided clock was low during the reset, so its master
was both setting (clock pair) and clearing (reset) on one tail. It began to set only when the reset
ended, about 1.1 ns after the reference edge, and had not settled when the next divided edge came
1.2 ns after it. The detector slipped a cycle: +76 fC a cycle instead of about -500 fC.

Fix: the master's reset device sits beside its hold pair, so it clears the master only while the
clock is high and lets it set while the clock is low. The slave has one reset device beside each of
its pairs, because its CML gates must lose to the full-swing reset in both phases (otherwise a held
pfd lets the master's 1 through for one latch delay at every clock edge). The charge is now
monotonic from -8.8 to +8.8 ns and the detector slips at 9.3 ns.

Run: scratch transients of refbuf, pfd, cp and bias at tt, pump output held at 0.9 V, hold released
before the leading edge, offsets -8.8 and +8.8 ns.

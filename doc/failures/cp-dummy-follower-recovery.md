# Dummy node lost during long pulses

During a one-sided pulse the dummy node receives only one of the two currents, and the 10 uA
follower cannot hold it. A 4 ns up pulse pulls dum from 0.9 V to about 0.1 V. Between pulses both
currents reach dum again and their difference is small, so the follower needs 50 to 80 ns to bring it
back. With dum low, the NMOS dummy switch runs in triode and the NMOS tail sits near 0.15 V instead
of 0.3 V, so the next down pulse starts below full current.

In lock the pulses are about 0.5 ns wide on both sides and dum stays within millivolts of out, so the
locked figures are not affected. During acquisition the effective pump current for phase errors of
several nanoseconds is lower than Icp: 130 to 200 fC/ns at tt between 0.5 and 8 ns of error, against
204 fC/ns through zero. Not fixed: a class-AB follower output would restore dum within a cycle.

Run: scratch transients of pfd, cp and refbuf, pump output held at 0.9 V, div offsets from -8.8 to
+8.8 ns, tt.

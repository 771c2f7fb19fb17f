# Flow bench stopped by its time-out

The first `signoff sim signoff/sikspreadclock.toml flow -j 1` was stopped by its 30-minute
time-out just after detailed routing had ended with no violation, so no report was written and
every flow row failed with no value.

Cause: routing dominates the run. Pin access took 190 s in global routing and 262 s (8.6 CPU
minutes) again in detailed routing, and the router needed five optimisation passes, the first
four of about 3 minutes each (3001, 1554, 1441, 224 and 20 violations after them), before the
guide passes cleared the rest.
The detailed router alone took 18 minutes of wall time (24.8 CPU minutes in its own count) at
2 threads, with the machine's other runs beside it.

Fix: the bench's limit is 60 minutes. The next run of the same command finished in 33.0 minutes of
wall time and 57.9 CPU minutes with every flow row met. That is far over the 6 core-minutes that
the plan's CPU split gives the flow, which stays open.

Run: `signoff sim signoff/sikspreadclock.toml flow -j 1`, the flow's own logs of that run.

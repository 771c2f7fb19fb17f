# lockwin: lead and lag windows split at fast

## Cause

The replica charges from one fall of upc and dnc to the next, so with errors alternating in sign its
charge time alternates by twice the error. The mean is exact, but each share moves vc by the loop
gain times that cycle's error. At fast and −40 C the loop gain per cycle was close to one, vc
alternated by 12 mV and the next window followed it: lead 1.15 ns and lag 0.99 ns in
`signoff sim signoff/sikspreadclock.toml lockwin --corner fast`, against 1.07 and 1.05 ns at tt.

## Fix

The share switches went from 4 to 2 um, which halves the gain per cycle at every corner. In the
scratch decks with ideal inputs the fast corner then read 1.15 ns on both sides. We also tried a
weaker trim inverter (gate 1.2 um instead of 0.45 um). It balanced fast as well, but it could no
longer supply the trim that slow needs, where ib is low and the MIM high, and the slow window went
past 1.24 ns. The servo needs about 60 cycles to settle from its DC state at tt, so the bench now
settles for 80 cycles.

## Run

`signoff sim ... lockwin --corner fast`, then scratch decks in /tmp/lockwin at fast and tt with errors
of ±0.80 to ±1.30 ns alternating in sign.

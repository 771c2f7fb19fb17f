# Model without the drawn PFD and pump's lock offset

With the drawn PFD and pump extracted, the agree bench gave step_error_pct 20.3 % at tt, 38.7 % at
slow and 17.6 % at fast (`make ci` on a clean clone of c77d7c7), against 8.2, 12.2 and 8.1 % with
the schematic PFD. That run was the fourth recorded attempt at the agreement row, the closed start
(agree-closed-start.md) with the drawn blocks, after the fitted pull-in (agree-preset-start.md) and
the block-by-block analysis (agree-loop-pieces.md). This note is the fifth.

## What was seen

The model had one delay for both PFD outputs and no charge of the pump's own, so it locked with the
taps' offset alone (about 40 ps). The transistor loop locks at +202 ps at tt and +357 ps at slow
(pfdcp bench). The bench aimed the transistor loop's first divided edge at the taps' offset, so the
loop started about 0.16 ns (tt) and 0.3 ns (slow) from its own lock point and was still pulling in
through the compared window. The model's replayed start was placed on its own lock point, where
nothing pulls. After the step the transistor response drifted away from the model's by 0.17 ns at
tt and 0.38 ns at slow over the 0.6 us (agree_response.csv of that run).

## Cause

The PFD and pump runs at the corner (refbuf, PFD, pump and bias with the pump output held at vmid,
the extracted blocks of that run, divided edge lagging) split the offset into its parts:

| part | tt | slow |
|---|---|---|
| ref edge to up on (ps) | 1016.9 | 1246.3 |
| div edge to dn on (ps) | 1009.4 | 1197.1 |
| later edge to up off, less the same for dn (ps) | +16.1 | +78.6 |
| offset from the timing alone (ps) | -8 | -29 |
| net charge a cycle beyond Iup and Idn times the widths (fC) | -10.1 | -19.4 |
| offset from that charge (ps) | +143 | +333 |

The two outputs' timing nearly cancels. The pump sinks 10 to 19 fC a cycle more than its tables
give for the two pulse widths, and that switching charge sets the offset. It also changes with the
lag (-24.1 fC at 94 ps lag against -19.4 fC at the lock point of 341 ps, slow) and with time after the PFD is
released. Right after the hold is released it is about -20 fC at tt, and it settles to -10 fC over
about 15 reference cycles as the PFD's rails settle (24-cycle scratch run at tt, 168 ps lag). The
spur bench counts cycles 6 to 8 after the release, before the rails have settled, and reads
+202 ps where the settled runs lock at +171 ps.

## Fix

- The model's PFD has a delay and a release of its own for each output, and the pump carries the
  switching charge (model note, PFD, Pump and Lock offset).
- The characterisation measures them at the lock point of the PFD and pump (model note, "PFD and
  pump at the lock point"). On the extracted netlists of the c77d7c7 run (scratch runs of the
  characterisation) the model then locks at +171 ps at tt and +341 ps at slow at vmid with the
  taps' current, against +202 and +357 ps in the spur bench. In the model's own closed loop at
  N = 25 (band 5 at tt, band 0 at slow, 200 cycles after 600 to settle) the mean phase error was
  107 and 278 ps, against 117 and 289 ps from the equations at that vtune.
- The agree bench aims the transistor loop's first divided edge at the model's lock offset, PFD,
  pump and taps together, so the loop starts near its own lock point.

The model's values were not fitted to the loop run, and no figure of the agree bench changed its
definition.

## Figures

Scratch replay of the model on the transistor records of the c77d7c7 run (the same transistor
responses, the model with the new PFD and pump values from the corner's block runs): 7.3 % at tt
and 8.8 % at slow, against 20.3 and 38.7 %. The settled comparison was unchanged (21.5 and 6.2 %),
because the settled model has no start to repeat.

The bench itself, `signoff sim signoff/sikspreadclock.toml agree --corner C -j 1` with the pump's
fingers merged in the extraction (tt and fast from scratch copies of the configuration with the
same command):

| corner | step_error_pct | step_error_settled_pct | cpu_s |
|---|---|---|---|
| tt | 9.23 | 13.6 | 1437 |
| slow | 9.44 | 15.8 | 1365 |
| fast | 5.44 | 6.80 | 1702 |

The row is met at every corner. The transistor loop still answers the step faster than the model,
by up to 0.09 ns, which fits the charge a cycle rising by 89 fC per ns of lag about the lock point
at tt in the block runs against the 70.5 fC of the pump's currents (model note, "Limits of the
model"). Before the step it still drifts by +2 ps a cycle at tt and slow, which fits the larger
switching charge of the first cycles after the PFD is released.

## Status

The model and characterisation changes of this attempt are kept off the main line at commit
30d9e9a. With them the model bench at slow misses model_cases, a row that is met today (failure note
model-slow-lock-offset-window), so they land once the PFD and pump's offset leaves the lock window
enough margin at slow. The model note on the main line still describes the model without the
switching charge, and the agreement row stays on the pending list with the fourth attempt's figures.

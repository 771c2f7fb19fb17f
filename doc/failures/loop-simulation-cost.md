# Whole-loop runs too slow for CI

The first whole transistor loop held about 1050 transistors, 427 of them in the divider, 169 in the
PFD and 145 in the lock window. A scratch run of 60 ns at tt (divider released at 20 ns, pump held,
KLU, 8 ps step limit) took 283 s of analysis for 8952 accepted time points, about 32 ms a point.
The lock bench needs about 1.1 us, which at that rate is close to 90 minutes on an idle core.

The cost is device evaluation (load time was 204 of the 283 s), and the divider's first two cells
switch at the carrier, so the step stays near 7 ps wherever they run.

Fixes:

- The divider, PFD, output buffer and lock window were redrawn with fewer devices (210, 76, 20 and
  49 transistors) at the same function. The note of each block gives its figures.
- Every loop deck solves with KLU.
- The lock run uses reltol 2e-3 and a 16 ps step limit. On the 60 ns run this cut the time from
  283 s to 173 s, and moved the divided period by 0.18 % (the trapezoidal phase error of the
  oscillator). reltol 5e-3 ran in 124 s but moved it by 0.33 %, and was not taken. The probe run
  uses the same settings as the run it serves, so the preset sees the same frequency. The ten-cycle
  loop bench keeps the default tolerance, because it weighs the pump's net charge.

The same 60 ns run with the redrawn divider, PFD and output buffer and the lock settings took
103 s. The lock bench at tt took 4396 s of wall time with the first blocks on a shared machine, and
1725 s with the redrawn blocks in the sign-off run of `make ci` (47 minutes for the whole run).

Runs: scratch decks from benches/loopdeck.py at tt, `rusage all`; `signoff sim` lock bench, tt.

## Second pass

The first loop's CI spent 48 core-minutes on the loop bench (three corners) and 45 on the lock bench
(tt), against 15 and 20 in the budget. Besides the whole-loop runs, each preset ran the vco bench's
decks again, and a probe ran 80 ns of the whole loop, twice when the band changed.

Fixes:

- The preset takes its curves from the oscillator characterisation (about 60 s of CPU).
- The probe releases the divider at 15 ns and pairs 15 ns later (50 ns in all, 80 before). With the
  release at 8 ns the oscillator was still drifting (2484 to 2502 MHz from 8 to 40 ns in band 6 at
  tt), and a band change predicted without a second probe put the first divided edge 0.6 ns late,
  so the loop bench missed hold10 (1.37 ns) in that trial.
- The first band is chosen against the offset the loop is expected to show (wire load and step), so
  that the second probe is needed less often.
- Both benches run with a 16 ps step limit and reltol 5e-3. On the ten-cycle run at tt this halved
  the CPU time and moved residual_ns by 6 ps and charge_pc by 0.1 % (loop note). reltol 5e-3 was
  turned down before because it moved the divided period by 0.33 %. The probe runs with the same
  settings, and the warping it measures is removed by the preset, so the period no longer matters.

Runs: `signoff sim` loop bench at tt with both settings, `/usr/bin/time -v`; scratch probe and
150 ns runs at tt, reltol 2e-3 and 5e-3, from the same band and vtune.

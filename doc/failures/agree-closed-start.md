# Agree bench started locked, and the model started as the transistor loop is

This is the third recorded attempt at the agreement row, after the fitted pull-in
(agree-preset-start.md) and the block-by-block analysis (agree-loop-pieces.md). The analysis showed
that the transistor loop was still answering its own start when the step came. The fix therefore
went into the bench, and no model parameter was changed.

## What was changed

- **Oscillator start and preset.** Every loop deck starts the tank and the varactor taps from
  operating-point currents, and the probe reads the settled oscillator (agree-preset-tank-start.md).
- **Closure after the reset cycles.** The divider's first eight cycles walk the divided edge by
  0.12 ns a cycle. The pump now waits 4 reference cycles after the first divided edge and closes the
  loop onto the modulated sequence. The step comes 8 cycles after closure, and the level of each
  loop is its mean over those 8 cycles. The bench used 16 cycles from closure before.
- **First divided edge.** The divider starts on the first oscillator edge after its release, so the
  first divided edge can only be placed to the nearest oscillator cycle (0.4 ns), and runs landed up
  to 0.35 ns from their aim. The release is now placed on an oscillator edge of the probe record
  (scaled to the target frequency, with the probe's margin before that edge), and the reference is
  moved by the remaining fraction of a cycle. The first divided edge is aimed at the mean walk plus
  the static error that carries the taps' current (taps' current at vtune times the reference
  period over the pump current, 40 ps at tt).
- **The model's run.** The model repeats the transistor loop's start instead of settling for 600
  cycles: the same ratios from the release (the counted ones), the pump held for the same cycles,
  the oscillator at the frequency that the transistor loop ran at while the pump waited, and the
  first divided edge as far from the model's own lock point as the transistor's was from its own
  (modelrun.replay_response). Both responses are then measured the same way, from the mean level
  of the cycles before the step with the walk taken out. Without this, the transistor loop carries
  its answer to what is left of its start and the model does not, and a start 0.2 ns off moved the
  figure by 20 % of the step (scratch replays of the tt run).

step_error_pct stays the largest difference over the 60 cycles after the step in % of the step.
The bench still prints the comparison with the settled model run (step_error_settled_pct) and with
the fitted pull-in (step_error_fitted_pct).

## Figures

`signoff sim signoff/sikspreadclock.toml agree --corner tt,slow,fast -j 3`, schematic netlists. A
second run with `-j 2`, after the bench stopped characterising the lock window and the start-up,
gave the same step figures to within 0.003 % of the step. Its CPU is in the last row.

| figure | tt | slow | fast |
|---|---|---|---|
| step_error_pct (row model_agreement, at most 20) | 8.21 | 12.21 | 8.11 |
| step_error_settled_pct | 31.2 | 25.4 | 9.48 |
| step_error_fitted_pct | 28.2 | 27.0 | 9.42 |
| step_rms_pct | 5.96 | 8.51 | 4.05 |
| start_error_mhz (oscillator against the target while the pump waits) | -0.39 | -0.58 | +0.27 |
| start_phase_ns (first divided edge) | 1.133 | 1.143 | 0.732 |
| drift_before_ps (per cycle, before the step) | -1.6 | +0.7 | +0.04 |
| band | 5 | 0 | 12 |
| cpu_s | 1298 | 1135 | 1516 |
| cpu_s, second run | 1469 | 1257 | 1467 |

The row is met at every corner. The oscillator ran within 0.6 MHz of the target while the pump
waited, and the error drifted by under 2 ps a cycle before the step.

At tt and slow the first divided edge came one oscillator cycle (0.4 ns) later than aimed, though
the release kept the probe's margin before its oscillator edge to within 6 ps (about 75 ps). The
divider took 26.8 and 27.3 oscillator cycles from that edge to its first output where the probe took
25.9 and 26.4, so its start depends on more than that margin. The loop therefore started 0.4 ns
from its lock point there. The model repeats that start, so the figure holds, but the settled
comparison, which has no such start in its model run, reads 31 % and 25 %. At fast, which landed as
aimed, the settled comparison reads 9.5 %.

The model's response is the slower one at tt and slow, by up to 0.12 ns at slow. That fits the
PFD's and pump's own lock offset, which the model lacks. On the tt run before this one (20 ps step
limit, release not yet aligned), placing the model's first divided edge 65 ps before the transistor
loop's (the loop's lock offset from its pump charge against phase error, agree-loop-pieces.md)
instead of 30 ps (the taps' share at the two loops' vtune) took the figure from 6.9 % to 3.1 %
(scratch replays).

## CPU

The bench's cost is the transistor loop run: 0.76 us of whole loop (33 ns of oscillator start, 4
open cycles, 8 before the step and 61 after), where 0.80 us ran before. The second run's parts, from
the run folders' file times (wall time, within 4 % of the CPU):

| part (s) | tt | slow | fast |
|---|---|---|---|
| characterisation | 130 | 133 | 143 |
| preset probe (90 ns) | 185 | 159 | 205 |
| loop run | 1208 | 1001 | 1144 |
| model runs | 3 | 3 | 2 |

The preset reuses the model's oscillator characterisation instead of running its own, and the
bench no longer runs the lock window (59 to 67 s in the first run) or the start-up decks, so the
characterisation fell from 175 to 203 s to 130 to 143 s. The probe runs 90 ns instead of 50 ns. The
machine carried five to six other simulations through both runs, and the same tt loop deck took
840 s of CPU for 0.80 us earlier in the day with fewer, against 1208 s for 0.76 us here. The three
corners took 65.8 and 69.9 core-minutes, so the bench is still well above the 40 that it was to
come down to. At 1.1 to 1.6 s of CPU per ns of whole loop, the 0.6 us after the step alone costs
11 to 16 minutes a corner.

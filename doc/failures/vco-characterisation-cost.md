# VCO characterisation too slow for the sign-off budget

The vco bench cost 43 core-minutes in the first loop's CI for its six runs, against 15 in the
budget, and the loop presets ran its decks again. At tt one run (one temperature and its far end)
took about 3 minutes of CPU on an idle core. Three things made it slow:

- Every tuning point was a `reset` and a new transient. `reset` reloads the kit's models and expands
  every subcircuit again, which took about 0.45 s a point against 0.25 s for the transient itself.
- The far end of the temperature range ran all 176 points, although the drift margin reads only the
  lowest and highest frequency of each band there, and the curves rise with vtune.
- A 20 mV tank kick started the oscillator at half its swing, so 3.5 ns of start-up still left the
  frequency 0.2 MHz low, and 6 ns windows followed.

Fixes, in benches/oscchar.py:

- One ngspice process runs a whole sequence of bands. Between runs only sources change (`alter` of
  the bank code, vtune and VREG sources and of the start-up currents), so the circuit is expanded
  once.
- The start-up is set by currents that flow only in the operating point (a gate voltage that falls
  to zero at time zero). One across the tank is scaled from the swing of the run before, so the
  tank starts near its final swing. One into each tap replaces the .ic of the taps, and the deck
  itself moves it from run to run by the tap's measured error over its DC resistance (about
  480 kOhm), so the taps land within 2 mV as before.
- 2.5 ns of start-up and 3 ns windows, at the same 6.5 ps steps.
- The far end runs only vtune = 0.4 and 1.4 V.
- Eleven copies of the oscillator in one transient were tried first and were slower (about 7 s a
  band against 5 s), because the Newton iterations of the joint matrix rose.

At tt a run of `signoff sim` now takes 89 s of CPU (both temperatures 179 s against about 370 s),
and the figures moved by at most 0.6 MHz and 3 MHz/V (see the vco note).

Runs: `signoff sim signoff/sikspreadclock.toml vco --corner tt` before and after, `/usr/bin/time -v`;
scratch runs of the band decks with `rusage all` at tt, -40 C.

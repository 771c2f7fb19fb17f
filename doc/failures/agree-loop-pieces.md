# Agree step response taken apart block by block

After the fitted pull-in (agree-preset-start.md) the agree bench still missed its row at fast, and the
transistor loop seemed to overshoot two to three times as much as the model at tt and fast. We took
the transistor loop of that run apart from its own waveforms, to find which block the model gets wrong.

## What was measured

The data are the three agree run folders of `make ci` on a clean clone of 6ca0d92 (schematic
netlists), and the same agree decks run again by hand with extra probes (VREG, both varactor taps,
the pump output and the filter's inner node). Nothing here changes the bench's figures.

- **Oscillator gain in the loop.** The frequency of each divided period, from the oscillator's own
  edges, against the mean vtune of the period gives 163 MHz/V at tt (band 5), 150 at slow (band 0)
  and 173 at fast (band 12), once a drift term is fitted with it. The model used 173, 157 and
  184 MHz/V, the slope of the tuning table at its lock point.
- **Varactor taps.** The taps follow vtune through megohm dividers with a capacitive path beside
  them. An oscillator block run at tt (band 5, vtune 0.9 V, VREG 1.336 V, 50 mV vtune step) gave an
  instantaneous gain of 159 MHz/V against 172 MHz/V at DC. The low tap follows a fast vtune step by
  0.53 and the high tap by 0.65, against 0.60 for both at DC. Fitted to the loop run, the taps
  relax to their DC share with 1.8 us (low) and 1.2 us (high).
- **Start of the run.** The initial condition on the tank nodes (lp and ln 25 mV either side of
  1.3 V) drives the coil's DC path. VREG jumped from 1.33 V to 1.52 V within 10 ns and took 50 to
  80 ns to return, and the probe read the oscillator during that time, 5 to 12 MHz below where the
  loop later ran. The start also pushed the low tap 10 to 20 mV off its DC level, and its relaxation
  moved the oscillator by -1.4 MHz/us at tt and -2.2 MHz/us at fast through the whole run.
- **Pump.** The charge into the filter in each reference cycle (C1, C2 and the current in R3, from
  the node voltages) against that cycle's phase error gives 73.9 uA per ns of error at tt and
  59.0 uA at slow, against 70.5 and 58.3 uA in the static tables, with a lock offset of 65 ps
  (tt) and 141 ps (slow).
- **Divider walk.** The modulator's first eight divided cycles run at ratio 25 (the reset code and
  the first MASH outputs), so the divided edge walks 0.12 ns a cycle and 0.95 ns in all. The loop
  was closed before that walk and answered it inside the compared window.

## What it shows

A linear event model of the loop (the fitted filter, Kvco and Icp of the run's model.params, one
charge packet a reference cycle) driven by the run's own walk, with a start error and a constant
frequency offset fitted to all 78 cycles, follows the transistor record within 34 ps rms at tt,
21 ps at slow and 42 ps at fast (scratch analysis of the run folders). Replacing the DC gain with
the instantaneous one, or adding the two taps' lag, moves the modelled response after a locked step
by 4 % of the step at most (loop equations with the tt values), and to the slow side. The pump's
dynamic charge is 1 to 5 % above its table.

The large difference therefore came from the bench, not from a block. The transistor loop was not
locked when the step came: VREG and the taps were still settling from the start, the preset missed
the target by the probe's reading during the VREG jump, and the loop was still answering the walk of
the reset cycles. Neither the mean level nor the fitted pull-in takes that transient out, because it
is the loop's response to a phase and frequency error that changes through the window.

## Fix

The bench starts the loop locked and lets the model repeat the transistor loop's start
(agree-closed-start.md). The taps' lag and the PFD's and pump's own lock offset stay out of the
model as known differences of a few % of the step (model note, "Limits of the model").

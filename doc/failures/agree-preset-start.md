# Transistor loop not yet locked when the agree step comes

The agree bench starts the whole transistor loop from the preset of the loop benches, runs 16
reference cycles and then delays the reference by 1 ns. At tt (`signoff sim` of bench agree,
schematic netlists) the transistor's phase error, measured from its mean over the 10 cycles before
the step, differed from the model's by up to 22.3 % of the step, against the 20 % of the agreement
row. Before the step the error was still moving by -19 ps a cycle. After the step the transistor
response ran about 0.2 ns below the model's for most of the 0.6 us, with the same shape.

The preset places vtune from the oscillator's curves and one probe run, and leaves the oscillator
some MHz off the target. The loop pulls that error in over about a microsecond, so its pull-in runs
on through the compared window and adds to the step response. Fitting the loop's own transient from
a frequency offset at its first cycle to the 16 cycles before the step gave an offset of -5.5 MHz
and explained the pre-step error. An earlier scratch run, on the preset that started the tank with
a 0.1 V kick, drifted by +12 ps a cycle and its oscillator fell by 10 MHz over 0.4 us, because the
start-up kick of the varactor taps relaxes with their megohm dividers.

Fix: the bench fits a constant and that transient (the ramp response of 1 / (1 + T) at the band's
fitted Kvco, Icp and filter) to the cycles before the step, and takes both out of the cycles after
it. It prints the figure measured from the mean level as well (step_error_plain_pct), and the fitted
offset (preset_offset_mhz). On the tt run's data the fit brought the largest difference from the
loop equations' step response from 23.9 % to 13.0 % of the step (scratch analysis of the run
folder, model parameters of the same run). The bench with the fit, run again at tt by `signoff
sim`, gave step_error_pct 14.5 % and step_error_plain_pct 22.3 %, with a fitted offset of 5.5 MHz.

At slow (`signoff sim` of bench agree, schematic netlists, band 0) the preset started the
oscillator 12.2 MHz off and the error moved by -46 ps a cycle before the step. Measured from the mean
level the difference from the model was 92.8 % of the step, and with the fitted start taken out
6.4 % (the bench's functions run again on that run folder's waveforms and parameters, with the model
runs repeated). A preset that starts the loop locked to well under a MHz would make the fit
unnecessary, and the fitted start is a correction of the same size as the step at slow.

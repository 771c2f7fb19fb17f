# CML-to-CMOS converters too slow with the CML levels at VDD

The slim PFD converts each flip-flop output with two low-threshold PMOS (gates on the true and
complement outputs, sources on VDD) into an NMOS mirror, so no current flows while the flip-flop is
clear. With the CML high level at VDD the idle PMOS sat at zero gate drive, the mirror diode fell
into deep subthreshold, and every edge had to charge it back from about 0.45 V. With 20 uA latches
and 25 kOhm loads the clock-to-Q delay was 430 ps, Q to the converter output 580 ps, and the reset
arrived 1.26 ns after the later flip-flop output. Wider converter PMOS and a larger mirror ratio
changed little, because the wider gates loaded the latch outputs in proportion.

Fix: every CML load returns to a node `vsh` that one 1.3 kOhm resistor holds 0.3 V below VDD. The
sum of the CML currents through it is constant, so `vsh` is quiet. The converters now idle at about
1 uA, the latches run at 40 uA with 15 kOhm loads (0.6 V swing), and the converter delay is about
150 ps. The reset follows the later flip-flop output by 350 ps at tt.

Run: scratch transients of refbuf, pfd, cp and bias at tt, pump output held at 0.9 V, divided edge
on the reference edge, node crossings written out for one cycle.

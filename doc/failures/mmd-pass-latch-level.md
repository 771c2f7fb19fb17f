# p latches did not take a high level at slow

The p1 and p0 latches are an NMOS pass device, an inverter and a weak keeper. With a 1 / 0.5 um
inverter and a keeper of L = 1 um, the latch node rose to only 0.65 to 0.86 V at slow (1.71 V,
125 C) while mod2 was high, since the pass device stops at VDD - Vt with body effect. That stayed
below the inverter's trip point, the keeper pulled the node back, and a change of p0 or p1 from 0
to 1 was lost: ratio 21 counted 20 and 23 counted 20. The p2 latch had a 0.5 um NMOS in parallel
to open it in reset, which could not write a 1 either, so the first cycle after release was 4
periods short.

Fix: the NMOS latches have a 0.42 / 2 um inverter (low trip point) and the PMOS latch a 2 / 0.42 um
one (high trip point), the keepers are L = 2 um, and the p2 latch opens in reset through a second
PMOS on rstn. Every ratio then counted right at slow, tt and fast.

Run: scratch transients of the divider at slow, 3 GHz, words 16, 21, 23, 16, 31 in segments, with
the latch nodes written out.

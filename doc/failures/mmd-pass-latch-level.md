# p latches with a single pass device did not take a level

The first p latches of the second revision were one pass device, an inverter and a weak keeper:
an NMOS for p1 and p0 (open while mod2 is high) and a PMOS for p2 (open while mod3 is high).

- With a 1 / 0.5 um inverter and a keeper of L = 1 um, the p1 and p0 latch nodes rose to only 0.65
  to 0.86 V at slow (1.71 V, 125 C), since the NMOS stops at VDD - Vt with body effect. That stayed
  below the inverter's trip point, the keeper pulled the node back, and a change of p0 or p1 from 0
  to 1 was lost: ratio 21 counted 20 and 23 counted 20. The p2 latch had a 0.5 um NMOS in parallel
  to open it in reset, which could not write a 1 either, so the first cycle after release was 4
  periods short.
- Moving the inverters' trip points towards the weak level (0.42 / 2 um and 2 / 0.42 um) with
  L = 2 um keepers passed the three locked corners, but at slow and -40 C, where the threshold is
  higher, a change of p1 and p0 from 0 to 1 was lost again: 31 counted 28 at 2.6 GHz.

Fix: every p latch has a transmission gate, with inverters for the complements of mod2 and mod3,
and the p2 latch a second transmission gate on rst and rstn. The latches then took every word at
slow, tt and fast and at slow and -40 C.

Run: scratch transients of the divider with the latch nodes written out: slow, 3 GHz, words 16, 21,
23, 16, 31, and slow at -40 C, 2.6 GHz, words 21, 29, 16, 31 and 21, 16, 31, 23.

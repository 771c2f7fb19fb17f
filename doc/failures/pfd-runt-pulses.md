# Reset pulse too short for the CML to CMOS path

With two reset buffers the flip-flop outputs reached only 0.2 to 0.3 V before the reset pulled them
back. The five-transistor converters (20 uA, W 2) took about 0.5 ns to swing, so upb never left VDD
and dn reached 0.38 V. No up current flowed near zero phase, and the net charge a cycle no longer
followed the phase.

Two cheaper converters failed on their own. An inverter fed from the follower level had its threshold
within 50 mV of the low level, and a low-threshold PMOS pair with resistor loads had no headroom above
the follower level and swung only 0.1 to 0.8 V.

Fix: converters of 30 uA with W 1 devices into a taper of three inverters, one converter for each
polarity so that up and upb switch together, and three buffers in the reset path. The charge per
cycle is now linear through zero (192 fC/ns near the lock point at tt).

Run: scratch transients of pfd and cp at tt, div offsets of -0.1, 0, 0.1 and 0.3 ns.

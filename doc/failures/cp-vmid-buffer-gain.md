# vmid buffer too weak for a discharged filter

The first vmid buffer was a five-transistor follower with a 100 uA tail (later 200 uA). From a
discharged filter, R1 draws about 100 uA from the pump output until C1 has charged, and the
follower's transconductance of about 1 mS left out 66 mV below vmid after 1 us and 45 mV after 2 us.
That is 10 MHz of oscillator error during the first band-search counts.

Fix: a two-stage buffer. A 20 uA low-threshold pair drives a PMOS output stage that can source about
400 uA, with a 3.2 pF Miller capacitor and a 40 uA pull-down, and the feedback is taken from out
itself after the transmission gate. Both stages are enabled only by preset. out is now within 3 mV
of vmid 0.5 us after a start from 0 V at tt, within 4 mV at slow and within 3 mV at fast, with no
ringing.

Run: scratch transient of the pump with the filter charged from 0 V, preset high for 12 us, pfd held,
pump inputs at the up-on levels, tt, slow and fast headers.

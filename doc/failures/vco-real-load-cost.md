# VCO bench too slow with the mmd running in every tuning point

With the mmd and outbuf as the loads of outp and outn, one tuning point (9.5 ns) took 15 s of
analysis against 0.5 s without them, because the divider's first cell runs at the carrier and its
TSPC cells switch on every few time points. The 176 points of one temperature would have taken
about 45 minutes.

Fix: each temperature runs one transient with the real mmd and outbuf (band 8, vtune 0.9 V), reads
the current into each side through a sense source, and takes its admittance at the carrier. The
tuning points then load each side with that capacitance and conductance (24 fF and 8.7 kOhm at tt,
-40 C). The same point run with the equivalent load gives the figure load_model_error_mhz, the
frequency difference against the real load, which stayed within 0.4 MHz at tt.

Run: `signoff sim` of the vco bench at tt, both temperatures, before and after the change.

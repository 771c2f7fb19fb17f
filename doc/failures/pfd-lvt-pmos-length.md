# Low-threshold PMOS has no model at L 0.15

ngspice stopped with "could not find a valid modelname" on the first converter, a
pfet_01v8_lvt of L 0.15. The kit bins this device from L 0.35 only.

Fix: the converter PMOS are L 0.35.

Run: first scratch transient of the slim pfd at tt.

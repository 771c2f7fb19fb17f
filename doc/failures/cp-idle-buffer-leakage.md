# Idle vmid buffer leaks into the filter when hot

At ff, 125 C and 1.71 V the pump leaked 147 nA into the filter with both pairs off, at 200 uA and
again at 70 uA with narrower switches. An operating point showed the source: with preset low the
vmid buffer's output node floats up to 1.68 V, pulled by the leakage of its low-threshold output
PMOS, and the off PMOS of the transmission gate (W 16, L 0.15) passes 147 nA from there into `out`.
Over a 10 ns period that is 1.5 fC, which moves the lock offset by about 19 ps.

Fix: an NMOS of W 1 with its gate on presetb ties the buffer output to `dum` while preset is low.
`dum` follows `out` within a few millivolts, so the gate sees almost no drain voltage. The leakage is
now 0.021 nA at that crossing and at slow, and preset settles as before.

Run: operating point of the cpmatch deck in the off state with the ff, res and cap low, 125 C,
1.71 V header and the device currents printed; then `benches/cpmatch.py` with that header and at
slow and fast, and the preset transient at tt, slow and fast.

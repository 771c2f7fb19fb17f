# Two-finger NMOS of W 6 at L 0.15 carries a tenth of its current

An NMOS of W 6 um, nf 2, L 0.15 conducted 21 uA at Vgs 1.0 V where the same device with nf 1 conducts
216 uA and W 8, nf 2 conducts 280 uA. It is the kit's bin for W 5 to 7 um at L 0.15 to 0.18 um. The
pump's first replica cascode used it and starved the PMOS mirror (Iup 151 uA against Idn 201 uA).

Fix: every device in pfd and cp is drawn with nf 1 and mult for more fingers, and no NMOS of L up to
0.18 um has a total width of 5 to 7 um. The pump switches are now L 0.25.

Run: scratch DC sweep of the pump core at tt, and a single-device operating point.

# NMOS of W 5 to 7 um at L 0.15 stops the fast corner

The predriver NMOS first had W 6 and then W 7 um (two fingers). At the fast corner ngspice stopped
during BSIM4 parameter checking: "u0 at current temperature is not positive" and "Pclm is not
positive" for nshort_model.16, the bin for W 5 to 7 um and L 0.15 to 0.18 um, at -40 C. The bin is
chosen from the total width, so fingers do not avoid it.

Fix: two devices of W 3 um (mult 2). No NMOS in the mmd or outbuf sits in that bin.

Run: outbuf bench at fast.

# Cross-coupling at the first stage held the output

An early outbuf tied the two first-stage inverter outputs with cross-coupled inverters of W 0.84
and 0.42 um. The first stage drives those nodes through an AC-coupled input of about 0.3 V, so the
pair latched and released late. At 2.58 GHz at tt the output skipped periods (periods of 290 to
1280 ps) while 2.46 GHz still divided cleanly.

Fix: the cross-coupling moved to the second stage, whose outputs swing rail to rail, at a quarter of
that stage's width.

Run: outbuf bench at tt.

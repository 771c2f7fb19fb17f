# pfd: delay from div to dnc followed the input edge

## Cause

Each clock pair had the input itself on one gate and its copy through one inverter (W 2/1) on the
other, and it switches where the two cross. That inverter's delay grows with the input's edge time,
and in the layout refb and divb carried 15 fF of wiring. With the extracted PFD the delay from div's
mid-supply crossing to dnc grew by 83, 111 and 48 ps at tt, slow and fast between 80 and 500 ps
edges, and the same on ref to upc. refbuf drives clk_ref with sharp edges and the divider's output
(or kit inverters) drives clk_div with slower ones, so dn came later than up. The lock window reads
upc and dnc, so its early side widened and its late side narrowed by the difference (lock window
note).

## Fix

A second inverter per input (W 4/2) makes refi and divi, and the clock pairs take refb and refi
(divb and divi), both internal edges. Two equal inverters alone did not help (+77 ps at tt against
+79 ps), because the first inverter's whole delay then comes before the crossing. The first
inverter's NMOS went from W 1 to W 6, so it trips early on a rising input and falls fast. The
extracted growth is now -2, +13 and -17 ps, and ref to upc matches div to dnc within 2 ps. The cell
grew to 16453 um2 and the PFD's power by about 20 uW. At tt the pfdcp bench gives a lock offset of
+204.7 ps against +219.9 ps.

refb and refi cross at about 0.1 to 0.3 V, not at mid-swing. A slower first inverter that crossed at
0.34 to 0.46 V brought the growth back to +46 ps at tt.

## Run

Scratch decks in /tmp/pfd21 (50 ohm sources with 80, 250 and 500 ps edges into the extracted PFD,
the bias block, hold released at 60 ns), `signoff run signoff/pfdcp.toml -j 2 -v` and
`signoff sim signoff/sikspreadclock.toml pfdcp --corner tt`.

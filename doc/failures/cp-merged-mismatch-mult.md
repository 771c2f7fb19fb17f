# Merged fingers drew one finger's mismatch

The first merged extraction wrote the pump's parallel fingers as one transistor with m alone. The
nominal runs matched Magic's netlist exactly, but the mismatch samples did not: cp_mismatch on
sample 1 read 6.32 % (Iup 78.0 against Idn 73.4 uA), and 18 of the 30 samples exceeded 2 %, where
Magic's netlist had given 0.35 to 1.39 %.

The kit scales each transistor's mismatch by 1/sqrt(w * mult), with mult a parameter of its
subcircuit. m multiplies the current but leaves mult at 1, so a source of eight fingers drew the
threshold spread of a single finger, sqrt(8) times too wide.

Fix: tools/merge_extracted.py writes mult and m together, as the schematics do, which gives the
merged device the spread of eight independent fingers averaged. The same sample's sweep on the
corrected netlist reads 1.74 % (Iup 75.2 against Idn 74.2 uA at vmid). It draws one value for the
merged device in place of eight, so single samples differ from the per-finger netlist's while the
spread is the same.

Run: `make ci` on a clean clone of commit 52a79cf (cpmatch bench, 30 samples at tt), and a scratch
rerun of sample 1's decks with the corrected pump netlist.

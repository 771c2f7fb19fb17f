# Pump layout: a second build shorted VDD to VSS

A DRC-clean layout that had matched the schematic failed LVS on the next `make layout`, with VDD,
VSS and every input on one net (the substrate's). The script began with `load cp` and ended with
`save cp`. On the second run `load cp` read the cp.mag that the first run had left in build/layout,
and the new layout was painted over the old one, whose rows sat 8.1 um further right before the
left column channel lost nine columns.

Fix: the script creates the cell in memory (`cellname create cp`) before loading it and saves no
.mag, so every build starts from an empty cell whatever the folder holds. A build with a stale
cp.mag in build/layout now matches.

Run: `make layout` then `signoff extract signoff/pfdcp.toml cp`, twice in the same build folder.

# Flat extraction of a drawn block with capacitance only (CELL names the block)

crashbackups stop
drc off
set cell $env(CELL)
gds read $cell.gds
load $cell

# one flat cell, so that couplings across the generators' subcells are extracted like any other
flatten flat_$cell
load flat_$cell
select top cell
expand

extract do local
extract no resistance
extract do aliases
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o $cell.magic.spice
quit -noprompt

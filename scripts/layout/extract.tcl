# magic -dnull -noconsole -rcfile RC scripts/layout/extract.tcl, in the folder
# that holds $env(CELL).gds; writes $env(CELL).spice there, every finger a device

set cell $env(CELL)
gds read $cell.gds

# Extracted from the generators' subcells, the isolated p-well becomes a
# substrate node of each device cell, so the cell is flattened first
load $cell
flatten flat
cellname delete $cell
cellname rename flat $cell
load $cell
select top cell
port makeall

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $cell.spice
quit -noprompt

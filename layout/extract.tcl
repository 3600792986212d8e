# flat extraction of one drawn cell, capacitance only; the cell comes from the environment
crashbackups stop
drc off
set cell $::env(CELL)
gds read $cell.gds
load $cell
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $cell.magic.spice
quit -noprompt

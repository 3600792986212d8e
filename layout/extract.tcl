# flat extraction of one drawn cell, capacitance only; the cell comes from the environment
crashbackups stop
drc off
set cell $::env(CELL)
gds read $cell.gds
load $cell

# Magic's hierarchical extraction misses part of the coupling between placed cells and the
# wiring above them (300 of 7,350 fF in integrator1_core), so an assembly is flattened first
if {[info exists ::env(FLATTEN)]} {
    flatten ${cell}_flat
    load ${cell}_flat
}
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

# usage: magic -dnull -noconsole -rcfile KIT_MAGICRC scripts/extract.tcl GDS CELL OUTDIR
set gds [file normalize [lindex $argv end-2]]
set cell [lindex $argv end-1]
set out [file normalize [lindex $argv end]]

gds readonly true
gds flatten true
gds read $gds
load $cell

# flat, because a hierarchical run missed part of the coupling between the top cell and the PCell subcells
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
select top cell
port makeall

# .ext files land beside the netlist, never in the source tree
cd $out
extract no all
extract do capacitance
extract do coupling
extract do local
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o $out/$cell.spice
quit -noprompt

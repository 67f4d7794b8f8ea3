# usage: magic -dnull -noconsole -rcfile KIT_MAGICRC scripts/extract.tcl GDS CELL OUTDIR
set gds [file normalize [lindex $argv end-2]]
set cell [lindex $argv end-1]
set out [file normalize [lindex $argv end]]

gds readonly true
gds flatten true
gds read $gds
load $cell

# flat, as the sign-off extraction reads the cell
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
select top cell
port makeall

# .ext files land beside the netlist, never in the source tree
cd $out
# never "extract no all": it also clears the distributed fringe (halo) flag, which no single
# "extract do" option sets again, and without it coupling came out 17 to 1800 times too large
extract do all
extract no resistance
extract do local
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o $out/$cell.spice
quit -noprompt

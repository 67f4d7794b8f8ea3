# usage: magic -dnull -noconsole -rcfile KIT_MAGICRC scripts/lef.tcl GDS CELL OUTDIR
set gds [lindex $argv end-2]
set cell [lindex $argv end-1]
set out [lindex $argv end]

gds readonly true
gds flatten true
gds read $gds
load $cell
select top cell

# every label on a pin layer becomes a port, in label order
port makeall
lef write $out/$cell.lef -hide
quit -noprompt

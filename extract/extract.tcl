# Magic: flat extraction of one kit cell into the current folder

set cell $env(NUDGE_CELL)
set flat ${cell}_flat

# kit layout
gds readonly true
if {[catch {gds read $env(NUDGE_GDS)} message]} {
    puts stderr "extract.tcl: gds read failed: $message"
    exit 2
}
if {[cellname list exists $cell] == 0} {
    puts stderr "extract.tcl: cell $cell is not in $env(NUDGE_GDS)"
    exit 2
}

# flat copy
load $cell
flatten $flat
load $flat

# extraction
extract do coupling
extract all

# C-only netlist
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice extresist off
ext2spice cthresh 0
ext2spice -o cap.spice

# LVS netlist
# ext2spice lvs sets cthresh back to infinite, so it comes after the C-only netlist.
ext2spice lvs
ext2spice -o lvs.spice

quit -noprompt

# Capacitance extraction of a drawn cell
set cell $::env(CELL)
set folder [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
cd $folder

# Read the GDS, whose labels name the nets
gds read $cell.gds
load $cell
select top cell

# Extract capacitance only, with parallel fingers merged into one device each
# Magic writes one device a finger. Merged, the netlist simulates as fast as the schematic, and the
# multiplier still carries each finger's model bin.
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $cell.extracted.spice
quit -noprompt

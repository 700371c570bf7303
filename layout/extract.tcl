# Drawn block extraction for simulation

crashbackups stop
drc off
# take the block's name from CELL, the OTA core by default
set cell [expr {[info exists env(CELL)] ? $env(CELL) : "ota"}]
file mkdir build/pex
gds read build/gds/$cell.gds
load $cell
select top cell
expand

# Flatten first, so that diffusion shared between generated cells is counted
# once; merge_fingers.py gives the flat cell its name again
flatten ${cell}_flat
load ${cell}_flat
select top cell

# Write the .ext files beside the netlist, not in the project root
cd build/pex

# Extract capacitance only, flat, with every port and label kept
extract do local
extract no resistance
extract do aliases
extract all

# Write every finger as a device of its own; merge_fingers.py joins them
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o $cell.fingers.spice
quit -noprompt

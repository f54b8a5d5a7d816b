# MSB core extraction

crashbackups stop
drc off
gds read build/gds/msb_core.gds
if {[cellname list exists msb_core] == 0} {
    error "build/gds/msb_core.gds holds no msb_core"
}

# Flatten into a cell of the block's own name, so the subcircuit keeps it
cellname rename msb_core msb_core_drawn
load msb_core_drawn
select top cell
expand
flatten msb_core
load msb_core
select top cell
port makeall

# Extract capacitance only, in the build folder
file mkdir build/layout
cd build/layout
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o msb_core.magic.spice
puts "msb_core: extracted build/layout/msb_core.magic.spice"
quit -noprompt

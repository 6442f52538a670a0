crashbackups stop
drc off

# FLAT COPY OF THE CORE
# Extract one flat cell, as the sign-off pex does. Extracted by hierarchy, a diffusion shared
# by two generator cells puts its whole area on one finger and none on the other.
gds read build/layout/core.gds
load core
flatten core_flat
load core_flat
cellname delete core
cellname rename core_flat core
load core

# port order of the schematic, which every bench instances
readspice spice/core.spice

# CAPACITANCE ONLY, PARALLEL DEVICES MERGED
file mkdir build/extract
cd build/extract
select top cell
expand
extract do local
extract no resistance
extract do aliases
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
extract all
ext2spice -o core.spice
quit -noprompt

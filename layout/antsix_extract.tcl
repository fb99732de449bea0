# Capacitance-only extraction of one drawn cell, flattened, for the netlist writer
# Run by make with ANTSIX_CELL naming the cell, from the project's root.

crashbackups stop
drc off

if {![info exists env(ANTSIX_CELL)] || $env(ANTSIX_CELL) eq ""} {
    puts stderr "antsix extract: ANTSIX_CELL is not set"
    quit -noprompt
}
set top $env(ANTSIX_CELL)
set gds [file normalize build/layout/$top.gds]
set out_dir build/layout/extract
file mkdir $out_dir
cd $out_dir

# Flattened first, so that couplings between a generator's device and the wiring over it
# are found as they are in the whole drawing.
gds read $gds
if {[cellname list exists $top] eq 0} {
    puts stderr "antsix extract: $gds holds no cell $top"
    quit -noprompt
}
load $top
select top cell
flatten ${top}_flat
load ${top}_flat
select top cell

extract do local
extract no resistance
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $top.spice
quit -noprompt

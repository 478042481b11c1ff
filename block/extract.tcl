#==============================================================================
# extract.tcl : flat capacitance extraction of a routed block
#==============================================================================
# magic -dnull -noconsole -rcfile ... extract.tcl, with GDS, TOP, LABELS and
# OUT in the environment. LABELS holds the top cell's name, then one line a
# net: node name, Magic layer, the pin box in microns, the net's use and its
# name in the netlist.

set gds    $env(GDS)
set top    $env(TOP)
set labels $env(LABELS)
set out    $env(OUT)

gds read $gds
load $top

#------------------------------------------------------------------------------
# Flat cell with the netlist's names
#------------------------------------------------------------------------------

# The cells' own labels (A, X, VPWR) would name a hundred nets alike, so every
# label is dropped and each net is labelled again at one of its instance pins.
flatten -nolabels ${top}_flat
load ${top}_flat
select top cell
select area labels
delete

set file [open $labels]
gets $file
set count 0
while {[gets $file line] >= 0} {
    lassign $line name layer x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    incr count
}
close $file
puts "LABELS $count"

#------------------------------------------------------------------------------
# Extraction
#------------------------------------------------------------------------------

cd [file dirname $out]
extract do capacitance
extract do coupling
extract no resistance
extract no adjust
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top off
ext2spice cthresh 0
ext2spice -o $out
quit -noprompt

#==============================================================================
# lef.tcl : LEF abstract of one row cell from its GDS
#==============================================================================
# magic -dnull -noconsole -rcfile ... lef.tcl, with GDS, CELL, PORTS, OUTPUTS
# and OUT in the environment; PORTS is the schematic's port order and OUTPUTS
# the pins that its PININFO line marks O.

set gds   $env(GDS)
set cell  $env(CELL)
set ports $env(PORTS)
set outputs $env(OUTPUTS)
set out   $env(OUT)

if {[llength $outputs] == 0} {
    puts stderr "lef.tcl: $cell has no output pin in its PININFO line"
    quit -noprompt
}

gds read $gds
load $cell
select top cell

#------------------------------------------------------------------------------
# Ports in schematic order
#------------------------------------------------------------------------------

set index 1
foreach name $ports {
    port $name index $index
    switch -- $name {
        VPWR    { port $name use power;  port $name class inout }
        VPB     { port $name use power;  port $name class inout }
        VGND    { port $name use ground; port $name class inout }
        VNB     { port $name use ground; port $name class inout }
        default {
            port $name use signal
            if {[lsearch -exact $outputs $name] >= 0} {
                port $name class output
            } else {
                port $name class input
            }
        }
    }
    incr index
}

#------------------------------------------------------------------------------
# Abstract
#------------------------------------------------------------------------------

property LEFclass CORE
property LEFsite unithd
property LEFsymmetry "X Y"
lef write $out
quit -noprompt

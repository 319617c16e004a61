# ----------------------------------------------------------------------------
# extract.tcl    integ1 capacitance extraction with merged fingers
# ----------------------------------------------------------------------------
#
# Run in build/layout/extract after integ1.tcl. Writes integ1.spice, the
# netlist that the benches simulate.

# Each finger of a generated device extracts as a device of its own, and
# the transient cost grows with the device count, so parallel fingers are
# merged into one device with a multiplier.
# The GDS is read, because it is the layout that LVS judges. The cell is
# flattened first, because a hierarchical extraction gave the whole
# diffusion of a net that crosses cells to one device terminal.
gds read ../integ1.gds
load integ1
flatten integ1_flat
load integ1_flat
select top cell

extract all
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -o integ1_flat.spice

# ports in the schematic's order
proc subckt_ports {path name} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set pattern [format {(?:^|\n)(\.subckt %s ([^\n]*(?:\n\+[^\n]*)*))} $name]
    if {![regexp $pattern $text -> line ports]} {
        error "$path: no subcircuit $name"
    }
    return [list $text $line [string map {"\n+" " "} $ports]]
}

set order [lindex [subckt_ports ../../../spice/integ1.spice integ1] 2]
lassign [subckt_ports integ1_flat.spice integ1_flat] text line ports
if {[lsort $ports] ne [lsort $order]} {
    error "integ1 ports differ: layout {[lsort $ports]}, schematic {[lsort $order]}"
}
set text [string map [list $line ".subckt integ1 [join $order]"] $text]

# Coupling capacitors in one fixed order, because ext2spice's order changes
# from run to run (scripts/caporder.tcl)
source ../../../scripts/caporder.tcl
set text [caporder::text $text]
set chan [open integ1.spice w]
puts -nonewline $chan $text
close $chan
puts "integ1.spice: [regexp -all -line {^X} $text] devices, [regexp -all -line {^C} $text] capacitors"
quit -noprompt

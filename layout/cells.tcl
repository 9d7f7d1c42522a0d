# DEVICE CELLS
# One line of build/gds/cells.txt a device: NAME GENERATOR PARAMETER VALUE ...
set listing [open build/gds/cells.txt]
set names {}
while {[gets $listing line] >= 0} {
    if {[string trim $line] eq ""} continue
    set name [lindex $line 0]
    load $name
    box 0 0 0 0
    magic::gencell sky130::[lindex $line 1] device {*}[lrange $line 2 end]
    lappend names $name
}
close $listing

# LIBRARY
# Spread apart, because overlapping devices would give the writer false errors.
load cells
set y 0
foreach name $names {
    box 0 ${y}um 0 ${y}um
    getcell $name
    set y [expr {$y + 100}]
}
gds write build/gds/cells.gds
puts "cells: [feedback count] problems"
quit -noprompt

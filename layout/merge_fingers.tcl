# tclsh layout/merge_fingers.tcl EXTRACTED OUT CELL
# Writes the extracted netlist of CELL with its parallel fingers merged (tcl/fingers.tcl says
# how), for the long transistor benches. The netlist read is the one that `signoff extract`
# writes from the drawn layout; the one written is a build product, never committed.

source [file join [file dirname [file normalize [info script]]] .. tcl fingers.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh layout/merge_fingers.tcl EXTRACTED OUT CELL"
    exit 2
}
lassign $argv source_path out_path cell

set channel [open $source_path]
set text [read $channel]
close $channel

set merged [fingers::merge $text $cell]
set channel [open $out_path.part w]
puts $channel "* $cell with its parallel fingers merged, written by layout/merge_fingers.tcl from $source_path"
puts -nonewline $channel [dict get $merged text]
close $channel
file rename -force $out_path.part $out_path
puts "$cell: [dict get $merged fingers] transistors read, [dict get $merged dummies]\
shorted dummies dropped, [dict get $merged devices] devices written to $out_path"

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl fingers.tcl]

# a short netlist in Magic's form: lines are put together here, with the device's words
proc fet {name d g s b ad pd as ps {w 2} {l 0.15} {model sky130_fd_pr__nfet_01v8}} {
    return "$name $d $g $s $b $model ad=$ad pd=$pd as=$as ps=$ps w=$w l=$l"
}
proc cell {args} {
    return [join [list "* test" ".subckt top a b c vss" {*}$args ".ends"] \n]
}
proc devices {merged} {
    set lines {}
    foreach line [split [dict get $merged text] \n] {
        if {[string match X* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# NUMBERS

test fingers-1.1 {scale suffixes as Magic writes them} -body {
    list [fingers::number 3.2683k] [fingers::number 2.5] [fingers::number 1e-3] [fingers::number 4u]
} -result {3268.3 2.5 0.001 4e-6}

test fingers-1.2 {a garbled number fails} -body {
    fingers::number 3.2x
} -returnCodes error -result {unreadable number '3.2x'}

# MERGING

test fingers-2.1 {two fingers in either orientation: one device, each node's total kept} -body {
    # node a: 2 + 1 = 3 um2 and 10 + 6 = 16 um; node b: 0 + 5 = 5 um2 and 0 + 12 = 12 um
    set merged [fingers::merge [cell [fet X1 a c b vss 2 10 0 0] [fet X2 b c a vss 5 12 1 6]] top]
    list [devices $merged] [dict get $merged fingers] [dict get $merged devices]
} -result {{{X1 a c b vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=8 as=2.5 ps=6 w=2 l=0.15 m=2 mult=2}} 2 1}

test fingers-2.2 {the same two fingers in the other order give the same totals} -body {
    set merged [fingers::merge [cell [fet X2 b c a vss 5 12 1 6] [fet X1 a c b vss 2 10 0 0]] top]
    devices $merged
} -result {{X2 b c a vss sky130_fd_pr__nfet_01v8 ad=2.5 pd=6 as=1.5 ps=8 w=2 l=0.15 m=2 mult=2}}

test fingers-2.3 {fingers on other gates, widths, lengths, bulks or models stay apart} -body {
    set merged [fingers::merge [cell \
        [fet X1 a c b vss 1 1 1 1] \
        [fet X2 a b b vss 1 1 1 1] \
        [fet X3 a c b vss 1 1 1 1 4] \
        [fet X4 a c b vss 1 1 1 1 2 0.5] \
        [fet X5 a c b a 1 1 1 1] \
        [fet X6 a c b vss 1 1 1 1 2 0.15 sky130_fd_pr__pfet_01v8] \
        [fet X7 b c a vss 1 1 1 1]] top]
    list [dict get $merged devices] [lindex [devices $merged] 0]
} -result {6 {X1 a c b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15 m=2 mult=2}}

test fingers-2.4 {a shorted dummy is dropped, a device with one terminal apart is kept} -body {
    set merged [fingers::merge [cell [fet X1 vss vss vss vss 3268.3 22848 0 0] \
        [fet X2 a a a vss 2 4 2 4]] top]
    list [devices $merged] [dict get $merged dummies]
} -result {{{X2 a a a vss sky130_fd_pr__nfet_01v8 ad=2 pd=4 as=2 ps=4 w=2 l=0.15 m=1 mult=1}} 1}

test fingers-2.5 {other lines and other subcircuits stay as they are, in their places} -body {
    set text [join [list ".subckt other a b" [fet X9 a b a b 1 1 1 1] ".ends" \
        [cell "C1 a b 1e-15" [fet X1 a c b vss 1 1 1 1] "X3 a b vss sky130_fd_pr__res_high_po_0p35 l=3.5" \
        [fet X2 a c b vss 1 1 1 1]]] \n]
    split [dict get [fingers::merge $text top] text] \n
} -result {{.subckt other a b} {X9 a b a b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15} .ends {* test} {.subckt top a b c vss} {C1 a b 1e-15} {X1 a c b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15 m=2 mult=2} {X3 a b vss sky130_fd_pr__res_high_po_0p35 l=3.5} .ends}

test fingers-2.6 {a continuation line is read as part of its device} -body {
    devices [fingers::merge [cell "X1 a c b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1\n+ as=3 ps=3 w=2 l=0.15"] top]
} -result {{X1 a c b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=3 ps=3 w=2 l=0.15 m=1 mult=1}}

# INPUTS THAT MUST FAIL

test fingers-3.1 {a finger without its drain area fails} -body {
    fingers::merge [cell "X1 a c b vss sky130_fd_pr__nfet_01v8 pd=1 as=1 ps=1 w=2 l=0.15"] top
} -returnCodes error -result {X1 has no ad}

test fingers-3.2 {a parameter that a drawn finger does not have fails} -body {
    fingers::merge [cell "[fet X1 a c b vss 1 1 1 1] nf=2"] top
} -returnCodes error -result {parameter nf of X1 is not one that a drawn finger has}

test fingers-3.3 {a garbled parameter fails} -body {
    fingers::merge [cell "[fet X1 a c b vss 1 1 1 1] m2"] top
} -returnCodes error -result {unreadable parameter 'm2' of X1}

test fingers-3.4 {a netlist without the cell fails} -body {
    fingers::merge [cell [fet X1 a c b vss 1 1 1 1]] other
} -returnCodes error -result {no subcircuit other in the netlist}

test fingers-3.5 {a cell cut before its .ends fails} -body {
    fingers::merge ".subckt top a b\n[fet X1 a c b vss 1 1 1 1]" top
} -returnCodes error -result {subcircuit top has no .ends}

cleanupTests

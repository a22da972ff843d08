package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl rcreturn.tcl]
set cases [file join $here cases]

# A terminal t1 on vss joins n1 through 100 ohm and n2 through 300 ohm; a second terminal t2
# joins n2 alone; the two terminals also join each other through 10 ohm of diffusion.
set netlist [join {
    "* test"
    ".subckt cell out vss"
    "X1 out g vss__l1xt1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    "X2 out g vss__l1xt2 vss__l1xt2 sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    "Rw1 vss__l1xt1 vss__l1xn1 100"
    "Rw2 vss__l1xn2 vss__l1xt1 0.3k"
    "Rw3 vss__l1xt2 vss__l1xn2 50"
    "Rw4 vss__l1xn1 vss 1"
    "Rw5 vss__l1xt1 vss__l1xt2 10"
    ".ends"
} \n]

proc point {n1 n2} {
    return [dict create v(x.vss__l1xn1) $n1 v(x.vss__l1xn2) $n2]
}

# NETLISTS

test rcreturn-0.1 {a cell is swapped for an include, the rest kept in place} -body {
    rcreturn::swap_cell "* top\n.subckt a x\nr1 x 0 1\n.ends\n.subckt core y\nr2 y 0 2\n.ends\n.subckt b z\n.ends" core /tmp/rc.spice
} -result "* top\n.subckt a x\nr1 x 0 1\n.ends\n.subckt b z\n.ends\n.include /tmp/rc.spice\n"

test rcreturn-0.2 {a netlist without the cell fails} -body {
    rcreturn::swap_cell "* top\n.subckt core_two y\n.ends" core /tmp/rc.spice
} -returnCodes error -result {the netlist holds no core}

# OPERATING POINT FILES

test rcreturn-1.1 {an operating point reads back by name} -body {
    set op [rcreturn::read_op [file join $cases rc_op.txt]]
    list [dict get $op v(x.vss__l1xn1)] [dict get $op i(vsup)] [dict get $op v(x.out)] [dict size $op]
} -result {2.000000000000000e-03 -1.000000000000000e-02 1.500000000000000e+00 5}

test rcreturn-1.2 {a garbled value fails} -body {
    rcreturn::read_op [file join $cases rc_op_garbled.txt]
} -returnCodes error -match glob -result {*value line 16 is garbled}

test rcreturn-1.3 {a missing file fails} -body {
    rcreturn::read_op [file join $cases no_such.txt]
} -returnCodes error -match glob -result {*is missing or unreadable}

test rcreturn-1.4 {a sweep is no operating point} -body {
    rcreturn::read_op [file join $cases rc_sweep.txt]
} -returnCodes error -match glob -result {*holds 2 points, not one operating point}

test rcreturn-1.6 {a sweep reads back point by point, in order} -body {
    set points [rcreturn::read_raw [file join $cases rc_sweep.txt]]
    list [llength $points] [dict get [lindex $points 0] i(vsup)] [dict get [lindex $points 1] i(vsup)] \
        [dict get [lindex $points 1] v(x.vss__l1xn1)]
} -result {2 -4.000000000000000e-04 -6.000000000000000e-03 8.000000000000000e-04}

test rcreturn-1.7 {a sweep cut short fails} -body {
    rcreturn::read_raw [file join $cases rc_sweep_short.txt]
} -returnCodes error -match glob -result {*value line 15 is garbled}

test rcreturn-1.5 {the supply delivers the negative of its branch current} -body {
    rcreturn::supply_current [rcreturn::read_op [file join $cases rc_op.txt]] vsup
} -result 0.01

# TERMINALS

test rcreturn-2.1 {terminals on the net and what joins them, scale suffixes read} -body {
    rcreturn::terminals $netlist vss
} -result {vss__l1xt1 {{vss__l1xn1 100.0} {vss__l1xn2 300.0} {vss__l1xt2 10.0}} vss__l1xt2 {{vss__l1xn2 50.0} {vss__l1xt1 10.0}}}

test rcreturn-2.2 {a net with no terminal fails} -body {
    rcreturn::terminals $netlist vdd
} -returnCodes error -result {no transistor terminal on net vdd}

test rcreturn-2.3 {a garbled resistance fails} -body {
    rcreturn::terminals [string map {" 0.3k" " 0.3x"} $netlist] vss
} -returnCodes error -result {unreadable number '0.3x'}

test rcreturn-2.5 {a poly resistor's body on the net is no transistor terminal} -body {
    set with_resistor [string map [list "Rw1 " "X3 a b vss__l1xt3 sky130_fd_pr__res_high_po_0p69 l=0.6\nRw1 "] $netlist]
    rcreturn::terminals $with_resistor vss
} -result {vss__l1xt1 {{vss__l1xn1 100.0} {vss__l1xn2 300.0} {vss__l1xt2 10.0}} vss__l1xt2 {{vss__l1xn2 50.0} {vss__l1xt1 10.0}}}

test rcreturn-2.6 {a device line without a kit model fails} -body {
    rcreturn::terminals [string map {sky130_fd_pr__nfet_01v8 nmos} $netlist] vss
} -returnCodes error -match glob -result {device line names no kit model after its nodes: X1 out g*}

test rcreturn-2.7 {a transistor line with three terminals fails} -body {
    rcreturn::terminals [string map {"X1 out g vss__l1xt1 vss " "X1 out g vss__l1xt1 "} $netlist] vss
} -returnCodes error -match glob -result {transistor line has 3 terminals, not four: X1*}

# PRUNING

test rcreturn-2.4 {resistors above the threshold are dropped, suffixes read, the rest kept} -body {
    lassign [rcreturn::prune $netlist 200] text dropped
    list $dropped [regexp -all -line {^R} $text] [string match "*Rw2 *" $text] [string match "*Rw1 *" $text]
} -result {1 4 0 1}

test rcreturn-2.8 {a node whose every resistor is above the threshold keeps its lowest} -body {
    set isolated [string map [list ".ends" "Rw6 vss__l1xt3 vss__l1xn1 20k\nRw7 vss__l1xn2 vss__l1xt3 50k\n.ends"] $netlist]
    lassign [rcreturn::prune $isolated 200] text dropped
    list $dropped [string match "*Rw6 *" $text] [string match "*Rw7 *" $text] [string match "*Rw2 *" $text]
} -result {2 1 0 0}

test rcreturn-2.9 {the lowest is kept in either order of the lines} -body {
    set isolated [string map [list ".ends" "Rw7 vss__l1xn2 vss__l1xt3 50k\nRw6 vss__l1xt3 vss__l1xn1 20k\n.ends"] $netlist]
    lassign [rcreturn::prune $isolated 200] text dropped
    list $dropped [string match "*Rw6 *" $text] [string match "*Rw7 *" $text]
} -result {2 1 0}

# WIRING RISE

test rcreturn-3.1 {the wiring at a terminal is the conductance-weighted mean of its joins to wiring} -body {
    # t1: (2/100 + 6/300) / (1/100 + 1/300) = 3 mV; t2: 6 mV, the worst
    set terminals [dict create vss__l1xt1 [dict get [rcreturn::terminals $netlist vss] vss__l1xt1]]
    lassign [rcreturn::wiring_rise [point 0.002 0.006] x $terminals {vss 0.0} vss] rise node
    list [format %.6f $rise] $node
} -result {0.003000 vss__l1xt1}

test rcreturn-3.2 {the weights are not swapped} -body {
    # (6/100 + 2/300) / (1/100 + 1/300) = 5 mV
    set terminals [dict create vss__l1xt1 [dict get [rcreturn::terminals $netlist vss] vss__l1xt1]]
    format %.6f [lindex [rcreturn::wiring_rise [point 0.006 0.002] x $terminals {vss 0.0} vss] 0]
} -result 0.005000

test rcreturn-3.3 {the worst terminal is found in either order} -body {
    set terminals [rcreturn::terminals $netlist vss]
    set first [rcreturn::wiring_rise [point 0.002 0.006] x $terminals {vss 0.0} vss]
    set second [rcreturn::wiring_rise [point 0.009 0.001] x $terminals {vss 0.0} vss]
    list [format %.6f [lindex $first 0]] [lindex $first 1] [format %.6f [lindex $second 0]] [lindex $second 1]
} -result {0.006000 vss__l1xt2 0.007000 vss__l1xt1}

test rcreturn-3.4 {the rise is taken above the pin} -body {
    set terminals [rcreturn::terminals $netlist vss]
    format %.6f [lindex [rcreturn::wiring_rise [point 0.002 0.006] x $terminals {vss 0.001} vss] 0]
} -result 0.005000

test rcreturn-3.5 {a node missing from the operating point fails} -body {
    rcreturn::wiring_rise [dict create v(x.vss__l1xn1) 0.0] x [rcreturn::terminals $netlist vss] {vss 0.0} vss
} -returnCodes error -result {no node x.vss__l1xn2 in the operating point}

test rcreturn-3.6 {the highest node of a net, in either order} -body {
    set op [rcreturn::read_op [file join $cases rc_op.txt]]
    set first [rcreturn::rise $op x.vss 0]
    set second [rcreturn::rise [point 0.007 0.004] x.vss 0]
    list [format %.4f [lindex $first 0]] [lindex $first 1] [format %.4f [lindex $second 0]] [lindex $second 1]
} -result {0.0090 x.vss__l1xt1 0.0070 x.vss__l1xn1}

test rcreturn-3.7 {a terminal joined only to other terminals is passed over, and alone it fails} -body {
    set terminals [dict create vss__l1xt3 {{vss__l1xt1 20.0}}]
    rcreturn::wiring_rise [point 0.002 0.006] x $terminals {vss 0.0} vss
} -returnCodes error -result {no terminal joins the wiring}

# CURRENTS

test rcreturn-4.1 {coupling: both together against the sum of each alone} -body {
    # steps 2 and 3 alone, 4.5 together: 1 - 4.5/5
    format %.4f [rcreturn::coupling 1.0 3.0 4.0 5.5]
} -result 0.1000

test rcreturn-4.2 {more together than alone is a negative coupling} -body {
    format %.4f [rcreturn::coupling 1.0 3.0 4.0 6.5]
} -result -0.1000

test rcreturn-4.3 {loss of one netlist's step against the other's, not the other way} -body {
    list [format %.4f [rcreturn::loss 4.5 5.0]] [format %.4f [rcreturn::loss 5.0 4.5]]
} -result {0.1000 -0.1111}

test rcreturn-4.4 {a DAC that draws nothing at code 15 fails} -body {
    rcreturn::coupling 1.0 1.0 4.0 5.5
} -returnCodes error -result {a DAC at code 15 draws no more than at zero code}

# DC NETLIST

# X1 is a real device on vss__l1xt1; X9 is a shorted dummy whose terminal vss__l1xt9 sits
# between t1 (10 ohm) and the wiring node n1 (20 ohm); t1 also joins n1 through 60 ohm.
set dummy_netlist [join {
    "* test"
    ".subckt cell out vss"
    "X1 out g vss__l1xt1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    "X9 vss__l1xt9 vss vss__l1xt9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    "Rw1 vss__l1xt1 vss__l1xt9 10"
    "Rw2 vss__l1xt9 vss__l1xn1 20"
    "Rw3 vss__l1xt1 vss__l1xn1 60"
    "Rw4 vss__l1xn1 vss 1"
    "Cw1 vss__l1xt9 out 1f"
    ".ends"
} \n]

test rcreturn-5.1 {a shorted dummy goes and its terminal is eliminated exactly} -body {
    # 10 + 20 ohm in series, in parallel with 60 ohm: 20 ohm from t1 to n1
    lassign [rcreturn::for_dc $dummy_netlist vss] text eliminated
    set lines [split $text \n]
    list $eliminated [llength [lsearch -all $lines X*]] [llength [lsearch -all $lines C*]] \
        [lsearch -inline -regexp $lines {vss__l1xn1 vss__l1xt1|vss__l1xt1 vss__l1xn1}] \
        [lsearch -inline -regexp $lines {vss__l1xn1 vss |vss vss__l1xn1}] [lindex $lines end]
} -result {1 1 0 {Rdc1 vss__l1xn1 vss__l1xt1 20} {Rdc2 vss vss__l1xn1 1} .ends}

test rcreturn-5.2 {a terminal that a real device uses stays} -body {
    lassign [rcreturn::for_dc [string map {"X1 out g vss__l1xt1" "X1 out g vss__l1xt9"} $dummy_netlist] vss] text eliminated
    list $eliminated [regexp -all -line {^R} $text]
} -result {0 4}

test rcreturn-5.4 {a poly resistor with every node on the net is no dummy, and the terminal it shares stays} -body {
    set with_resistor [string map [list ".ends" "X3 vss__l1xt9 vss__l1xn1 vss sky130_fd_pr__res_high_po_0p69 l=0.6\n.ends"] $dummy_netlist]
    lassign [rcreturn::for_dc $with_resistor vss] text eliminated
    list $eliminated [llength [lsearch -all [split $text \n] X*]]
} -result {0 2}

test rcreturn-5.3 {a netlist with no .ends fails} -body {
    rcreturn::for_dc [string map {.ends ""} $dummy_netlist] vss
} -returnCodes error -result {the netlist has no .ends}

# BENCH SET-UP

test rcreturn-6.1 {a bench run outside signoff fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
} -body {
    rcreturn::bench_paths
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set; run this as a signoff command bench}

test rcreturn-6.2 {a missing resistive netlist fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_DIR /tmp SIGNOFF_HEADER h SIGNOFF_NETLIST n}
    set here [pwd]
    cd [file join [file dirname [info script]] cases]
} -body {
    rcreturn::bench_paths
} -cleanup {
    cd $here
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -returnCodes error -match glob -result {no resistance extraction */build/extracted/rc/lah_core.spice; run make extract}

cleanupTests

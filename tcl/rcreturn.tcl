package require Tcl 8.6
source [file join [file dirname [info script]] fingers.tcl]

namespace eval rcreturn {}

# BENCH SET-UP

# The project's root, the bench's folder and the resistive netlist of lah_core, for a command
# bench run by signoff from the project's root.
proc rcreturn::bench_paths {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set; run this as a signoff command bench"
        }
    }
    set root [pwd]
    set rc_netlist [file join $root build extracted rc lah_core.spice]
    if {![file readable $rc_netlist]} {
        error "no resistance extraction $rc_netlist; run make extract"
    }
    return [list $root [file normalize $::env(SIGNOFF_DIR)] $rc_netlist]
}

# NETLISTS

# The text of a sign-off netlist with the subcircuit cell taken out and the netlist at path
# included in its place.
proc rcreturn::swap_cell {text cell path} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines "^\\.subckt\\s+$cell\\s"]
    if {$first < 0} {
        error "the netlist holds no $cell"
    }
    set last [lsearch -start $first -regexp $lines {^\.ends}]
    if {$last < 0} {
        error "$cell has no .ends"
    }
    return "[join [lreplace $lines $first $last] \n]\n.include $path\n"
}

# OPERATING POINT FILES

# Reads an ascii raw file, as ngspice's write gives with filetype=ascii (a blank line may
# stand between points). Returns a list of dicts from vector name to value, one a point.
proc rcreturn::read_raw {path} {
    if {![file readable $path]} {
        error "raw file $path is missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set count ""
    set points ""
    set start -1
    set index 0
    foreach line $lines {
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} {
        } elseif {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
        } elseif {[string trim $line] eq "Variables:"} {
            set start [expr {$index + 1}]
            break
        }
        incr index
    }
    if {$count eq "" || $points eq "" || $start < 0} {
        error "$path is not an ascii raw file"
    }

    # names
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        set fields [regexp -all -inline {\S+} [lindex $lines [expr {$start + $k}]]]
        if {[llength $fields] != 3 || [lindex $fields 0] != $k} {
            error "$path variable line [expr {$start + $k + 1}] is garbled"
        }
        lappend names [lindex $fields 1]
    }
    if {[string trim [lindex $lines [expr {$start + $count}]]] ne "Values:"} {
        error "$path has no Values: after its $count variables"
    }

    # values, the first of each point behind its index
    set result {}
    set line_index [expr {$start + $count + 1}]
    for {set point 0} {$point < $points} {incr point} {
        while {$line_index < [llength $lines] - 1 && [string trim [lindex $lines $line_index]] eq ""} {
            incr line_index
        }
        set values [dict create]
        foreach name $names {
            set fields [regexp -all -inline {\S+} [lindex $lines $line_index]]
            if {$name eq [lindex $names 0]} {
                if {[lindex $fields 0] ne $point} {
                    error "$path line [expr {$line_index + 1}] does not start point $point"
                }
                set fields [lrange $fields 1 end]
            }
            set value [lindex $fields 0]
            if {[llength $fields] != 1 || ![string is double -strict $value] || [regexp {[a-df-zA-DF-Z]} $value]} {
                error "$path value line [expr {$line_index + 1}] is garbled"
            }
            dict set values $name $value
            incr line_index
        }
        lappend result $values
    }
    return $result
}

# one operating point
proc rcreturn::read_op {path} {
    set points [read_raw $path]
    if {[llength $points] != 1} {
        error "$path holds [llength $points] points, not one operating point"
    }
    return [lindex $points 0]
}

# The extracted netlist without its resistors above ohms. Magic's node elimination leaves
# each net a dense mesh, mostly of resistors far above the few that carry the current, and
# the mesh makes every factorisation slow. Returns {text dropped}.
proc rcreturn::prune {text ohms} {
    set lines [split $text \n]

    # lowest resistance at each node
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase r* [lindex $words 0]] && [llength $words] >= 4} {
            set value [fingers::number [lindex $words 3]]
            foreach node [lrange $words 1 2] {
                if {![info exists lowest($node)] || $value < $lowest($node)} {
                    set lowest($node) $value
                }
            }
        }
    }

    # A node whose every resistor is above the threshold keeps its lowest one, because it
    # would float in the solve without it (the body of a poly resistor, seen through the
    # substrate alone).
    set kept {}
    set dropped 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase r* [lindex $words 0]] && [llength $words] >= 4} {
            set value [fingers::number [lindex $words 3]]
            set needed 0
            foreach node [lrange $words 1 2] {
                if {$lowest($node) > $ohms && $value == $lowest($node)} {
                    set needed 1
                }
            }
            if {$value > $ohms && !$needed} {
                incr dropped
                continue
            }
        }
        lappend kept $line
    }
    return [list [join $kept \n] $dropped]
}

# The extracted netlist for a DC solve: every transistor with all four terminals on net (a
# shorted dummy) is dropped, the terminal nodes that only such dummies used are eliminated
# from the resistor mesh by the star-mesh transform, which is exact at DC, and the
# capacitors go. The dummies' nodes make up a large part of the dense mesh that Magic's
# resistors form on a net, and the solve's time grows with its cube. Resistors are written
# back as conductance sums. Returns {text eliminated}.
proc rcreturn::for_dc {text net} {
    set kept {}
    set used [dict create]
    set dummies {}
    set links [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -nocase -- [lindex $words 0] {
            x* {
                lassign [device $words] model nodes
                if {[string match *fet* $model]
                        && [llength [lsearch -all -inline -not [lmap node $nodes {on_net $node $net}] 1]] == 0} {
                    lappend dummies {*}$nodes
                    continue
                }
                foreach node $nodes {
                    dict set used $node 1
                }
                lappend kept $line
            }
            r* {
                lassign $words name a b value
                if {$a eq $b} continue
                set siemens [expr {1.0 / [fingers::number $value]}]
                dict set links $a $b [expr {[dict exists $links $a $b] ? [dict get $links $a $b] + $siemens : $siemens}]
                dict set links $b $a [dict get $links $a $b]
            }
            c* {}
            default {
                lappend kept $line
            }
        }
    }

    # star-mesh, fewest links first
    set queue {}
    foreach node [lsort -unique $dummies] {
        if {[is_terminal $node] && ![dict exists $used $node] && [dict exists $links $node]} {
            lappend queue $node
        }
    }
    set eliminated 0
    while {[llength $queue]} {
        set queue [lsort -command [list apply {{links a b} {
            expr {[dict size [dict get $links $a]] - [dict size [dict get $links $b]]}
        }} $links] $queue]
        set node [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set around [dict get $links $node]
        dict unset links $node
        set total 0.0
        dict for {other siemens} $around {
            set total [expr {$total + $siemens}]
            dict unset links $other $node
        }
        set others [dict keys $around]
        for {set i 0} {$i < [llength $others]} {incr i} {
            set a [lindex $others $i]
            for {set j [expr {$i + 1}]} {$j < [llength $others]} {incr j} {
                set b [lindex $others $j]
                set add [expr {[dict get $around $a] * [dict get $around $b] / $total}]
                set sum [expr {[dict exists $links $a $b] ? [dict get $links $a $b] + $add : $add}]
                dict set links $a $b $sum
                dict set links $b $a $sum
            }
        }
        incr eliminated
    }

    # resistors, each pair once, inside the subcircuit
    set resistors {}
    set index 0
    dict for {a around} $links {
        dict for {b siemens} $around {
            if {[string compare $a $b] < 0} {
                lappend resistors [format "Rdc%d %s %s %.6g" [incr index] $a $b [expr {1.0 / $siemens}]]
            }
        }
    }
    set end [lsearch -regexp $kept {^\.ends}]
    if {$end < 0} {
        error "the netlist has no .ends"
    }
    return [list [join [linsert $kept $end {*}$resistors] \n] $eliminated]
}

# EXTRACTED WIRING
# Magic's resistive netlist names each node of a net after the net (vss, vss__label39xn12),
# and gives every transistor terminal a node of its own (vss__label39xt519), joined to the
# wiring by the resistance that Magic finds from that one point through the diffusion and its
# contacts. That resistance belongs to the device's own contact, so the wiring is read at the
# terminal as the conductance-weighted mean of the nodes that the terminal joins: the voltage
# that the terminal would sit at if it drew no current.

proc rcreturn::on_net {node net} {
    return [expr {$node eq $net || [string first ${net}__ $node] == 0}]
}

# Model and nodes of a device line of the extracted netlist, the model being the kit's
# (sky130_fd_pr__ and the rest) and the nodes the words between the name and the model.
proc rcreturn::device {words} {
    set index [lsearch -glob $words sky130_fd_pr__*]
    if {$index < 2} {
        error "device line names no kit model after its nodes: [join $words]"
    }
    return [list [lindex $words $index] [lrange $words 1 $index-1]]
}

# Every transistor terminal node of net, and for each of them the nodes and resistances that
# join it, from the text of an extracted netlist. The body of a poly resistor is no
# transistor terminal, and carries no current at DC.
proc rcreturn::terminals {text net} {
    set terminals [dict create]
    set resistors {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -nocase -- [lindex $words 0] {
            x* {
                lassign [device $words] model nodes
                if {![string match *fet* $model]} continue
                if {[llength $nodes] != 4} {
                    error "transistor line has [llength $nodes] terminals, not four: $line"
                }
                foreach node $nodes {
                    if {[on_net $node $net] && $node ne $net} {
                        dict set terminals $node {}
                    }
                }
            }
            r* {
                if {[llength $words] < 4} {
                    error "resistor line is too short: $line"
                }
                lappend resistors [lindex $words 1] [lindex $words 2] [fingers::number [lindex $words 3]]
            }
        }
    }
    if {[dict size $terminals] == 0} {
        error "no transistor terminal on net $net"
    }
    foreach {a b ohms} $resistors {
        if {$ohms <= 0} {
            error "resistor between $a and $b is not positive"
        }
        if {[dict exists $terminals $a]} {
            dict lappend terminals $a [list $b $ohms]
        }
        if {[dict exists $terminals $b]} {
            dict lappend terminals $b [list $a $ohms]
        }
    }
    dict for {node joins} $terminals {
        if {$joins eq {}} {
            error "terminal $node joins no resistor"
        }
    }
    return $terminals
}

# Voltage of a node of the extracted cell, instance path, in an operating point; ports maps
# the cell's port nodes to their voltages.
proc rcreturn::node_voltage {op path ports node} {
    if {[dict exists $ports $node]} {
        return [dict get $ports $node]
    }
    if {![dict exists $op v($path.$node)]} {
        error "no node $path.$node in the operating point"
    }
    return [dict get $op v($path.$node)]
}

proc rcreturn::is_terminal {node} {
    return [regexp {__.*t[0-9]+$} $node]
}

# Highest voltage of the wiring at any terminal of the net, above the pin (the port's
# voltage in ports). The mean at a terminal leaves out its joins to other terminals, which
# carry their own contact resistance, and a terminal joined to no wiring node (a body seen
# only through the diffusion of its device) is passed over. Returns {rise terminal}.
proc rcreturn::wiring_rise {op path terminals ports pin} {
    set reference [dict get $ports $pin]
    set worst ""
    set where ""
    dict for {node joins} $terminals {
        set conductance 0.0
        set sum 0.0
        foreach join $joins {
            lassign $join other ohms
            if {[is_terminal $other]} continue
            set conductance [expr {$conductance + 1.0 / $ohms}]
            set sum [expr {$sum + [node_voltage $op $path $ports $other] / $ohms}]
        }
        if {$conductance == 0} continue
        set rise [expr {$sum / $conductance - $reference}]
        if {$worst eq "" || $rise > $worst} {
            set worst $rise
            set where $node
        }
    }
    if {$worst eq ""} {
        error "no terminal joins the wiring"
    }
    return [list $worst $where]
}

# NETWORK RISE

# Largest voltage of the nodes whose names start with prefix (a net of an instance,
# such as xtx.xcore.vss) above the node pin. Returns {rise node}.
proc rcreturn::rise {op prefix pin} {
    if {![dict exists $op v($pin)] && $pin ne "0"} {
        error "no node $pin in the operating point"
    }
    set reference [expr {$pin eq "0" ? 0.0 : [dict get $op v($pin)]}]
    set worst ""
    set where ""
    dict for {name value} $op {
        if {![regexp {^v\((.*)\)$} $name -> node]} continue
        if {[string first $prefix $node] != 0} continue
        if {$worst eq "" || $value - $reference > $worst} {
            set worst [expr {$value - $reference}]
            set where $node
        }
    }
    if {$worst eq ""} {
        error "no node of $prefix in the operating point"
    }
    return [list $worst $where]
}

# current that a supply source delivers, from its branch current
proc rcreturn::supply_current {op source} {
    set name i($source)
    if {![dict exists $op $name]} {
        error "no branch current of $source in the operating point"
    }
    return [expr {-[dict get $op $name]}]
}

# DAC CURRENTS
# Each state's supply current less that at zero code, then the loss of one netlist's
# full-code current against another's and the coupling of I+ and Q+, as a fraction:
# how far both together fall short of the sum of each alone.
proc rcreturn::steps {zero ip qp both} {
    return [list [expr {$ip - $zero}] [expr {$qp - $zero}] [expr {$both - $zero}]]
}

proc rcreturn::coupling {zero ip qp both} {
    lassign [steps $zero $ip $qp $both] step_ip step_qp step_both
    if {$step_ip <= 0 || $step_qp <= 0} {
        error "a DAC at code 15 draws no more than at zero code"
    }
    return [expr {1.0 - $step_both / ($step_ip + $step_qp)}]
}

proc rcreturn::loss {step step_reference} {
    if {$step_reference <= 0} {
        error "the reference step is not positive"
    }
    return [expr {1.0 - $step / $step_reference}]
}
